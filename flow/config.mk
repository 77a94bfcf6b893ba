# ==============================================================================
# config.mk -- stock flow settings of the calibration logic
# ==============================================================================

PROJECT_FLOW := $(abspath $(dir $(lastword $(MAKEFILE_LIST))))

export DESIGN_NAME        = nevtal_cal
export PLATFORM           = ihp-sg13g2
export VERILOG_FILES      = $(PROJECT_FLOW)/../rtl/nevtal_cal.sv
export SDC_FILE           = $(PROJECT_FLOW)/nevtal_cal.sdc
export SYNTH_HDL_FRONTEND = slang

# ------------------------------------------------------------------------------
# Corners
# ------------------------------------------------------------------------------
# Without CORNERS the flow repairs the typical corner alone.
export CORNERS        = slow fast
export SLOW_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_fast_1p32V_m40C.lib

# ------------------------------------------------------------------------------
# Floorplan and placement
# ------------------------------------------------------------------------------
export CORE_UTILIZATION = 40
export PLACE_DENSITY    = 0.60

# ------------------------------------------------------------------------------
# Clock tree and repair
# ------------------------------------------------------------------------------
# Liberty's fanout limit of 8 binds the clock tree too.
export CTS_CLUSTER_SIZE  = 8
export CTS_BUF_DISTANCE  = 100
export HOLD_SLACK_MARGIN = 0.1

# ------------------------------------------------------------------------------
# Finishing and reports
# ------------------------------------------------------------------------------
# Fill without decap cells
export FILL_CELLS            = sg13g2_fill_1 sg13g2_fill_2
export POST_FINAL_REPORT_TCL = $(PROJECT_FLOW)/corner_slack.tcl
