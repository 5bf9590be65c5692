export DESIGN_NAME = rx_wake
export DESIGN_NICKNAME = rx_wake
export PLATFORM = sky130hd

export VERILOG_FILES = $(RX_WAKE_ROOT)/rtl/rx_wake.sv
export SDC_FILE = $(RX_WAKE_ROOT)/flow/rx_wake.sdc
export SYNTH_HDL_FRONTEND = slang

export CORNERS = slow fast
export SLOW_LIB_FILES = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__ss_n40C_1v60.lib
export FAST_LIB_FILES = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__ff_n40C_1v95.lib

# 45 cells; one met4 and one met5 strap cross this core
export DIE_AREA = 0 0 50 50
export CORE_AREA = 5.52 5.44 44.62 43.52
export PLACE_DENSITY = 0.35

export HOLD_SLACK_MARGIN = 0.1
export SETUP_SLACK_MARGIN = 0.1
