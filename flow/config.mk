# ------------------------------------------------------------------
# config.mk  ORFS design settings of the word logic
# ------------------------------------------------------------------

PROJECT_ROOT := $(abspath $(dir $(lastword $(MAKEFILE_LIST)))/..)

# ------------------------------------------------------------------
# Design
# ------------------------------------------------------------------
export DESIGN_NAME            = fskd_sync
export DESIGN_NICKNAME        = fskd_sync
export PLATFORM               = ihp-sg13g2

export VERILOG_FILES          = $(PROJECT_ROOT)/rtl/fskd_sync.sv
export SDC_FILE               = $(PROJECT_ROOT)/flow/fskd_sync.sdc

# ------------------------------------------------------------------
# Corners
# ------------------------------------------------------------------
export CORNERS                = slow fast
export SLOW_LIB_FILES         = $(PLATFORM_DIR)/lib/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES         = $(PLATFORM_DIR)/lib/sg13g2_stdcell_fast_1p32V_m40C.lib
export HOLD_SLACK_MARGIN      = 0.1

# ------------------------------------------------------------------
# Floorplan and placement
# ------------------------------------------------------------------
export CORE_UTILIZATION       = 35
export CORE_ASPECT_RATIO      = 1
export PLACE_DENSITY          = 0.60

# The platform's tracks miss the cell grid, which slows detailed routing.
export MAKE_TRACKS            = $(PROJECT_ROOT)/flow/make_tracks.tcl

# ------------------------------------------------------------------
# Clock tree
# ------------------------------------------------------------------
# Liberty's fanout limit of 8 applies to the clock tree as well.
export CTS_CLUSTER_SIZE       = 8
export CTS_BUF_DISTANCE       = 100

# Timing repair runs after the SDC is read again on the built tree.
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL           = $(PROJECT_ROOT)/flow/post_cts.tcl
export SYNC_SDC_FILE          = $(SDC_FILE)

# ------------------------------------------------------------------
# Routing and fill
# ------------------------------------------------------------------
export FASTROUTE_TCL          = $(PROJECT_ROOT)/flow/fastroute.tcl
export POST_GLOBAL_ROUTE_TCL  = $(PROJECT_ROOT)/flow/post_grt.tcl

# Decap cells are left out of the fill.
export FILL_CELLS             = sg13g2_fill_1 sg13g2_fill_2
