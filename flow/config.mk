# ------------------------------------------------------------------------------
# config.mk  ORFS settings of beisar_cal on sky130hd
# ------------------------------------------------------------------------------

export DESIGN_NAME     = beisar_cal
export DESIGN_NICKNAME = beisar_cal
export PLATFORM        = sky130hd

export VERILOG_FILES      = $(CAL_ROOT)/rtl/beisar_cal.sv
export SYNTH_HDL_FRONTEND = slang
export SDC_FILE           = $(CAL_ROOT)/flow/constraint.sdc

# ==============================================================================
# Corners
# ==============================================================================
# The kit's customary slow and fast sky130_fd_sc_hd corners, repaired together.

LIB_DIR = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib

export CORNERS        = slow fast
export SLOW_LIB_FILES = $(LIB_DIR)/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES = $(LIB_DIR)/sky130_fd_sc_hd__ff_n40C_1v95.lib

export HOLD_SLACK_MARGIN  = 0.1
export SETUP_SLACK_MARGIN = 0.1

# ==============================================================================
# Floorplan
# ==============================================================================

export CORE_UTILIZATION = 30
export PLACE_DENSITY    = 0.55
