# Ramtick build and test targets

IVERILOG ?= iverilog
VVP      ?= vvp
PYTHON   ?= python3

LOGIC_SOURCES := rtl/ramtick_logic.sv
COSIM_SOURCES := $(LOGIC_SOURCES) rtl/ramtick_cosim.sv
LOGIC_BENCH   := tests/logic/ramtick_logic_tb.sv

COSIM_VVP   := build/rtl/ramtick_cosim.vvp
COSIM_MODEL := build/rtl/ramtick_cosim.inc
BENCH_VVP   := build/logic/ramtick_logic_tb.vvp
BENCH_LOG   := build/logic/ramtick_logic_tb.log
MODEL_BENCH_RUN     := build/logic/model_bench
MODEL_BENCH_FIGURES := $(MODEL_BENCH_RUN)/figures.txt

.PHONY: logic logic-test logic-model-test test ramp signoff layout layout-plot crossings \
        model-records plots flow

# Build the logic for d_cosim
logic: $(COSIM_VVP) $(COSIM_MODEL)

$(COSIM_VVP): $(COSIM_SOURCES)
	@echo "logic: compiling $@"
	@mkdir -p $(@D)
	$(IVERILOG) -g2012 -Wall -o $@ $^

# Decks include this card from $$ROOT, so a missing build stops ngspice at
# parse time. A d_cosim instance whose vvp file cannot be opened hangs instead.
$(COSIM_MODEL): $(COSIM_VVP)
	@echo "logic: writing the d_cosim model card $@"
	@printf '%s\n' \
	  '* Ramtick conversion logic through d_cosim' \
	  '.model ramtick_logic_cosim d_cosim(simulation="ivlng" sim_args=["ramtick_cosim.vvp"] delay=10p)' \
	  > $@

# Run the directed logic testbench
logic-test: $(BENCH_VVP)
	@echo "logic-test: running $<"
	$(VVP) -n $< | tee $(BENCH_LOG)
	@tail -n 1 $(BENCH_LOG) | grep -q ' 0 failed$$' || { echo "logic-test: FAILED"; exit 1; }
	@echo "logic-test: passed"

$(BENCH_VVP): $(LOGIC_SOURCES) $(LOGIC_BENCH)
	@echo "logic-test: compiling $@"
	@mkdir -p $(@D)
	$(IVERILOG) -g2012 -Wall -o $@ $^

# Run the self-checking bench around the model, as the logic_bench row does
logic-model-test:
	@echo "logic-model-test: running the logic around the model"
	@mkdir -p $(MODEL_BENCH_RUN)
	$(PYTHON) benches/logic/run_logic_bench.py --out $(MODEL_BENCH_RUN) > $(MODEL_BENCH_FIGURES)
	@cat $(MODEL_BENCH_FIGURES)
	@grep -qx 'failures = 0' $(MODEL_BENCH_FIGURES) && grep -qx 'unknown_outputs = 0' $(MODEL_BENCH_FIGURES) \
	  || { echo "logic-model-test: FAILED"; exit 1; }
	@echo "logic-model-test: passed"

# Run the logic testbenches and the Python tests
test: logic logic-test logic-model-test
	@echo "test: running pytest"
	$(PYTHON) -m pytest -q tests

# Convert the full-scale ramp at tt on transistors and print the codes
RAMP_RUN := build/signoff/ramtick.sim.adc_ramp/spec/adc_ramp/tt

ramp: logic layout
	@echo "ramp: 128 conversions at tt, about 10 minutes alone"
	signoff sim signoff/ramtick.toml adc_ramp --corner tt --samples 0
	@echo "ramp: input (V), code, over, valid"
	@cat $(RAMP_RUN)/adc_ramp_codes.txt

# Draw the VCDU pair from its script
KLAYOUT_TECH := $(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout

# The kit's PCell library writes a preprocessed module to the temporary folder
# under a fixed name and deletes it, so two drawings at once (the faults are
# built in parallel) race for that file: each run gets a folder of its own.
LAYOUT_TMP := build/layout/tmp
KLAYOUT_RUN := TMPDIR=$(abspath $(LAYOUT_TMP)) KLAYOUT_PATH=$(KLAYOUT_TECH) klayout -zz -r

$(LAYOUT_TMP):
	mkdir -p $@

layout: | $(LAYOUT_TMP)
	@echo "layout: drawing build/layout/vcdu_pair.gds"
	$(KLAYOUT_RUN) layout/vcdu_pair.py

# Redraw the layout picture in doc/ from the GDS
layout-plot: layout
	@echo "layout-plot: writing doc/vcdu_pair_layout.png"
	$(KLAYOUT_RUN) layout/plot.py

# Run each block's shortest bench once at the crossing corners, outside CI
# The table goes into doc/design_notes.md, failures too.
crossings: logic layout
	@echo "crossings: six benches at five corners, two at a time"
	$(PYTHON) benches/crossings/run_crossings.py --jobs 2

# Run the long model records from the model bench's parameters of the last sign-off
# DNL and INL by code density, spectra at four input frequencies and the ENOB at every corner,
# written to build/model_records/summary.txt. About two minutes.
model-records:
	@echo "model-records: long records on the model, from build/signoff/ramtick/spec/model"
	$(PYTHON) benches/model/records.py

# Draw the datasheet's curves in doc/ from the last sign-off and the model records
# matplotlib comes from Debian's python3-matplotlib, which .ci/setup installs.
plots:
	@echo "plots: writing the datasheet's curves in doc/"
	$(PYTHON) doc/plots/datasheet_plots.py

# Place and route the logic with the stock flow, then time it at the slow and fast Liberty
flow:
	@echo "flow: stock OpenROAD flow of the logic into build/flow, about 2 minutes"
	$(PYTHON) flow/logic_flow.py

# Run the whole sign-off
signoff: logic layout
	signoff run signoff/ramtick.toml
