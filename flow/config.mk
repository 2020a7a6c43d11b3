# RIMEC control logic through the stock OpenROAD flow for asap7

FLOW_DIR := $(abspath $(dir $(DESIGN_CONFIG)))

export PLATFORM          = asap7
export DESIGN_NAME       = rimec_ctrl
export DESIGN_NICKNAME   = rimec_ctrl
export VERILOG_FILES     = $(sort $(wildcard $(FLOW_DIR)/../rtl/*.sv))
export SDC_FILE          = $(FLOW_DIR)/rimec_ctrl.sdc
export SYNTH_HDL_FRONTEND = slang

# CORNERS
# Synthesis maps at the slow corner; every later repair and the final report
# time the slow and fast corners together.
export CORNER            = WC
export CORNERS           = slow fast
export SLOW_LIB_FILES    = $(WC_NLDM_LIB_FILES)
export FAST_LIB_FILES    = $(BC_NLDM_LIB_FILES)
export HOLD_SLACK_MARGIN = 20

# The window counter's clock sets the mapping target, not the first clock of the SDC
export ABC_CLOCK_PERIOD_IN_PS = 833

# FLOORPLAN
export CORE_UTILIZATION  = 40
export CORE_ASPECT_RATIO = 1
export CORE_MARGIN       = 1
export PLACE_DENSITY     = 0.60

# REPORTS
export POST_GLOBAL_ROUTE_TCL = $(FLOW_DIR)/clock_check.tcl
export POST_FINAL_REPORT_TCL = $(FLOW_DIR)/corner_report.tcl
