# ============================================================================
# config.mk    OpenROAD flow settings of the calibration logic
# ============================================================================
FLOW_DIR := $(realpath $(dir $(DESIGN_CONFIG)))
RTL_DIR  := $(realpath $(FLOW_DIR)/../rtl)

export PLATFORM           = asap7
export DESIGN_NAME        = blendt_ctrl
export DESIGN_NICKNAME    = blendt_ctrl

export SYNTH_HDL_FRONTEND = slang
export VERILOG_FILES      = $(RTL_DIR)/reset_sync.sv \
                            $(RTL_DIR)/gray_counter.sv \
                            $(RTL_DIR)/frequency_monitor.sv \
                            $(RTL_DIR)/phase_error_monitor.sv \
                            $(RTL_DIR)/blendt_ctrl.sv
export SDC_FILE           = $(FLOW_DIR)/blendt_ctrl.sdc

# ----------------------------------------------------------------------------
# Corners
# ----------------------------------------------------------------------------
export CORNER             = WC
export CORNERS            = slow fast
export SLOW_LIB_FILES     = $(WC_NLDM_LIB_FILES)
export FAST_LIB_FILES     = $(BC_NLDM_LIB_FILES)

# ----------------------------------------------------------------------------
# Floorplan and placement
# ----------------------------------------------------------------------------
export CORE_UTILIZATION   = 45
export CORE_ASPECT_RATIO  = 1
export CORE_MARGIN        = 2
export PLACE_DENSITY      = 0.60

# ----------------------------------------------------------------------------
# Repair and routing
# ----------------------------------------------------------------------------
# margins in ps, the libraries' time unit
export HOLD_SLACK_MARGIN  = 20
export SETUP_SLACK_MARGIN = 0
export OR_SEED            = 1

export POST_FINAL_REPORT_TCL = $(FLOW_DIR)/final_checks.tcl
