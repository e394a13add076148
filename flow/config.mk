# ------------------------------------------------------------------------
# config.mk  ORFS configuration of the trait-key controller
# ------------------------------------------------------------------------

export DESIGN_NAME     = tk_ctrl
export DESIGN_NICKNAME = tk_ctrl
export PLATFORM        = sky130hd

export PROJECT_ROOT   ?= $(abspath $(dir $(DESIGN_CONFIG))/..)
export VERILOG_FILES   = $(PROJECT_ROOT)/rtl/tk_ctrl.sv
export SDC_FILE        = $(PROJECT_ROOT)/flow/constraint.sdc
export SYNTH_HDL_FRONTEND = slang

# floorplan
# The margin keeps the edge pins clear of a power strap that falls at the
# core edge. With the default 1 um the met3 pads of its via stack sit next
# to the pins, and detailed routing cannot clear the spacing violations.
export CORE_UTILIZATION = 30
export CORE_MARGIN      = 4
export PLACE_DENSITY    = 0.55

# corners
# Repair sees both corners: slow for setup, fast for hold. The slow view is
# the kit's 1.60 V, 100 C library, below the macro's 1.62 V and 70 C limits.
LIB_DIR                = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib
export CORNERS         = slow fast
export SLOW_LIB_FILES  = $(LIB_DIR)/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES  = $(LIB_DIR)/sky130_fd_sc_hd__ff_n40C_1v95.lib
export HOLD_SLACK_MARGIN  = 0.1
export SETUP_SLACK_MARGIN = 0.2
