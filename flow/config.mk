# ============================================================================
# config.mk  --  ORFS settings for cal_sar on sky130hd
# ============================================================================

FLOW_DIR     := $(abspath $(dir $(lastword $(MAKEFILE_LIST))))
PDK_ROOT     ?= /opt/pdk
CELL_LIB_DIR := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib

export DESIGN_NAME        = cal_sar
export PLATFORM           = sky130hd
export VERILOG_FILES      = $(abspath $(FLOW_DIR)/../rtl/cal_sar.sv)
export SDC_FILE           = $(FLOW_DIR)/cal_sar.sdc
export SYNTH_HDL_FRONTEND = slang

# ORFS takes the SDC period as picoseconds, but the kit's Liberty counts in
# nanoseconds. The 1 us period is therefore given to ABC here.
export ABC_CLOCK_PERIOD_IN_PS = 1000000

# ----------------------------------------------------------------------------
# Timing corners
# ----------------------------------------------------------------------------

export CORNERS           = slow fast
export SLOW_LIB_FILES    = $(CELL_LIB_DIR)/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES    = $(CELL_LIB_DIR)/sky130_fd_sc_hd__ff_n40C_1v95.lib
export HOLD_SLACK_MARGIN = 0.1

# ----------------------------------------------------------------------------
# Floorplan and placement
# ----------------------------------------------------------------------------

export CORE_UTILIZATION  = 40
export CORE_ASPECT_RATIO = 1
export CORE_MARGIN       = 2
export PLACE_DENSITY     = 0.60
