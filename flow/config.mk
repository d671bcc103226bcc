# ------------------------------------------------------------------------------
# config.mk  Stock-flow settings of the calibration logic
# ------------------------------------------------------------------------------
# TAUCAL_ROOT (the project) and TAUCAL_HOOKS (run-time Tcl hooks) are set by
# flow/taucal_flow.sh.

export DESIGN_NAME       = taucal_top
export DESIGN_NICKNAME   = taucal
export PLATFORM          = ihp-sg13g2

export VERILOG_FILES     = $(TAUCAL_ROOT)/rtl/taucal.sv $(TAUCAL_ROOT)/rtl/taucal_top.sv
export SDC_FILE          = $(TAUCAL_ROOT)/flow/taucal_top.sdc

# ------------------------------------------------------------------ corners
export CORNERS           = slow fast
export HOLD_SLACK_MARGIN = 0.1
export SETUP_SLACK_MARGIN = 0.1

# ------------------------------------------------------------------ floorplan and place
export CORE_UTILIZATION  = 30
export PLACE_DENSITY     = 0.60

# The receiver and the clock gate are instantiated by name and must stay.
export PRE_FLOORPLAN_TCL = $(TAUCAL_HOOKS)/keep_cells.tcl

# The platform's tracks miss the cells' grid.
export MAKE_TRACKS       = $(TAUCAL_HOOKS)/make_tracks.tcl
export FASTROUTE_TCL     = $(TAUCAL_HOOKS)/fastroute.tcl

# ------------------------------------------------------------------ clock tree
# Liberty's fanout limit of 8 binds the tree too.
export CTS_CLUSTER_SIZE  = 8
export CTS_BUF_DISTANCE  = 100

# ------------------------------------------------------------------ fill
export FILL_CELLS        = sg13g2_fill_1 sg13g2_fill_2
