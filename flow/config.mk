# bist_marchcm in the stock flow, ihp-sg13g2

export DESIGN_NAME = bist_marchcm
export PLATFORM    = ihp-sg13g2

export SYNTH_HDL_FRONTEND = slang
export VERILOG_FILES = $(PROJECT_ROOT)/rtl/bist_marchcm.sv
export SDC_FILE      = $(PROJECT_ROOT)/flow/constraint.sdc

# floorplan and placement
export CORE_UTILIZATION = 30
export PLACE_DENSITY    = 0.60
export MAKE_TRACKS      = $(PROJECT_ROOT)/flow/make_tracks.tcl

# repair against both corners, since the stock flow repairs only one by default
export CORNERS           = slow fast
export HOLD_SLACK_MARGIN = 0.10

# the Liberty's fanout limit of 8 binds the clock tree as well
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100

# routing
export FASTROUTE_TCL = $(PROJECT_ROOT)/flow/fastroute.tcl

# fill without decaps, placed before detailed routing so that the router sees it
export FILL_CELLS           = sg13g2_fill_1 sg13g2_fill_2 sg13g2_fill_4 sg13g2_fill_8
export PRE_DETAIL_ROUTE_TCL = $(PROJECT_ROOT)/flow/fill.tcl
