# ctrl through the stock ORFS flow on ihp-sg13g2; flow/run.py sets FLOW_DIR and VERILOG_FILES
export DESIGN_NAME = ctrl
export DESIGN_NICKNAME = ctrl
export PLATFORM = ihp-sg13g2

ifeq ($(strip $(FLOW_DIR)),)
  $(error FLOW_DIR is not set: run flow/run.py)
endif
ifeq ($(strip $(VERILOG_FILES)),)
  $(error VERILOG_FILES is not set: run flow/run.py)
endif

# SystemVerilog through the flow's own slang front end
export SYNTH_HDL_FRONTEND = slang
# area mapping: the period leaves room
export ABC_AREA = 1
export SDC_FILE = $(FLOW_DIR)/constraint.sdc
# SDC_FILE is unset after CTS, so the hook reads it by this name
export CTRL_SDC = $(FLOW_DIR)/constraint.sdc

# repair at both Liberty corners
export CORNERS = slow fast
export SLOW_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_fast_1p32V_m40C.lib
export HOLD_SLACK_MARGIN = 0.05
export SETUP_SLACK_MARGIN = 0.1

# floorplan and placement
export CORE_UTILIZATION = 55
export PLACE_DENSITY = 0.65
export MAKE_TRACKS = $(FLOW_DIR)/make_tracks.tcl

# clock tree within Liberty's fanout limit of 8
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100
# port budgets follow the tree: repair after the SDC is read again
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL = $(FLOW_DIR)/post_cts.tcl

# routing
export FASTROUTE_TCL = $(FLOW_DIR)/fastroute.tcl
# fillers without decaps, placed before detailed routing
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2
export PRE_DETAIL_ROUTE_TCL = $(FLOW_DIR)/fill.tcl

# worst slack at each corner into the final reports
export POST_FINAL_REPORT_TCL = $(FLOW_DIR)/slack.tcl
