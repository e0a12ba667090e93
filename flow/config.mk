# ==================================================================================================
# flow/config.mk: OpenROAD-flow-scripts on ASAP7 for boodle_ctrl
# ==================================================================================================
# make -f $(FLOW_HOME)/Makefile DESIGN_CONFIG=$(CURDIR)/flow/config.mk (Makefile: make flow)
FLOW_DIR := $(dir $(abspath $(lastword $(MAKEFILE_LIST))))

export DESIGN_NAME     = boodle_ctrl
export DESIGN_NICKNAME = boodle_ctrl
export PLATFORM        = asap7
export VERILOG_FILES   = $(FLOW_DIR)../rtl/boodle_ctrl.sv
export SDC_FILE        = $(FLOW_DIR)boodle_ctrl.sdc
export SYNTH_HDL_FRONTEND = slang

# synthesis at the slow corner; timing repaired at slow and fast
export CORNER          = WC
export CORNERS         = slow fast
export SLOW_LIB_FILES  = $(WC_NLDM_LIB_FILES)
export FAST_LIB_FILES  = $(BC_NLDM_LIB_FILES)
export HOLD_SLACK_MARGIN  = 10
export SETUP_SLACK_MARGIN = 5

# floorplan: from the synthesised cell area (see docs/flow.md, "Floorplan")
export CORE_UTILIZATION = 50
export CORE_ASPECT_RATIO = 1
export CORE_MARGIN      = 2
export PLACE_DENSITY    = 0.65

export OR_SEED = 1
