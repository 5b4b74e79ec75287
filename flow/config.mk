# ============================================================================
# config.mk  OpenROAD flow settings of the channel logic
# ============================================================================

PROJECT_ROOT := $(abspath $(dir $(DESIGN_CONFIG))..)
LIBERTY_DIR  := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib

# ----------------------------------------------------------------------------
# Design
# ----------------------------------------------------------------------------
export DESIGN_NAME     = hall_logic
export DESIGN_NICKNAME = decimator
export PLATFORM        = sky130hd
export VERILOG_FILES   = $(PROJECT_ROOT)/rtl/sinc3_decimator.sv \
                         $(PROJECT_ROOT)/rtl/chop_sequencer.sv \
                         $(PROJECT_ROOT)/rtl/hall_logic.sv
export SDC_FILE        = $(PROJECT_ROOT)/flow/decimator.sdc

# Yosys's own reader keeps the signed ports, which OpenSTA's netlist reader
# rejects. The slang front end writes them as plain buses.
export SYNTH_HDL_FRONTEND = slang

# ----------------------------------------------------------------------------
# Corners
# ----------------------------------------------------------------------------
export CORNERS        = slow fast
export SLOW_LIB_FILES = $(LIBERTY_DIR)/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES = $(LIBERTY_DIR)/sky130_fd_sc_hd__ff_n40C_1v95.lib

export HOLD_SLACK_MARGIN  = 0.2
export SETUP_SLACK_MARGIN = 0.2

# ----------------------------------------------------------------------------
# Floorplan and placement
# ----------------------------------------------------------------------------
export CORE_UTILIZATION = 40
export PLACE_DENSITY    = 0.60
