# HOSIC sequencer on sky130hd
export DESIGN_NAME = hosic_seq
export PLATFORM = sky130hd

HOSIC_FLOW := $(dir $(abspath $(lastword $(MAKEFILE_LIST))))
KIT_LIB := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib

# Sources
export VERILOG_FILES = $(HOSIC_FLOW)../rtl/hosic_seq.sv
export SYNTH_HDL_FRONTEND = slang
export SDC_FILE = $(HOSIC_FLOW)constraint.sdc
export HOSIC_SDC = $(HOSIC_FLOW)constraint.sdc

# Corners
export CORNERS = slow fast
export SLOW_LIB_FILES = $(KIT_LIB)/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES = $(KIT_LIB)/sky130_fd_sc_hd__ff_n40C_1v95.lib

# Floorplan and placement
export CORE_UTILIZATION = 30
export PLACE_DENSITY = 0.60
export PRE_DETAIL_PLACE_TCL = $(HOSIC_FLOW)tie_padding.tcl
export PRE_CTS_TCL = $(HOSIC_FLOW)tie_padding.tcl
export PRE_GLOBAL_ROUTE_TCL = $(HOSIC_FLOW)tie_padding.tcl

# Timing repair
# The port budgets count from the built tree, so repair runs in the hook after the tree.
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL = $(HOSIC_FLOW)post_cts.tcl
export HOLD_SLACK_MARGIN = 0.1

# Runs
export OR_SEED = 7
export NUM_CORES = 2
