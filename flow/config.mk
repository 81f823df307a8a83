# ------------------------------------------------------------------------------
# config.mk  ORFS settings of the sample sequencer
# ------------------------------------------------------------------------------
SEQ_FLOW := $(abspath $(dir $(DESIGN_CONFIG)))
SEQ_ROOT := $(abspath $(SEQ_FLOW)/..)

# design
export DESIGN_NAME        = rm_seq
export PLATFORM           = ihp-sg13g2
export VERILOG_FILES      = $(SEQ_ROOT)/rtl/rm_seq.sv
export SYNTH_HDL_FRONTEND = slang
export SDC_FILE           = $(SEQ_FLOW)/rm_seq.sdc

# SDC_FILE is unset by the time POST_CTS_TCL runs, so the script gets its own copy of the path.
export SEQ_SDC_FILE       = $(SEQ_FLOW)/rm_seq.sdc

# corners
export CORNERS            = slow fast
export SLOW_LIB_FILES     = $(PLATFORM_DIR)/lib/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES     = $(PLATFORM_DIR)/lib/sg13g2_stdcell_fast_1p32V_m40C.lib
export HOLD_SLACK_MARGIN  = 0.1
export SETUP_SLACK_MARGIN = 0.1

# floorplan
# The core keeps the platform's 17.5 um margin for the TopMetal rings.
export DIE_AREA           = 0 0 95 95
export CORE_AREA          = 17.5 17.5 77.5 77.5
export PLACE_DENSITY      = 0.5
export MAKE_TRACKS        = $(SEQ_FLOW)/tracks.tcl

# clock tree
# The kit's Liberty allows a fanout of 8, and the tree has to meet it too.
export CTS_CLUSTER_SIZE       = 8
export CTS_BUF_DISTANCE       = 100
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL           = $(SEQ_FLOW)/post_cts.tcl

# routing
export FASTROUTE_TCL      = $(SEQ_FLOW)/fastroute.tcl

# finishing
# Decap cells are left out of the fill, since placed this late they break the routing.
export FILL_CELLS         = sg13g2_fill_1 sg13g2_fill_2
