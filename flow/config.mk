export DESIGN_NAME = haytick_logic
export PLATFORM    = ihp-sg13g2

FLOW_DIR := $(abspath $(dir $(DESIGN_CONFIG)))

export VERILOG_FILES      = $(FLOW_DIR)/../rtl/haytick_logic.sv
export SDC_FILE           = $(FLOW_DIR)/constraint.sdc
export SYNTH_HDL_FRONTEND = slang

# CORNERS
export CORNERS            = slow fast
export HOLD_SLACK_MARGIN  = 0.05
export SETUP_SLACK_MARGIN = 0.05

# FLOORPLAN AND PLACEMENT
export CORE_UTILIZATION = 25
export PLACE_DENSITY    = 0.60

# CLOCK TREE
# Liberty's fanout limit of 8 binds the tree too. Timing is repaired after the
# tree from the SDC read again with propagated clocks (post_cts.tcl).
export CTS_CLUSTER_SIZE       = 8
export CTS_BUF_DISTANCE       = 100
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL           = $(FLOW_DIR)/post_cts.tcl
export HAYTICK_SDC            = $(FLOW_DIR)/constraint.sdc

# ROUTING
# The platform's tracks miss the cell grid, which slows the router threefold.
export MAKE_TRACKS   = $(FLOW_DIR)/make_tracks.tcl
export FASTROUTE_TCL = $(FLOW_DIR)/fastroute.tcl

# No decap in the fill, so that detailed routing stays clean.
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2
