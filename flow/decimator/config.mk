# ----------------------------------------------------------------------------
# config.mk    ORFS settings for the decimation filter
# ----------------------------------------------------------------------------

export DESIGN_NAME        = decimator
export DESIGN_NICKNAME    = decimator
export PLATFORM           = ihp-sg13g2

export VERILOG_FILES      = $(SEAM_ROOT)/rtl/decimator.sv
export SDC_FILE           = $(SEAM_ROOT)/flow/decimator/decimator.sdc
export SYNTH_HDL_FRONTEND = slang

# ABC maps for area, because 32 MHz leaves ample slack and fewer cells route
# faster.
export ABC_AREA           = 1

# the machine is shared with the transistor benches
export NUM_CORES          = 2

# slow and fast Liberty in every step
export CORNERS            = slow fast
export HOLD_SLACK_MARGIN  = 0.05

# floorplan, with the platform's margin for the core ring
export CORE_UTILIZATION   = 40
export PLACE_DENSITY      = 0.60

# The kit's fanout limit of 8 holds on the clock tree too.
export CTS_CLUSTER_SIZE   = 8
export CTS_BUF_DISTANCE   = 100

# The tree is built of small buffers. The builder's own choice of
# sg13g2_buf_16 raised the reported power by half.
export CTS_BUF_LIST       = sg13g2_buf_2 sg13g2_buf_4

# routing tracks on the cell grid
export MAKE_TRACKS        = $(SEAM_ROOT)/flow/decimator/make_tracks.tcl
export FASTROUTE_TCL      = $(SEAM_ROOT)/flow/decimator/fastroute.tcl

# Decap cells are left out of the fill, which is placed after detailed
# routing.
export FILL_CELLS         = sg13g2_fill_1 sg13g2_fill_2
