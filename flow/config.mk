# The logic through the kit's stock OpenROAD flow (the specification, section 8).
# Comments stand above their lines: make would keep the blanks before a trailing one.
FLOW_DIR := $(dir $(abspath $(lastword $(MAKEFILE_LIST))))

export PLATFORM           = asap7
export DESIGN_NAME        = haktap_logic
export VERILOG_FILES      = $(sort $(wildcard $(FLOW_DIR)../rtl/*.sv))
export SDC_FILE           = $(FLOW_DIR)constraint.sdc
# SystemVerilog front end
export SYNTH_HDL_FRONTEND = slang

# synthesis on the slow libraries, repair at both corners
export CORNER             = WC
export CORNERS            = slow fast
export SLOW_LIB_FILES     = $(WC_NLDM_LIB_FILES)
export FAST_LIB_FILES     = $(BC_NLDM_LIB_FILES)
# hold repaired to 25 ps (the kit's unit): covers the 5 % derate of the check
export HOLD_SLACK_MARGIN  = 25

# floorplan and placement
export CORE_UTILIZATION   = 35
export CORE_ASPECT_RATIO  = 1
export CORE_MARGIN        = 1
export PLACE_DENSITY      = 0.45
