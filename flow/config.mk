# Search logic on sky130hd

export DESIGN_NAME     = iref_sar
export DESIGN_NICKNAME = iref_sar
export PLATFORM        = sky130hd

export VERILOG_FILES      = $(IREF_ROOT)/rtl/iref_sar.sv
export SYNTH_HDL_FRONTEND = slang
export SDC_FILE           = $(IREF_ROOT)/flow/constraint.sdc

# Time at the slow and fast ends of 1.6 to 2.0 V and -40 to 105 C
export KIT_LIB_DIR    = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib
export CORNERS        = slow fast
export SLOW_LIB_FILES = $(KIT_LIB_DIR)/sky130_fd_sc_hd__ss_n40C_1v60.lib
export FAST_LIB_FILES = $(KIT_LIB_DIR)/sky130_fd_sc_hd__ff_n40C_1v95.lib

# Keep adders out of ripple chains
export SYNTH_ARGS = -noabc

# Floorplan
export DIE_AREA  = 0 0 60 60
export CORE_AREA = 5.52 5.44 54.74 54.4
export PLACE_DENSITY = 0.45

# Repair hold with some margin at the fast corner
export HOLD_SLACK_MARGIN  = 0.1
export SETUP_SLACK_MARGIN = 0.0
export TNS_END_PERCENT    = 100

export OR_SEED = 1
