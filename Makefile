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

.PHONY: logic logic-test logic-model-test logic-gate-test test ramp signoff layout layout-plot crossings \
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

# Compare the routed netlist with the RTL around the model
# The routed netlist comes from the flow, which runs only when the netlist is missing.
FLOW_NETLIST := build/flow/results/ihp-sg13g2/ramtick_logic/base/6_final.v
GATE_RUN     := build/logic/gate

$(FLOW_NETLIST):
	@echo "logic-gate-test: no routed netlist, running the flow"
	$(PYTHON) flow/logic_flow.py

logic-gate-test: $(FLOW_NETLIST)
	@echo "logic-gate-test: routed netlist against the RTL, three inputs of 1024 conversions"
	$(PYTHON) flow/gate_sim.py --out $(GATE_RUN)
	@echo "logic-gate-test: passed"

# Run the logic testbenches and the Python tests
test: logic logic-test logic-model-test logic-gate-test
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

# Place and route the logic with the stock flow, time it at the slow and fast Liberty, and take its
# power at the typical Liberty from gate-level runs around the model
flow:
	@echo "flow: stock OpenROAD flow of the logic into build/flow, about 4 minutes"
	$(PYTHON) flow/logic_flow.py

# Build the routed logic for d_cosim with its delays at the slow and fast Liberty
# The SDF of each corner comes from the routed design in GATE_FLOW with its SPEF, and the netlist runs
# on the kit's cell models. Each corner's build is checked by simulating the clock latency of the flop
# that samples done against STA's figure, because an SDF that Icarus fails to apply leaves every cell
# at zero delay without an error.
GATE_FLOW    ?= build/flow/results/ihp-sg13g2/ramtick_logic/base
GATE_DIR     := build/gate
GATE_KIT_V   := $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/verilog
GATE_LIB_DIR := $(FLOW_HOME)/platforms/ihp-sg13g2/lib
GATE_LIBERTY_slow := sg13g2_stdcell_slow_1p08V_125C.lib
GATE_LIBERTY_fast := sg13g2_stdcell_fast_1p32V_m40C.lib
GATE_CELLS   := $(GATE_DIR)/sg13g2_udp.v $(GATE_DIR)/sg13g2_stdcell.v
GATE_SOURCES := $(GATE_CELLS) $(GATE_FLOW)/6_final.v rtl/ramtick_gate_cosim.sv
GATE_MODEL   := $(GATE_DIR)/ramtick_gate_cosim.inc
GATE_FLAGS   := -g2012 -gspecify -ginterconnect

.PHONY: gate-logic
gate-logic: $(GATE_DIR)/ramtick_gate_slow.vvp $(GATE_DIR)/ramtick_gate_fast.vvp $(GATE_MODEL) \
            $(GATE_DIR)/ramtick_logic_slow.sdf $(GATE_DIR)/ramtick_logic_fast.sdf \
            $(GATE_DIR)/slow/ramtick_gate_check.vh $(GATE_DIR)/fast/ramtick_gate_check.vh \
            $(GATE_DIR)/slow/ramtick_port_delays.vh $(GATE_DIR)/fast/ramtick_port_delays.vh \
            $(GATE_DIR)/slow/latency_check.log $(GATE_DIR)/fast/latency_check.log
	@echo "gate-logic: routed logic from $(GATE_FLOW) built in $(GATE_DIR)"

$(GATE_FLOW)/%:
	@echo "gate-logic: missing $@, run 'make flow' first or set GATE_FLOW"; exit 1

# Copy the kit's cell models at 1 ps precision
# Their 10 ps precision would round every annotated delay to 10 ps.
$(GATE_DIR)/%.v: $(GATE_KIT_V)/%.v
	@mkdir -p $(@D)
	sed 's#^`timescale 1ns/10ps#`timescale 1ns/1ps#' $< > $@
	@! grep -n '^`timescale' $@ | grep -v '1ns/1ps$$' || { echo "gate-logic: $@ keeps another timescale"; exit 1; }

