# ==============================================================================
# config.mk  Stock ORFS settings for sb_ctrl on ihp-sg13g2
# ==============================================================================

export DESIGN_NAME     = sb_ctrl
export DESIGN_NICKNAME = sb_ctrl
export PLATFORM        = ihp-sg13g2

export VERILOG_FILES      = $(PROJECT_ROOT)/rtl/sb_ctrl.sv
export SDC_FILE           = $(PROJECT_ROOT)/benches/flow/constraint.sdc
export SYNTH_HDL_FRONTEND = slang

# ------------------------------------------------------------------------------
# Timing corners
# ------------------------------------------------------------------------------
# The stock flow repairs one corner unless both are named.
STDCELL_LIB := $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/lib

export CORNERS           = slow fast
export SLOW_LIB_FILES    = $(STDCELL_LIB)/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES    = $(STDCELL_LIB)/sg13g2_stdcell_fast_1p32V_m40C.lib
export HOLD_SLACK_MARGIN = 0.1

# The clock is virtual, so the CTS step finds no clock net (CTS-0083), builds
# no tree and only repairs timing. The cluster and buffer settings that the
# Liberty fanout limit of 8 asks of a tree have nothing to act on.

# ------------------------------------------------------------------------------
# Floorplan
# ------------------------------------------------------------------------------
# The platform's power grid needs 17.5 um of margin for its ring and a core
# wider than 53.6 um for its TopMetal1 straps, so the die is far larger than
# the seven cells. The core edges sit on the site grid.
export DIE_AREA      = 0 0 100 100
export CORE_AREA     = 17.76 18.9 82.08 79.38
export PLACE_DENSITY = 0.3

# ------------------------------------------------------------------------------
# Kit traps
# ------------------------------------------------------------------------------
# The platform's tracks miss the cell grid, and decap cells among the fill can
# break M1.b, so the fill is plain filler cells.
export MAKE_TRACKS   = $(PROJECT_ROOT)/benches/flow/make_tracks.tcl
export FASTROUTE_TCL = $(PROJECT_ROOT)/benches/flow/fastroute.tcl
export FILL_CELLS    = sg13g2_fill_1 sg13g2_fill_2
export USE_FILL      = 1
