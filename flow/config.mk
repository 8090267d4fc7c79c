# ==============================================================================
# config.mk : OpenROAD flow settings for the wake-up sequencer
# ==============================================================================

CONQUAD_ROOT := $(abspath $(dir $(DESIGN_CONFIG))..)
KIT_LIB      := $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/lib

# ------------------------------------------------------------------------------
# Design
# ------------------------------------------------------------------------------
export DESIGN_NAME        = conquad_seq
export PLATFORM           = ihp-sg13g2
export VERILOG_FILES      = $(CONQUAD_ROOT)/rtl/conquad_seq.sv
export SYNTH_HDL_FRONTEND = slang
export SDC_FILE           = $(CONQUAD_ROOT)/flow/conquad_seq.sdc

# ------------------------------------------------------------------------------
# Corners
# ------------------------------------------------------------------------------
# The kit's Liberty corners are slow = 1.08 V at 125 C and fast = 1.32 V at
# -40 C, not the macro's -40 C and 85 C. The kit has no standard-cell Liberty
# at the macro's own corners. All three files come from the kit, whose
# revision is newer than the platform's copy, and typical maps synthesis.
export CORNERS           = slow fast
export SLOW_LIB_FILES    = $(KIT_LIB)/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES    = $(KIT_LIB)/sg13g2_stdcell_fast_1p32V_m40C.lib
export TYP_LIB_FILES     = $(KIT_LIB)/sg13g2_stdcell_typ_1p20V_25C.lib
export HOLD_SLACK_MARGIN = 0.1

# ------------------------------------------------------------------------------
# Floorplan and placement
# ------------------------------------------------------------------------------
export CORE_UTILIZATION = 20
export PLACE_DENSITY    = 0.6
export MAKE_TRACKS      = $(CONQUAD_ROOT)/flow/make_tracks.tcl

# ------------------------------------------------------------------------------
# Clock tree
# ------------------------------------------------------------------------------
# Liberty's fanout limit of 8 binds the tree too, so leaves take at most 8
# sinks and the root gets buffers every 100 um.
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100

# ------------------------------------------------------------------------------
# Routing and run
# ------------------------------------------------------------------------------
export FASTROUTE_TCL = $(CONQUAD_ROOT)/flow/fastroute.tcl
export NUM_CORES     = 2
