# ----------------------------------------------------------------------------
# config.mk -- ORFS design settings of keiva_selftest
# ----------------------------------------------------------------------------

KEIVA_FLOW := $(patsubst %/,%,$(dir $(abspath $(lastword $(MAKEFILE_LIST)))))
KEIVA_ROOT := $(patsubst %/,%,$(dir $(KEIVA_FLOW)))

# Design
export DESIGN_NAME        = keiva_selftest
export DESIGN_NICKNAME    = keiva_selftest
export PLATFORM           = ihp-sg13g2
export VERILOG_FILES      = $(KEIVA_ROOT)/rtl/keiva_selftest.sv
export SDC_FILE           = $(KEIVA_FLOW)/keiva_selftest.sdc
export SYNTH_HDL_FRONTEND = slang

# Corners
# The stock flow repairs one corner unless it is given both. Hold is repaired
# to 0.2 ns because the flow times without the 5 % derate of the sign-off.
export CORNERS            = slow fast
export HOLD_SLACK_MARGIN  = 0.2
export SETUP_SLACK_MARGIN = 0.1

# Floorplan
export CORE_UTILIZATION   = 30
export CORE_ASPECT_RATIO  = 1
export PLACE_DENSITY      = 0.60

# Tracks and global routing
# The platform's tracks miss the cells' grid, so Metal1 to Metal5 get the site
# pitch (0.48) in x and the row pitch (0.42) in y.
export MAKE_TRACKS        = $(KEIVA_FLOW)/make_tracks.tcl
export FASTROUTE_TCL      = $(KEIVA_FLOW)/fastroute.tcl

# Clock tree
# Liberty's fanout limit of 8 binds the clock tree leaves too.
export CTS_CLUSTER_SIZE   = 8
export CTS_BUF_DISTANCE   = 100

# Fill
# Decap cells break M1.b in the kit's deck, so only plain fill is placed.
export FILL_CELLS         = sg13g2_fill_1 sg13g2_fill_2
export USE_FILL           = 0

# Seeds
export OR_SEED            = 1
