# ----------------------------------------------------------------------------
# config.mk  stock ORFS settings for baritone_ctrl
# ----------------------------------------------------------------------------

FLOW_DIR    := $(abspath $(dir $(lastword $(MAKEFILE_LIST))))
KIT_LIB_DIR := $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/lib

export DESIGN_NAME     = baritone_ctrl
export DESIGN_NICKNAME = baritone_ctrl
export PLATFORM        = ihp-sg13g2

export VERILOG_FILES = $(FLOW_DIR)/../rtl/baritone_ctrl.sv
export SDC_FILE      = $(FLOW_DIR)/constraint.sdc

# ----------------------------------------------------------------------------
# Liberty corners
# ----------------------------------------------------------------------------

# Timing is repaired at both corners, from the kit's own Liberty rather than
# the platform's copies, so the flow and the final timing read the same views.
export CORNERS        = slow fast
export SLOW_LIB_FILES = $(KIT_LIB_DIR)/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES = $(KIT_LIB_DIR)/sg13g2_stdcell_fast_1p32V_m40C.lib
export LIB_FILES      = $(KIT_LIB_DIR)/sg13g2_stdcell_typ_1p20V_25C.lib

export HOLD_SLACK_MARGIN = 0.1

# ----------------------------------------------------------------------------
# Floorplan
# ----------------------------------------------------------------------------

# The logic needs under 600 um2 of cells. The stock TopMetal ring and straps
# set the size instead: they need a core about 55 um wide, so the core is
# 65 um square inside the stock 17.5 um margin.
export DIE_AREA      = 0 0 100 100
export CORE_AREA     = 17.5 17.5 82.5 82.5
export PLACE_DENSITY = 0.55

# The stock tracks miss the cell grid, which slows routing.
export MAKE_TRACKS   = $(FLOW_DIR)/make_tracks.tcl
export FASTROUTE_TCL = $(FLOW_DIR)/fastroute.tcl

# ----------------------------------------------------------------------------
# Clock tree
# ----------------------------------------------------------------------------

# Liberty allows a fanout of 8, the clock tree included.
export CTS_CLUSTER_SIZE  = 8
export CTS_BUF_DISTANCE  = 100

# ----------------------------------------------------------------------------
# Finish
# ----------------------------------------------------------------------------

# No decap cells in the fill, and no metal fill for a block this small.
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2
export USE_FILL   = 0
