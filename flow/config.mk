# ----------------------------------------------------------------------------
# config.mk    ORFS design settings for the decimator
# ----------------------------------------------------------------------------

export DESIGN_NAME        = decimator
export DESIGN_NICKNAME    = decimator
export PLATFORM           = sky130hd

export VERILOG_FILES      = $(PROJECT_ROOT)/rtl/decimator.sv
export SDC_FILE           = $(PROJECT_ROOT)/flow/constraint.sdc
export SYNTH_HDL_FRONTEND = slang

# Corners
LIBERTY_DIR               = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib
export CORNERS            = slow fast
export SLOW_LIB_FILES     = $(LIBERTY_DIR)/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES     = $(LIBERTY_DIR)/sky130_fd_sc_hd__ff_n40C_1v95.lib

# Floorplan and placement
export CORE_UTILIZATION   = 40
export PLACE_DENSITY      = 0.60

# The grid puts a met4 strap on the right edge of the core. With the default
# 1 um margin its met3 via stack touched the met3 pins on that edge, so the
# core is kept 4 um inside the die.
export CORE_MARGIN        = 4

# Repair
export SETUP_SLACK_MARGIN = 0.1
export HOLD_SLACK_MARGIN  = 0.1

export OR_SEED            = 1
