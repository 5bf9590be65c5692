current_design rx_logic

create_clock -name clk -period 250 [get_ports clk]
set_clock_uncertainty 0.1 [get_clocks clk]
set_timing_derate -early 0.95
set_timing_derate -late 1.05

set_driving_cell -lib_cell sky130_fd_sc_hd__clkbuf_4 -pin X [all_inputs]
set_load 0.002 [all_outputs]
set_max_transition 1.5 [current_design]

# en is asynchronous to clk. Its rise releases the reset while the clock gate still holds
# gated_clk low, so only a bound is kept on it and no hold check.
set_max_delay 5 -ignore_clock_latency -from [get_ports en]
set_false_path -hold -from [get_ports en]

# data is asynchronous to clk and only sets the capture flop through its asynchronous set. The capture
# gate opens and closes on clk edges while data is low, so the path gets a bound instead of a
# recovery or setup check, and no hold check.
set_max_delay 5 -ignore_clock_latency -from [get_ports data]
set_false_path -hold -from [get_ports data]

# coding and track_en are static while en is high, and en low holds every register in reset
set_false_path -from [get_ports coding]
set_false_path -from [get_ports track_en]

# gain is static on the first two clk edges after en, where the loop loads it. It is written back while en is
# high, when only the calibrated mode passes it to the code pins, through a multiplexer and no register.
set_false_path -from [get_ports {gain[*]}]

set_output_delay -max 0 -clock clk [all_outputs]
set_output_delay -min 0 -clock clk [all_outputs]
