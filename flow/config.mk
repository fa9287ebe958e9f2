# ------------------------------------------------------------------------------
# config.mk   OpenROAD flow settings for pll_ctrl on asap7
# ------------------------------------------------------------------------------

# FLOW_ROOT is the project's root, passed in by flow.py.
export PLATFORM               = asap7
export DESIGN_NAME            = pll_ctrl
export DESIGN_NICKNAME        = pll_ctrl

export VERILOG_FILES          = $(FLOW_ROOT)/rtl/pll_ctrl.sv
export SDC_FILE               = $(FLOW_ROOT)/flow/constraint.sdc
export SYNTH_HDL_FRONTEND     = slang

# Corners
# Synthesis maps at the slow corner, and every repair sees both corners, so that
# hold is repaired where it is shortest and setup where it is longest.
export CORNER                 = WC
export CORNERS                = slow fast
export SLOW_LIB_FILES         = $(WC_NLDM_LIB_FILES)
export FAST_LIB_FILES         = $(BC_NLDM_LIB_FILES)
# Repairs aim 20 ps past zero, which the routed extraction may take back.
export SETUP_SLACK_MARGIN     = 20
export HOLD_SLACK_MARGIN      = 20

# Floorplan
# 45% also routed clean, with a longer detailed route.
export CORE_UTILIZATION       = 35
export CORE_ASPECT_RATIO      = 1
export CORE_MARGIN            = 2
export PLACE_DENSITY          = 0.60

# Run
export NUM_CORES              = 2
export OR_SEED                = 7
