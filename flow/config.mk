export DESIGN_NAME = sequencer
export PLATFORM    = ihp-sg13g2

FLOW_DIR := $(abspath $(dir $(DESIGN_CONFIG)))

export VERILOG_FILES = $(FLOW_DIR)/../rtl/sequencer.sv
export SDC_FILE      = $(FLOW_DIR)/constraint.sdc
export SYNTH_HDL_FRONTEND = slang

# TIMING CORNERS
export CORNERS = slow fast
export SLOW_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_fast_1p32V_m40C.lib
export HOLD_SLACK_MARGIN = 0.3

# FLOORPLAN AND PLACEMENT
export CORE_UTILIZATION = 30
export PLACE_DENSITY = 0.6

# CLOCK TREE
# The Liberty fanout limit of 8 binds the clock tree as well
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100

# ROUTING
export MAKE_TRACKS   = $(FLOW_DIR)/make_tracks.tcl
export FASTROUTE_TCL = $(FLOW_DIR)/fastroute.tcl
export FILL_CELLS    = sg13g2_fill_1 sg13g2_fill_2

# Worst slack of each corner on its own, after extraction
export POST_FINAL_REPORT_TCL = $(FLOW_DIR)/corner_slack.tcl
