# Tintap control logic flow settings

# Read the design; TINTAP_ROOT and TINTAP_SDC come from flow/run.sh
export DESIGN_NAME = tintap_ctrl
export DESIGN_NICKNAME = tintap_ctrl
export PLATFORM = ihp-sg13g2
export VERILOG_FILES = $(TINTAP_ROOT)/rtl/tintap_ctrl.sv
export SDC_FILE = $(TINTAP_SDC)
export SYNTH_HDL_FRONTEND = slang

# Repair timing at the slow and the fast corner
export CORNERS = slow fast
export SLOW_LIB_FILES = $(FLOW_HOME)/platforms/ihp-sg13g2/lib/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES = $(FLOW_HOME)/platforms/ihp-sg13g2/lib/sg13g2_stdcell_fast_1p32V_m40C.lib
export HOLD_SLACK_MARGIN = 0.1

# Size the floorplan
export CORE_UTILIZATION = 30
export PLACE_DENSITY = 0.65

# Repair after the clock tree with the SDC read again
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL = $(TINTAP_ROOT)/flow/post_cts.tcl

# Keep the clock tree within the fanout limit of 8
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100

# Route on the cells' grid
export MAKE_TRACKS = $(TINTAP_ROOT)/flow/make_tracks.tcl
export FASTROUTE_TCL = $(TINTAP_ROOT)/flow/fastroute.tcl

# Fill without decap cells, before detailed routing
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2
export PRE_DETAIL_ROUTE_TCL = $(TINTAP_ROOT)/flow/fill.tcl

# Report slack at each corner
export POST_FINAL_REPORT_TCL = $(TINTAP_ROOT)/flow/corner_slack.tcl
