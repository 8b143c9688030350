# ----------------------------------------------------------------------------
# config.mk    ORFS settings for the phase gates
# ----------------------------------------------------------------------------

export DESIGN_NAME     = phase_gates
export DESIGN_NICKNAME = phase_gates
export PLATFORM        = ihp-sg13g2

export VERILOG_FILES   = $(SEAM_ROOT)/rtl/phase_gates.sv
export SDC_FILE        = $(SEAM_ROOT)/flow/phase_gates.sdc

# slow and fast Liberty in every step
export CORNERS         = slow fast

# floorplan, with room for the core ring
export DIE_AREA        = 0 0 120 120
export CORE_AREA       = 20 20 100 100
export PLACE_DENSITY   = 0.35

# The cells are the drawn design, so nothing may be resized, buffered or
# removed. Every instance and net is dont_touch from the floorplan on.
export PRE_FLOORPLAN_TCL       = $(SEAM_ROOT)/flow/keep_cells.tcl
export REMOVE_ABC_BUFFERS      = 1
export DONT_BUFFER_PORTS       = 1
export SKIP_REPAIR_TIE_FANOUT  = 1
export SKIP_CTS_REPAIR_TIMING  = 1
export PRE_CTS_TCL             = $(SEAM_ROOT)/flow/cts_hold.tcl
export POST_CTS_TCL            = $(SEAM_ROOT)/flow/cts_hold.tcl
export SKIP_INCREMENTAL_REPAIR = 1
export SKIP_LAST_GASP          = 1
export TNS_END_PERCENT         = 0