# Write the SDF, the taps' wire delays and the latency check's include at one Liberty corner
$(GATE_DIR)/ramtick_logic_%.sdf $(GATE_DIR)/%/ramtick_gate_check.vh \
    $(GATE_DIR)/%/ramtick_port_delays.vh: $(GATE_FLOW)/6_final.odb \
    $(GATE_FLOW)/6_final.spef flow/write_sdf.tcl flow/ramtick_logic.sdc
	@echo "gate-logic: SDF at the $* Liberty"
	@mkdir -p $(GATE_DIR)/$*
	RAMTICK_CORNER=$* RAMTICK_LIBERTY=$(GATE_LIB_DIR)/$(GATE_LIBERTY_$*) \
	  RAMTICK_ODB=$(GATE_FLOW)/6_final.odb RAMTICK_SPEF=$(GATE_FLOW)/6_final.spef \
	  RAMTICK_SDC=flow/ramtick_logic.sdc RAMTICK_SDF=$(GATE_DIR)/ramtick_logic_$*.sdf \
	  RAMTICK_CHECK_INCLUDE=$(GATE_DIR)/$*/ramtick_gate_check.vh \
	  RAMTICK_PORT_DELAYS=$(GATE_DIR)/$*/ramtick_port_delays.vh TMPDIR=/tmp \
	  openroad -no_init -exit flow/write_sdf.tcl > $(GATE_DIR)/$*/write_sdf.log 2>&1 \
	  || { cat $(GATE_DIR)/$*/write_sdf.log; exit 1; }
	@grep '^==' $(GATE_DIR)/$*/write_sdf.log

# Compile the routed logic for d_cosim
# Icarus drops the cell models' ifnone paths and timing checks with a warning each, kept in the log.
$(GATE_DIR)/ramtick_gate_%.vvp: $(GATE_SOURCES) $(GATE_DIR)/ramtick_logic_%.sdf \
    $(GATE_DIR)/%/ramtick_port_delays.vh
	@echo "gate-logic: compiling $@"
	$(IVERILOG) $(GATE_FLAGS) -DRAMTICK_SDF='"ramtick_logic_$*.sdf"' -I$(GATE_DIR)/$* -s ramtick_gate_cosim \
	  -o $@ $(GATE_SOURCES) > $@.log 2>&1 || { cat $@.log; exit 1; }
	@echo "gate-logic: $$(grep -c 'sorry: ifnone' $@.log) ifnone paths and $$(grep -c 'Timing checks are not supported' $@.log) timing checks left out, see $@.log"

# Check that the delays took
$(GATE_DIR)/%/latency_check.log: $(GATE_SOURCES) $(GATE_DIR)/ramtick_logic_%.sdf $(GATE_DIR)/%/ramtick_gate_check.vh \
    $(GATE_DIR)/%/ramtick_port_delays.vh
	@echo "gate-logic: checking the annotation at the $* Liberty"
	$(IVERILOG) $(GATE_FLAGS) -DRAMTICK_SDF='"ramtick_logic_$*.sdf"' -DRAMTICK_LATENCY_CHECK \
	  -I$(GATE_DIR)/$* -s ramtick_gate_latency_check -o $(GATE_DIR)/$*/latency_check.vvp \
	  $(GATE_SOURCES) > $(GATE_DIR)/$*/latency_check.compile.log 2>&1 \
	  || { cat $(GATE_DIR)/$*/latency_check.compile.log; exit 1; }
	cd $(GATE_DIR) && $(VVP) -n $*/latency_check.vvp > $*/latency_check.run.log 2>&1 \
	  || { cat $*/latency_check.run.log; exit 1; }
	@! grep 'SDF' $(GATE_DIR)/$*/latency_check.run.log \
	  || { echo "gate-logic: Icarus did not take the whole SDF"; exit 1; }
	@grep '^latency check' $(GATE_DIR)/$*/latency_check.run.log
	@mv $(GATE_DIR)/$*/latency_check.run.log $@

# Write the model card once both corners are built and checked
# Decks copy the corner's vvp to the name in the card and its SDF beside it, and hold their time step
# to the card's delay.
$(GATE_MODEL): $(GATE_DIR)/ramtick_gate_slow.vvp $(GATE_DIR)/ramtick_gate_fast.vvp \
               $(GATE_DIR)/slow/latency_check.log $(GATE_DIR)/fast/latency_check.log
	@echo "gate-logic: writing the d_cosim model card $@"
	@mkdir -p $(@D)
	@printf '%s\n' \
	  '* Ramtick routed logic through d_cosim' \
	  '.model ramtick_logic_gate_cosim d_cosim(simulation="ivlng" sim_args=["ramtick_gate_cosim.vvp"] delay=20p)' \
	  > $@

# Run the whole sign-off
signoff: logic layout gate-logic
	signoff run signoff/ramtick.toml
