# ==============================================================================
# config.mk  Stock flow settings of the sequencer
# ==============================================================================

export DESIGN_NAME         = sequencer
export DESIGN_NICKNAME     = sequencer
export PLATFORM            = ihp-sg13g2

export SYNTH_NETLIST_FILES = $(PROJECT_ROOT)/build/sequencer/sequencer.v
export SDC_FILE            = $(PROJECT_ROOT)/flow/constraint.sdc
export PIN_TIMING          = $(PROJECT_ROOT)/flow/pin_timing.tcl

# The placer's threads spin on a block of nine cells: one thread is five times
# faster in wall time and thirty times in CPU time.
export NUM_CORES           = 1

# ------------------------------------------------------------------------------
# Corners
# ------------------------------------------------------------------------------

export CORNERS             = slow fast
export SLOW_LIB_FILES      = $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/lib/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES      = $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/lib/sg13g2_stdcell_fast_1p32V_m40C.lib
export LIB_FILES           = $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/lib/sg13g2_stdcell_typ_1p20V_25C.lib

# ------------------------------------------------------------------------------
# Floorplan
# ------------------------------------------------------------------------------

# The platform's power rings and TopMetal1 straps need a core of 120 um.
export DIE_AREA            = 0 0 160 160
export CORE_AREA           = 20 20 140 140
export PLACE_DENSITY       = 0.2

# ------------------------------------------------------------------------------
# No added cells
# ------------------------------------------------------------------------------

# Every cell that the flow adds or resizes is one that no transistor bench
# simulates, so ports stay unbuffered, the synthesised cells are kept as they
# are, the tree is skipped, hold is never repaired and the fill holds no decap.
export DONT_BUFFER_PORTS       = 1
export PRE_FLOORPLAN_TCL       = $(PROJECT_ROOT)/flow/keep_cells.tcl
export PRE_CTS_TCL             = $(PROJECT_ROOT)/flow/no_tree.tcl
export SKIP_CTS_REPAIR_TIMING  = 1
export SKIP_INCREMENTAL_REPAIR = 1
export FILL_CELLS              = sg13g2_fill_1 sg13g2_fill_2
