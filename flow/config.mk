# Ramtick logic, stock flow on ihp-sg13g2

FLOW_DIR := $(abspath $(dir $(lastword $(MAKEFILE_LIST))))

export DESIGN_NAME     = ramtick_logic
export DESIGN_NICKNAME = ramtick_logic
export PLATFORM        = ihp-sg13g2

export VERILOG_FILES = $(FLOW_DIR)/../rtl/ramtick_logic.sv
export SDC_FILE      = $(FLOW_DIR)/ramtick_logic.sdc

# Repair against both Liberty corners that the timing is judged at
export CORNERS        = slow fast
export SLOW_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_fast_1p32V_m40C.lib
export HOLD_SLACK_MARGIN  = 0.05
export SETUP_SLACK_MARGIN = 0.02

# Use a fixed die
# Synthesis gives about 7600 um² of cells, half of a 125 um square core inside the platform's
# 17.5 um margin for its power ring.
export DIE_AREA  = 0 0 160 160
export CORE_AREA = 17.5 17.5 142.5 142.5
export PLACE_DENSITY = 0.6

# Build the clock trees
# Clusters stay under Liberty's fanout limit of 8, which binds the clock nets too. The lap clocks get
# no tree: the tap drivers reach their seven flops directly, so the counters run as early as they can
# against the done-clocked capture, and no buffer toggles at the ring's lap rate.
# The trees use sg13g2_buf_2 only, which cut the logic's power with the full-scale sine by 0.017 mW
# against the flow's own choice of sg13g2_buf_4.
export CTS_ARGS = -sink_clustering_enable -repair_clock_nets -sink_clustering_size 8 -no_insertion_delay -dont_use_dummy_load \
  -clk_nets {clk done} -buf_list {sg13g2_buf_2}

# Leave the ports unbuffered
# An input buffer on a tap toggles at the ring's rate. Without them the logic drew 0.010 mW less with
# the full-scale sine, and the tap drivers of the TDC reach the capture flip-flops directly.
export DONT_BUFFER_PORTS = 1

# Repair once the tree is built
# The repair after the tree runs in post_cts.tcl instead of the flow's own, with the derate of the
# final timing. SDC_FILE is unset by then, so the path goes under a name of its own.
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL = $(FLOW_DIR)/post_cts.tcl
export RAMTICK_SDC  = $(SDC_FILE)

# Time the flow's one session under the slow ring
export RAMTICK_CORNER = slow

# Put the routing tracks on the cells' grid
export MAKE_TRACKS   = $(FLOW_DIR)/make_tracks.tcl
export FASTROUTE_TCL = $(FLOW_DIR)/fastroute.tcl

# Fill without decap cells
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2

# Fix the seed and use at most 4 threads
export OR_SEED   = 1
export NUM_CORES := $(shell cores=$$(nproc); echo $$(( cores < 4 ? cores : 4 )))
