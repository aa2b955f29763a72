export DESIGN_NAME     = tanphi_digital
export DESIGN_NICKNAME = tanphi_digital
export PLATFORM        = sky130hd

export VERILOG_FILES = $(TANPHI_ROOT)/rtl/tanphi_encoder.sv $(TANPHI_ROOT)/rtl/tanphi_cal.sv $(TANPHI_ROOT)/rtl/tanphi_digital.sv
export SYNTH_HDL_FRONTEND = slang
export SDC_FILE      = $(TANPHI_ROOT)/flow/constraint.sdc

# SLOW AND FAST CORNERS
# The converter runs from 1.62 to 1.98 V over -20 to 85 C; the nearest views outside that range are used.
LIB_DIR = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib
export CORNERS         = slow fast
export SLOW_LIB_FILES  = $(LIB_DIR)/sky130_fd_sc_hd__ss_n40C_1v60.lib
export FAST_LIB_FILES  = $(LIB_DIR)/sky130_fd_sc_hd__ff_n40C_1v95.lib
export HOLD_SLACK_MARGIN = 0.1

export CORE_UTILIZATION = 40
export PLACE_DENSITY    = 0.6
export OR_SEED          = 1
