# Petlux window counter and wake sequencer on sky130_fd_sc_hd

FLOW_DIR := $(patsubst %/,%,$(dir $(abspath $(lastword $(MAKEFILE_LIST)))))
PROJECT_ROOT := $(patsubst %/,%,$(dir $(FLOW_DIR)))
HD_LIB_DIR := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib

export DESIGN_NAME = petlux_ctrl
export PLATFORM    = sky130hd

export VERILOG_FILES = $(PROJECT_ROOT)/rtl/petlux_ctrl.sv
export SDC_FILE      = $(FLOW_DIR)/petlux_ctrl.sdc

# corners
# The stock flow repairs only the corners it is given, so both extremes are loaded throughout.
# They are the kit's sign-off pair, slow at 100 C and fast at -40 C.
export CORNERS = slow fast
export SLOW_LIB_FILES = $(HD_LIB_DIR)/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES = $(HD_LIB_DIR)/sky130_fd_sc_hd__ff_n40C_1v95.lib

# floorplan
export CORE_UTILIZATION = 35
export CORE_ASPECT_RATIO = 1
export CORE_MARGIN = 2
export PLACE_DENSITY = 0.55

# repair
export SETUP_SLACK_MARGIN = 0.1
export HOLD_SLACK_MARGIN = 0.1
export TNS_END_PERCENT = 100

# run time
export NUM_CORES = 4

# per-corner slack report after extraction
export POST_FINAL_REPORT_TCL = $(FLOW_DIR)/corner_slack.tcl
