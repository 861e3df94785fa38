FLOW_DIR := $(abspath $(dir $(lastword $(MAKEFILE_LIST))))
ROOT_DIR := $(abspath $(FLOW_DIR)/..)
KIT_LIBS := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib

export DESIGN_NAME = umatrim_seq
export PLATFORM    = sky130hd

export VERILOG_FILES = $(ROOT_DIR)/rtl/umatrim_seq.sv
export SDC_FILE      = $(FLOW_DIR)/constraint.sdc

# SYNTHESIS
# A flat netlist of plain kit gates, with no adder cells, is what the transistor replay simulates.
export SYNTH_HDL_FRONTEND = slang
export SYNTH_HIERARCHICAL = 0
export SYNTH_ARGS         = -flatten
export ADDER_MAP_FILE    :=
export ABC_AREA           = 1

# CORNERS
# The kit has no Liberty at the IP's own limits of 1.62 to 1.98 V and 0 to 70 C. Its ss library
# at 1.60 V and 100 C is slower than the slow end, and its fastest, ff at 1.95 V and -40 C, is
# the nearest to the fast end.
export CORNERS        = slow fast
export SLOW_LIB_FILES = $(KIT_LIBS)/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES = $(KIT_LIBS)/sky130_fd_sc_hd__ff_n40C_1v95.lib
export HOLD_SLACK_MARGIN  = 0.1
export SETUP_SLACK_MARGIN = 0

# CLOCK TREE
# Only the gated clock gets a tree. clk drives the clock gate and three flip-flops directly,
# because they alone run in DONE. A tree on clk, balanced against the clock gate as if it were
# a macro, took ten clkbuf_16 and a dummy load, all switching at 4 MHz in DONE. The timer's
# stages are clocks for timing only.
export CTS_ARGS = -clk_nets core_clk -sink_clustering_enable -repair_clock_nets -dont_use_dummy_load

# FLOORPLAN
export CORE_UTILIZATION  = 40
export CORE_ASPECT_RATIO = 1
export CORE_MARGIN       = 2
export PLACE_DENSITY     = 0.60

export OR_SEED = 1
