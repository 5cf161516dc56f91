# ORFS design configuration of the calibration logic

FLOW_SOURCE_DIR := $(abspath $(dir $(lastword $(MAKEFILE_LIST))))
PROJECT_ROOT := $(abspath $(FLOW_SOURCE_DIR)/..)

export DESIGN_NAME = cal_ctrl
export DESIGN_NICKNAME = cal_ctrl
export PLATFORM = ihp-sg13g2

# Yosys's own read_verilog -sv front end (SYNTH_HDL_FRONTEND unset)
export VERILOG_FILES = $(PROJECT_ROOT)/rtl/cal_ctrl.sv
export SDC_FILE = $(FLOW_SOURCE_DIR)/cal_ctrl.sdc

# corners
export CORNERS = slow fast
export SLOW_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_fast_1p32V_m40C.lib

# The flow repairs hold with every corner in one session, while the bench
# times one corner at a time, so we keep 100 ps in hand.
export HOLD_SLACK_MARGIN = 0.1

# floorplan and placement
export CORE_UTILIZATION = 30
export PLACE_DENSITY = 0.60

# The cells' fanout limit of 8 binds the clock tree too.
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100

# The platform's tracks miss the cell grid, so we lay our own and route faster.
export MAKE_TRACKS = $(FLOW_SOURCE_DIR)/make_tracks.tcl
export FASTROUTE_TCL = $(FLOW_SOURCE_DIR)/fastroute.tcl

# Decap cells placed after detailed routing leave violations, so only plain fill is used.
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2

export DETAILED_ROUTE_END_ITERATION = 64

# The stock `make lvs` fails on this installation, so the flow stops at the routed,
# extracted design (make finish) and LVS is left out.
