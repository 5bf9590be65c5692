export DESIGN_NAME = rx_logic
export DESIGN_NICKNAME = rx_logic
export PLATFORM = sky130hd

export VERILOG_FILES = $(RX_LOGIC_ROOT)/rtl/rx_wake.sv $(RX_LOGIC_ROOT)/rtl/rx_decode.sv $(RX_LOGIC_ROOT)/rtl/rx_track.sv $(RX_LOGIC_ROOT)/rtl/rx_logic.sv
export SDC_FILE = $(RX_LOGIC_ROOT)/flow/rx_logic.sdc
export SYNTH_HDL_FRONTEND = slang

export CORNERS = slow fast
export SLOW_LIB_FILES = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__ss_n40C_1v60.lib
export FAST_LIB_FILES = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__ff_n40C_1v95.lib

# core about three times the synthesised cell area
export DIE_AREA = 0 0 140 140
export CORE_AREA = 5.52 5.44 134.32 133.28
export PLACE_DENSITY = 0.55

export HOLD_SLACK_MARGIN = 0.1
export SETUP_SLACK_MARGIN = 0.1
