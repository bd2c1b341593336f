#-------------------------------------------------------------------------------
# config.mk             OpenROAD flow settings of gain_ctl
#-------------------------------------------------------------------------------
FLOW_DIR := $(dir $(abspath $(lastword $(MAKEFILE_LIST))))

# ---- design ------------------------------------------------------------------
export DESIGN_NAME        = gain_ctl
export PLATFORM           = ihp-sg13g2
export VERILOG_FILES      = $(FLOW_DIR)../rtl/gain_ctl.sv
export SDC_FILE           = $(FLOW_DIR)constraint.sdc
export SYNTH_HDL_FRONTEND = slang

# ---- corners -----------------------------------------------------------------
# The stock flow repairs only one corner unless both are named.
export CORNERS            = slow fast
export HOLD_SLACK_MARGIN  = 0.1

# ---- floorplan and placement -------------------------------------------------
export CORE_UTILIZATION   = 30
export PLACE_DENSITY      = 0.60
export MAKE_TRACKS        = $(FLOW_DIR)make_tracks.tcl
export FASTROUTE_TCL      = $(FLOW_DIR)fastroute.tcl

# ---- clock tree --------------------------------------------------------------
# Liberty's fanout limit of 8 binds the tree's leaves too.
export CTS_CLUSTER_SIZE   = 8
export CTS_BUF_DISTANCE   = 100

# ---- finishing ---------------------------------------------------------------
# Plain fillers, no decap cells
export FILL_CELLS         = sg13g2_fill_1 sg13g2_fill_2
