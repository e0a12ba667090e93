# ==================================================================================================
# flow/config.mk: OpenROAD-flow-scripts on ASAP7 for boodle_ctrl
# ==================================================================================================
FLOW_DIR := $(dir $(abspath $(lastword $(MAKEFILE_LIST))))

export DESIGN_NAME     = boodle_ctrl
export DESIGN_NICKNAME = boodle_ctrl
export PLATFORM        = asap7
# low-threshold cells
export ASAP7_USE_VT    = LVT
export VERILOG_FILES   = $(FLOW_DIR)../rtl/boodle_ctrl.sv
export SDC_FILE        = $(FLOW_DIR)boodle_ctrl.sdc
export SYNTH_HDL_FRONTEND = slang
# Adders are left as gates for ABC, because the platform's full-adder cells made early's path to
# the code 40 % longer. ABC's period is given here: the flow's parse misses the SDC's Tcl variable.
export ADDER_MAP_FILE =
export ABC_CLOCK_PERIOD_IN_PS = 1500

# synthesis slow, repair slow and fast
export CORNER          = WC
export CORNERS         = slow fast
export SLOW_LIB_FILES  = $(WC_NLDM_LIB_FILES)
export FAST_LIB_FILES  = $(BC_NLDM_LIB_FILES)
export HOLD_SLACK_MARGIN  = 10
export SETUP_SLACK_MARGIN = 5

# floorplan
export CORE_UTILIZATION = 40
export CORE_ASPECT_RATIO = 1
export CORE_MARGIN      = 2
export PLACE_DENSITY    = 0.55

export OR_SEED = 1
