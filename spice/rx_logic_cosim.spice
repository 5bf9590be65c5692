* rx_logic, sequencer and decoder, Verilator model through d_cosim
.include rx_logic_drive.spice

* written by make with the library's absolute path, so that decks can run from any folder
.include ../build/rx_logic/rx_logic_cosim.model

.subckt rx_logic clk en data coding track_en gain0 gain1 gain2 gain3 gain4 gain5 bias_en bias_enb quench quench_b
+ extinct extinct_b bit bit_valid locked code0 code1 code2 code3 code4 code5 code6 code7 clip vdd vss

* inputs
cw_clk clk vss 3f ; gate-pin load and estimated wire
cw_en en vss 3f ; gate-pin load and estimated wire
cw_data data vss 4f ; the capture gate's nand2 pin and about 20 um of wire from rx_slice
cw_coding coding vss 3f ; gate-pin load and estimated wire
cw_track_en track_en vss 3f ; gate-pin load and estimated wire
cw_gain0 gain0 vss 3f ; gate-pin load and estimated wire
cw_gain1 gain1 vss 3f ; gate-pin load and estimated wire
cw_gain2 gain2 vss 3f ; gate-pin load and estimated wire
cw_gain3 gain3 vss 3f ; gate-pin load and estimated wire
cw_gain4 gain4 vss 3f ; gate-pin load and estimated wire
cw_gain5 gain5 vss 3f ; gate-pin load and estimated wire
ainput [gain5 gain4 gain3 gain2 gain1 gain0 track_en coding data en clk]
+ [gain5_digital gain4_digital gain3_digital gain2_digital gain1_digital gain0_digital track_en_digital
+ coding_digital data_digital en_digital clk_digital] rx_logic_input
.model rx_logic_input adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=100p fall_delay=100p

* sequencer and decoder, vectors as in rtl/rx_logic_cosim.sv
alogic [gain5_digital gain4_digital gain3_digital gain2_digital gain1_digital gain0_digital track_en_digital
+ coding_digital data_digital en_digital clk_digital]
+ [clip_digital code7_digital code6_digital code5_digital code4_digital code3_digital code2_digital code1_digital code0_digital
+ locked_digital bit_valid_digital bit_digital bias_en_digital quench_digital extinct_digital] rx_logic_logic

* outputs; the drive takes the complement of the decoder's and the code's outputs
ainvert_bit bit_digital bit_b_digital rx_logic_invert
ainvert_bit_valid bit_valid_digital bit_valid_b_digital rx_logic_invert
ainvert_locked locked_digital locked_b_digital rx_logic_invert
ainvert_code0 code0_digital code0_b_digital rx_logic_invert
ainvert_code1 code1_digital code1_b_digital rx_logic_invert
ainvert_code2 code2_digital code2_b_digital rx_logic_invert
ainvert_code3 code3_digital code3_b_digital rx_logic_invert
ainvert_code4 code4_digital code4_b_digital rx_logic_invert
ainvert_code5 code5_digital code5_b_digital rx_logic_invert
ainvert_code6 code6_digital code6_b_digital rx_logic_invert
ainvert_code7 code7_digital code7_b_digital rx_logic_invert
ainvert_clip clip_digital clip_b_digital rx_logic_invert
.model rx_logic_invert d_inverter rise_delay=1e-12 fall_delay=1e-12
aoutput [bias_en_digital quench_digital extinct_digital bit_b_digital bit_valid_b_digital locked_b_digital
+ code0_b_digital code1_b_digital code2_b_digital code3_b_digital code4_b_digital code5_b_digital code6_b_digital
+ code7_b_digital clip_b_digital]
+ [bias_en_logic quench_logic extinct_logic bit_logic_b bit_valid_logic_b locked_logic_b
+ code0_logic_b code1_logic_b code2_logic_b code3_logic_b code4_logic_b code5_logic_b code6_logic_b code7_logic_b clip_logic_b]
+ rx_logic_output
.model rx_logic_output dac_bridge out_low=0 out_high={vdd} t_rise=100p t_fall=100p
xdrive bias_en_logic quench_logic extinct_logic bit_logic_b bit_valid_logic_b locked_logic_b
+ code0_logic_b code1_logic_b code2_logic_b code3_logic_b code4_logic_b code5_logic_b code6_logic_b code7_logic_b clip_logic_b
+ bias_en bias_enb quench quench_b extinct extinct_b bit bit_valid locked
+ code0 code1 code2 code3 code4 code5 code6 code7 clip vdd vss rx_logic_drive

.ends
