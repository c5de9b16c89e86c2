# laoclockgen logic on ihp-sg13g2

LOGIC_ROOT := $(abspath $(dir $(DESIGN_CONFIG))..)
LOGIC_FLOW := $(LOGIC_ROOT)/flow

export DESIGN_NAME = laoclockgen_logic
export PLATFORM    = ihp-sg13g2

export VERILOG_FILES      = $(sort $(wildcard $(LOGIC_ROOT)/rtl/*.sv))
export SYNTH_HDL_FRONTEND = slang
export SDC_FILE           = $(LOGIC_SDC)

# The flow unsets SDC_FILE before clock tree synthesis, so the hook after it reads this name
export LOGIC_SDC = $(LOGIC_FLOW)/laoclockgen_logic.sdc

# Timing corners, with typical for the power report
export CORNERS            = slow fast typ
export SETUP_SLACK_MARGIN = 0.1
export HOLD_SLACK_MARGIN  = 0.1

# Floorplan
export CORE_UTILIZATION = 35
export PLACE_DENSITY    = 0.6
export MAKE_TRACKS      = $(LOGIC_FLOW)/make_tracks.tcl

# Clock tree
# Liberty limits every fanout to 8, the tree's leaves and root too
export CTS_CLUSTER_SIZE       = 8
export CTS_BUF_DISTANCE       = 100
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL           = $(LOGIC_FLOW)/post_cts.tcl

# Routing
export FASTROUTE_TCL = $(LOGIC_FLOW)/fastroute.tcl

# The fillers go in after detailed routing, so no decap cells, whose Metal1 reaches into the row
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2

# Reports
export POST_FINAL_REPORT_TCL = $(LOGIC_FLOW)/corner_slack.tcl
