export PROJECT_ROOT := $(abspath $(dir $(lastword $(MAKEFILE_LIST)))..)

export PLATFORM    = asap7
export DESIGN_NAME = mdll_ctrl

export VERILOG_FILES      = $(PROJECT_ROOT)/rtl/mdll_ctrl.sv
export SYNTH_HDL_FRONTEND = slang
export SDC_FILE           = $(PROJECT_ROOT)/flow/constraint.sdc

# synthesis maps to the slow libraries, and every later repair sees both corners
export CORNER         = WC
export CORNERS        = slow fast
export SLOW_LIB_FILES = $(WC_NLDM_LIB_FILES)
export FAST_LIB_FILES = $(BC_NLDM_LIB_FILES)

# floorplan
export CORE_UTILIZATION  = 40
export CORE_ASPECT_RATIO = 1
export CORE_MARGIN       = 1
export PLACE_DENSITY     = 0.55

# margins in ps
export SETUP_SLACK_MARGIN = 50
export HOLD_SLACK_MARGIN  = 10
