# Stock OpenROAD flow settings for the sequencer on ihp-sg13g2, read by flow/seq_flow.sh

export DESIGN_NAME     = lirano_seq
export DESIGN_NICKNAME = lirano_seq
export PLATFORM        = ihp-sg13g2

export VERILOG_FILES = $(SEQ_ROOT)/rtl/lirano_seq.sv
export SYNTH_HDL_FRONTEND = slang
export SDC_FILE      = $(SEQ_ROOT)/flow/seq.sdc

# Floorplan
# The power rings need 16.5 um of margin, and the core snaps to the 0.48 x 3.78 um grid.
# A utilisation figure left the TopMetal1 straps no room (PDN-0185).
export DIE_AREA  = 0 0 87.06 92.1
export CORE_AREA = 16.8 18.9 70.56 75.6

# Routing tracks
# On the platform's own tracks a pin sat 0.16 um from a ring via, and Metal3 spacing
# violations stayed through 30 detailed-routing iterations.
export MAKE_TRACKS = $(SEQ_ROOT)/flow/seq_tracks.tcl

# Corners
# The platform's Liberty copies are an older revision than the kit's, so both corners
# point at the kit's own files.
SEQ_KIT_LIB     = $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/lib
export CORNERS        = slow fast
export SLOW_LIB_FILES = $(SEQ_KIT_LIB)/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES = $(SEQ_KIT_LIB)/sg13g2_stdcell_fast_1p32V_m40C.lib
export HOLD_SLACK_MARGIN = 0.1

# Clock tree
# Liberty's fanout limit of 8 also binds the tree.
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100

export PLACE_DENSITY = 0.5
export USE_FILL = 0
