# ---------------------------------------------------------------
# config.mk   ORFS settings for the THURS logic
# ---------------------------------------------------------------
export DESIGN_NAME        = thurs_logic
export DESIGN_NICKNAME    = thurs_logic
export PLATFORM           = ihp-sg13g2

# ---------------------------------------------------------------
# Sources
# ---------------------------------------------------------------
export VERILOG_FILES      = $(sort $(wildcard $(THURS_ROOT)/rtl/*.sv))
export SYNTH_HDL_FRONTEND = slang
export SDC_FILE           = $(THURS_ROOT)/flow/constraint.sdc

# SDC_FILE is unset by the time POST_CTS_TCL runs
export THURS_SDC          = $(THURS_ROOT)/flow/constraint.sdc

# ---------------------------------------------------------------
# Corners and repair
# ---------------------------------------------------------------
export CORNERS            = slow fast
export SLOW_LIB_FILES     = $(PLATFORM_DIR)/lib/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES     = $(PLATFORM_DIR)/lib/sg13g2_stdcell_fast_1p32V_m40C.lib
export HOLD_SLACK_MARGIN  = 0.1
export SETUP_SLACK_MARGIN = 0.1

# ---------------------------------------------------------------
# Floorplan and placement
# ---------------------------------------------------------------
export CORE_UTILIZATION   = 40
export PLACE_DENSITY      = 0.60
export MAKE_TRACKS        = $(THURS_ROOT)/flow/make_tracks.tcl

# ---------------------------------------------------------------
# Clock tree
# ---------------------------------------------------------------
# The Liberty fanout limit of 8 applies to the tree too
export CTS_CLUSTER_SIZE       = 8
export CTS_BUF_DISTANCE       = 100
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL           = $(THURS_ROOT)/flow/post_cts.tcl

# ---------------------------------------------------------------
# Routing and fill
# ---------------------------------------------------------------
export FASTROUTE_TCL      = $(THURS_ROOT)/flow/fastroute.tcl

# Decap cells placed after detailed routing break the routing rules
export FILL_CELLS         = sg13g2_fill_1 sg13g2_fill_2
