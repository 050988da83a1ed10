# eldrix_cal on the ORFS ihp-sg13g2 platform
flow_dir := $(patsubst %/,%,$(dir $(DESIGN_CONFIG)))

export DESIGN_NAME = eldrix_cal
export PLATFORM    = ihp-sg13g2

export VERILOG_FILES = $(flow_dir)/../rtl/eldrix_cal.sv
export SDC_FILE      = $(flow_dir)/constraint.sdc

# floorplan and placement
export CORE_UTILIZATION = 30
export PLACE_DENSITY    = 0.65

# Repair both corners, with some hold margin for the 5% derate of our own timing
export CORNERS           = slow fast
export HOLD_SLACK_MARGIN = 0.1

# Liberty's fanout limit of 8 binds the clock tree too
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100

# Tracks on the cells' grid, which also cuts routing time
export MAKE_TRACKS   = $(flow_dir)/make_tracks.tcl
export FASTROUTE_TCL = $(flow_dir)/fastroute.tcl

# Decap cells left out of the fill
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2
