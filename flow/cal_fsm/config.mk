export DESIGN_NAME     = cal_fsm
export DESIGN_NICKNAME = cal_fsm
export PLATFORM        = sky130hd

RUNEYE_ROOT := $(abspath $(dir $(DESIGN_CONFIG))/../..)

export VERILOG_FILES      = $(RUNEYE_ROOT)/rtl/cal_fsm.sv
export SDC_FILE           = $(RUNEYE_ROOT)/flow/cal_fsm/constraint.sdc
export SYNTH_HDL_FRONTEND = slang

# CORNERS
# The stock flow repairs one corner unless both are named here. Synthesis still maps at tt.
SKY130HD_LIB := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib
export CORNERS        = slow fast
export SLOW_LIB_FILES = $(SKY130HD_LIB)/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES = $(SKY130HD_LIB)/sky130_fd_sc_hd__ff_n40C_1v95.lib

# FLOORPLAN
# Large enough for two met4 and two met5 straps of the stock grid.
export DIE_AREA      = 0 0 100 100
export CORE_AREA     = 10 10 90 90
export PLACE_DENSITY = 0.50

# REPAIR
export HOLD_SLACK_MARGIN  = 0.1
export SETUP_SLACK_MARGIN = 0.1
