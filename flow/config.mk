export DESIGN_NAME     = tanphi_digital
export DESIGN_NICKNAME = tanphi_digital
export PLATFORM        = sky130hd

export VERILOG_FILES = $(TANPHI_ROOT)/rtl/tanphi_encoder.sv $(TANPHI_ROOT)/rtl/tanphi_cal.sv $(TANPHI_ROOT)/rtl/tanphi_digital.sv
export SYNTH_HDL_FRONTEND = slang
export SDC_FILE      = $(TANPHI_ROOT)/flow/constraint.sdc

# The flow takes ABC's target from the SDC's period as picoseconds. At 125 ns there is room to map for area.
export ABC_AREA = 1

# SLOW AND FAST CORNERS
# The converter runs from 1.62 to 1.98 V over -20 to 85 C, and the kit has no ss view inside that range. At
# 1.60 V the cells are slower cold than hot (the 100 C view is 4 to 20% faster), so ss_n40C_1v60 is the one
# nearest view that bounds the whole range. At 1.95 V the registers are fastest cold, which sets hold.
LIB_DIR = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib
export CORNERS         = slow fast
export SLOW_LIB_FILES  = $(LIB_DIR)/sky130_fd_sc_hd__ss_n40C_1v60.lib
export FAST_LIB_FILES  = $(LIB_DIR)/sky130_fd_sc_hd__ff_n40C_1v95.lib
export HOLD_SLACK_MARGIN  = 0.1
export SETUP_SLACK_MARGIN = 0.5

# TIMING REPAIR AFTER THE TREE
# Port delays count from the tree's mean arrival, which exists only once the tree is built, so the stock repair
# after CTS is replaced by one that reads the SDC again.
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL           = $(TANPHI_ROOT)/flow/post_cts.tcl
export TANPHI_SDC             = $(SDC_FILE)

# FLOORPLAN AND PLACEMENT
export CORE_UTILIZATION = 40
export PLACE_DENSITY    = 0.6
export OR_SEED          = 1
