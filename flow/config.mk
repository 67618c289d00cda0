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
# The die sits under the analog part in the macro, so its width follows the analog part's and
# its height sets the utilisation, 70% of the core. The low-light range's logic raised that to 80%
# on 44 rows, where the prescaler's loop missed setup by up to 0.2 ns, so the core has 47 rows.
export DIE_AREA = 0 0 80 131.84
export CORE_AREA = 2 2 78 129.84
export PLACE_DENSITY = 0.78
export IO_CONSTRAINTS = $(FLOW_DIR)/pins.tcl
export PULSE_PIN_X = 21.39
export PD_PIN_X = 26.45
export RANGE_PIN_X = 29.21

# power: met1 rails and one pair of met4 straps, right of the analog part in the macro
export PDN_TCL = $(FLOW_DIR)/pdn.tcl
export STRAP_WIDTH = 1.6
export STRAP_SPACING = 1.6
export STRAP_PITCH = 76
export STRAP_OFFSET = 52
export MAX_ROUTING_LAYER = met4

# Magic finds licon.8a errors inside the kit's clkdlybuf4s and buf_16 cells, so the flow leaves
# them out. dlygate4sd3_1 goes too, because its two pfet_01v8_hvt of W 0.42 um and L 0.5 um fall
# in an ss model bin (W 0.42 to 0.55 um, L 0.5 to 1 um) that ngspice's BSIM4 check rejects, and
# at ss such a cell leaks microamps in power-down. No other cell of the library has a device there.
export DONT_USE_CELLS = sky130_fd_sc_hd__buf_16 \
  sky130_fd_sc_hd__clkdlybuf4s15_1 sky130_fd_sc_hd__clkdlybuf4s15_2 \
  sky130_fd_sc_hd__clkdlybuf4s18_1 sky130_fd_sc_hd__clkdlybuf4s18_2 \
  sky130_fd_sc_hd__clkdlybuf4s25_1 sky130_fd_sc_hd__clkdlybuf4s25_2 \
  sky130_fd_sc_hd__clkdlybuf4s50_1 sky130_fd_sc_hd__clkdlybuf4s50_2 \
  sky130_fd_sc_hd__dlygate4sd3_1

# Decaps fill the spare sites, with fill cells for gaps under three sites.
export FILL_CELLS = sky130_fd_sc_hd__decap_12 sky130_fd_sc_hd__decap_8 sky130_fd_sc_hd__decap_6 \
  sky130_fd_sc_hd__decap_4 sky130_fd_sc_hd__decap_3 sky130_fd_sc_hd__fill_2 sky130_fd_sc_hd__fill_1

# repair
export SETUP_SLACK_MARGIN = 0.1
export HOLD_SLACK_MARGIN = 0.1
export TNS_END_PERCENT = 100

# run time
export NUM_CORES = 4

# per-corner slack report after extraction
export POST_FINAL_REPORT_TCL = $(FLOW_DIR)/corner_slack.tcl

# Clock trees only on the gated and pulse clocks, with no latency balancing across the gates, no
# dummy loads and small buffers. clk_on gets no tree: the run gate drives its ten sinks (eight
# flops and two gates) itself, so no clock buffer switches at the full CLK rate.
export CTS_ARGS = -sink_clustering_enable -repair_clock_nets -no_insertion_delay -dont_use_dummy_load \
  -buf_list {sky130_fd_sc_hd__clkbuf_2 sky130_fd_sc_hd__clkbuf_4 sky130_fd_sc_hd__clkbuf_8} \
  -clk_nets {capture_clk window_clk pulse upper_clock}
