PROJECT_ROOT := $(realpath $(dir $(lastword $(MAKEFILE_LIST)))/..)

export DESIGN_NAME = snipad_trim
export PLATFORM = sky130hd

export VERILOG_FILES = $(PROJECT_ROOT)/rtl/snipad_trim.sv
export SDC_FILE = $(PROJECT_ROOT)/flow/constraint.sdc
export SYNTH_HDL_FRONTEND = slang
# synth skips its own abc pass, which leaves slow ripple adders on sky130hd
export SYNTH_ARGS = -noabc

export CORE_UTILIZATION = 30
export PLACE_DENSITY = 0.35

# corners
LIB_DIR = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib
export CORNERS = slow fast
export SLOW_LIB_FILES = $(LIB_DIR)/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES = $(LIB_DIR)/sky130_fd_sc_hd__ff_n40C_1v95.lib
export HOLD_SLACK_MARGIN = 0.1

# Timing is repaired after the constraints are read again with the tree built,
# so that the repair sees the propagated clocks of the final report.
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL = $(PROJECT_ROOT)/flow/post_cts.tcl
export TRIM_SDC_FILE = $(SDC_FILE)

export POST_FINAL_REPORT_TCL = $(PROJECT_ROOT)/flow/corner_slack.tcl

export OR_SEED = 1
# Detailed routing reuses the access points of global routing, because finding
# them costs about two CPU-minutes at each stage.
export DETAILED_ROUTE_ARGS = -or_seed $(OR_SEED) -droute_end_iter 64 -drc_report_iter_step 5 -verbose 1 -no_pin_access
export NUM_CORES = 2
