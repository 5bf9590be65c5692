* rx_logic, sequencer and decoder, Verilator model through d_cosim
.include rx_logic_drive.spice

* written by make with the library's absolute path, so that decks can run from any folder
.include ../build/rx_logic/rx_logic_cosim.model

.subckt rx_logic clk en data coding bias_en bias_enb quench quench_b extinct extinct_b bit bit_valid locked vdd vss

* inputs
cw_clk clk vss 3f ; gate-pin load and estimated wire
cw_en en vss 3f ; gate-pin load and estimated wire
cw_data data vss 4f ; the capture gate's nand2 pin and about 20 um of wire from rx_slice
cw_coding coding vss 3f ; gate-pin load and estimated wire
ainput [coding data en clk] [coding_digital data_digital en_digital clk_digital] rx_logic_input
.model rx_logic_input adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=100p fall_delay=100p

* sequencer and decoder, vectors as in rtl/rx_logic_cosim.sv
alogic [coding_digital data_digital en_digital clk_digital]
+ [locked_digital bit_valid_digital bit_digital bias_en_digital quench_digital extinct_digital] rx_logic_logic

* outputs
aoutput [bias_en_digital quench_digital extinct_digital bit_digital bit_valid_digital locked_digital]
+ [bias_en_logic quench_logic extinct_logic bit_logic bit_valid_logic locked_logic] rx_logic_output
.model rx_logic_output dac_bridge out_low=0 out_high={vdd} t_rise=100p t_fall=100p
xdrive bias_en_logic quench_logic extinct_logic bit_logic bit_valid_logic locked_logic
+ bias_en bias_enb quench quench_b extinct extinct_b bit bit_valid locked vdd vss rx_logic_drive

.ends
