# ============================================================================
# config.mk                    stock flow settings for shadrv_ctrl
# ============================================================================

FLOW_DIR := $(dir $(abspath $(lastword $(MAKEFILE_LIST))))
LIB_DIR  := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib

# ----------------------------------------------------------------------------
# Design
# ----------------------------------------------------------------------------

export DESIGN_NAME        = shadrv_ctrl
export DESIGN_NICKNAME    = shadrv_ctrl
export PLATFORM           = sky130hd
export VERILOG_FILES      = $(abspath $(FLOW_DIR)../rtl/shadrv_ctrl.sv)
export SDC_FILE           = $(FLOW_DIR)shadrv_ctrl.sdc
export SYNTH_HDL_FRONTEND = slang

# The SDC's period is in ns, which the flow would read as ps.
export ABC_CLOCK_PERIOD_IN_PS = 1000000

# ----------------------------------------------------------------------------
# Corners
# ----------------------------------------------------------------------------

# The kit's nearest views to the logic supply's range (1.62 to 1.98 V,
# -40 to 125 C). At 1.6 V the cells are slower cold than hot, so the flow
# repairs at the cold view, and figures.tcl times the hot one as well.
# Synthesis maps to the platform's typical view.
export CORNERS            = slow fast
export SLOW_LIB_FILES     = $(LIB_DIR)/sky130_fd_sc_hd__ss_n40C_1v60.lib
export FAST_LIB_FILES     = $(LIB_DIR)/sky130_fd_sc_hd__ff_n40C_1v95.lib
export SLOW_HOT_LIB_FILES = $(LIB_DIR)/sky130_fd_sc_hd__ss_100C_1v60.lib
export HOLD_SLACK_MARGIN  = 0.1

# ----------------------------------------------------------------------------
# Floorplan and placement
# ----------------------------------------------------------------------------

export CORE_UTILIZATION = 30
export PLACE_DENSITY    = 0.55
