# ------------------------------------------------------------------------------
# config.mk    rail_ctrl through the stock flow on sky130hd
# ------------------------------------------------------------------------------

ifeq ($(PROJECT_ROOT),)
$(error PROJECT_ROOT is not set)
endif
KIT_LIB      := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib

# design
export DESIGN_NAME        = rail_ctrl
export DESIGN_NICKNAME    = rail_ctrl
export PLATFORM           = sky130hd
export VERILOG_FILES      = $(PROJECT_ROOT)/rtl/rail_ctrl.sv
export SDC_FILE           = $(PROJECT_ROOT)/flow/rail_ctrl/constraint.sdc
export SYNTH_HDL_FRONTEND = slang

# floorplan
# The core is several times the logic's area, so that a run with too short a
# period still places the resizer's upsized cells and reports its slack.
export DIE_AREA           = 0 0 80 80
export CORE_AREA          = 10 10 70 70
export PLACE_DENSITY      = 0.50

# corners
export CORNERS            = slow fast
export SLOW_LIB_FILES     = $(KIT_LIB)/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES     = $(KIT_LIB)/sky130_fd_sc_hd__ff_n40C_1v95.lib
export HOLD_SLACK_MARGIN  = 0.1

# router
export OR_SEED            = 1
