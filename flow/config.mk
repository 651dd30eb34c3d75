# ladder_ctrl through the stock flow on sky130hd; flow/run.sh sets FLOW_DIR and WORK_HOME
export DESIGN_NAME = ladder_ctrl
export PLATFORM = sky130hd

export VERILOG_FILES = $(FLOW_DIR)/../rtl/ladder_ctrl.sv
export SYNTH_HDL_FRONTEND = slang
export SDC_FILE = $(FLOW_DIR)/constraint.sdc

# slow and fast corners, repaired together
# The kit has no fast view at 1.98 V, so ff at -40 C and 1.95 V is the nearest. The slow view at
# 100 C and 1.60 V lies just outside the specification's 85 C and 1.62 V.
LIB_DIR = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib
export CORNERS = slow fast
export SLOW_LIB_FILES = $(LIB_DIR)/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES = $(LIB_DIR)/sky130_fd_sc_hd__ff_n40C_1v95.lib

# about 20 cells; the die is sized for the pins and one met4 and met5 strap each way
export DIE_AREA = 0 0 50 50
export CORE_AREA = 5.52 5.44 44.62 43.52
export PLACE_DENSITY = 0.5

# hold is repaired once the tree is built, with the SDC read again (flow/post_cts.tcl)
export HOLD_SLACK_MARGIN = 0.1
export SETUP_SLACK_MARGIN = 0.1
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL = $(FLOW_DIR)/post_cts.tcl
export LADDER_SDC = $(SDC_FILE)
export POST_FINAL_REPORT_TCL = $(FLOW_DIR)/slack.tcl

export NUM_CORES = 1
