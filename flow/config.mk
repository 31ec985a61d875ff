# ------------------------------------------------------------------------------
# config.mk   ORFS design configuration of the test controller
# ------------------------------------------------------------------------------
# Read by the stock flow through DESIGN_CONFIG, with LEEWARD_ROOT set by run.sh.

# ------------------------------------------------------------------------------
# Design
# ------------------------------------------------------------------------------

export PLATFORM               = ihp-sg13g2
export DESIGN_NAME            = leeward_test
export DESIGN_NICKNAME        = leeward_test

export VERILOG_FILES          = $(sort $(wildcard $(LEEWARD_ROOT)/rtl/*.sv))
export VERILOG_DEFINES        = -D LT_KIT_CELLS
export SYNTH_HDL_FRONTEND     = slang
export SDC_FILE               = $(LEEWARD_ROOT)/flow/leeward_test.sdc

# ------------------------------------------------------------------------------
# Corners
# ------------------------------------------------------------------------------

export CORNERS                = slow fast
export SLOW_LIB_FILES         = $(PLATFORM_DIR)/lib/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES         = $(PLATFORM_DIR)/lib/sg13g2_stdcell_fast_1p32V_m40C.lib

# ------------------------------------------------------------------------------
# Floorplan and placement
# ------------------------------------------------------------------------------

export CORE_UTILIZATION       = 35
export PLACE_DENSITY          = 0.60

# Pins stay off the left and right edges, where the ring's via stacks down to
# the Metal1 rails left a Metal3 pin too little room (a spacing error that
# detailed routing never cleared).
export PLACE_PINS_ARGS        = -exclude left:* -exclude right:*

# ------------------------------------------------------------------------------
# Clock tree and repair
# ------------------------------------------------------------------------------
# The Liberty fanout limit of 8 binds the tree, so clusters stay at 8.

export CTS_CLUSTER_SIZE       = 8
export CTS_BUF_DISTANCE       = 100
export HOLD_SLACK_MARGIN      = 0.05
export SETUP_SLACK_MARGIN     = 0.02

# ------------------------------------------------------------------------------
# Routing
# ------------------------------------------------------------------------------
# The platform's tracks miss the cell grid, so they are laid again on the
# site pitch (0.48 um by 0.42 um), between the rails, with a global-route
# adjustment of 0.3.

export MAKE_TRACKS            = $(LEEWARD_ROOT)/flow/make_tracks.tcl
export FASTROUTE_TCL          = $(LEEWARD_ROOT)/flow/fastroute.tcl

# Decap cells are left out, because they break the kit's rule M1.b.
export FILL_CELLS             = sg13g2_fill_1 sg13g2_fill_2
