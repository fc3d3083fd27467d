# ============================================================================
# config.mk: goats_ctrl in the stock OpenROAD flow
# ============================================================================

GOATS_FLOW := $(realpath $(dir $(DESIGN_CONFIG)))
GOATS_ROOT := $(realpath $(GOATS_FLOW)/..)

# Design
export DESIGN_NAME        = goats_ctrl
export DESIGN_NICKNAME    = goats_ctrl
export PLATFORM           = ihp-sg13g2
export VERILOG_FILES      = $(GOATS_ROOT)/rtl/goats_ctrl.sv
export SYNTH_HDL_FRONTEND = slang
export SDC_FILE           = $(GOATS_FLOW)/goats_ctrl.sdc
export GOATS_SDC          = $(GOATS_FLOW)/goats_ctrl.sdc

# Timing corners
export CORNERS           = slow fast
export HOLD_SLACK_MARGIN = 0.1

# Floorplan
export CORE_UTILIZATION = 30
export PLACE_DENSITY    = 0.60

# Routing tracks on the cells' grid, and lighter layer adjustment
export MAKE_TRACKS   = $(GOATS_FLOW)/make_tracks.tcl
export FASTROUTE_TCL = $(GOATS_FLOW)/fastroute.tcl

# Clock tree
# Liberty's fanout limit of 8 holds on the clock tree as well.
export CTS_CLUSTER_SIZE       = 8
export CTS_BUF_DISTANCE       = 100
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL           = $(GOATS_FLOW)/post_cts.tcl

# Slack of each corner after routing
export POST_FINAL_REPORT_TCL = $(GOATS_FLOW)/final_report.tcl

# Fill without decaps
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2

export NUM_CORES = 3
