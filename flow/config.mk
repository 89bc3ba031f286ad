# ============================================================================
# config.mk  OpenROAD flow settings of the self-test sequencer
# ============================================================================
SEQ_FLOW_DIR := $(patsubst %/,%,$(dir $(abspath $(lastword $(MAKEFILE_LIST)))))

export DESIGN_NAME        = seq
export DESIGN_NICKNAME    = seq
export PLATFORM           = ihp-sg13g2

export VERILOG_FILES      = $(SEQ_FLOW_DIR)/../rtl/seq.sv
export SDC_FILE           = $(SEQ_FLOW_DIR)/constraint.sdc
export SYNTH_HDL_FRONTEND = slang

# ----------------------------------------------------------------------------
# Corners
# ----------------------------------------------------------------------------
export CORNERS            = slow fast
export SLOW_LIB_FILES     = $(PLATFORM_DIR)/lib/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES     = $(PLATFORM_DIR)/lib/sg13g2_stdcell_fast_1p32V_m40C.lib

# ----------------------------------------------------------------------------
# Floorplan and placement
# ----------------------------------------------------------------------------
export CORE_UTILIZATION   = 30
export PLACE_DENSITY      = 0.60
export MAKE_TRACKS        = $(SEQ_FLOW_DIR)/make_tracks.tcl

# ----------------------------------------------------------------------------
# Clock tree and repair
# ----------------------------------------------------------------------------
# Liberty allows a fanout of 8, and that binds the clock tree as well
export CTS_CLUSTER_SIZE   = 8
export CTS_BUF_DISTANCE   = 100
export HOLD_SLACK_MARGIN  = 0.1

# Timing is repaired after the tree in post_cts.tcl, with the SDC read again.
# The flow has unset SDC_FILE by then, so the path goes under a name of its own.
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL       = $(SEQ_FLOW_DIR)/post_cts.tcl
export SEQ_SDC            = $(SEQ_FLOW_DIR)/constraint.sdc

# ----------------------------------------------------------------------------
# Routing and fill
# ----------------------------------------------------------------------------
export FASTROUTE_TCL      = $(SEQ_FLOW_DIR)/fastroute.tcl
export FILL_CELLS         = sg13g2_fill_1 sg13g2_fill_2
export OR_SEED            = 7
