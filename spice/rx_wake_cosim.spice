* rx_wake sequencer, Verilator model through d_cosim
.include rx_wake_drive.spice

* written by make with the library's absolute path, so that decks can run from any folder
.include ../build/rx_wake/rx_wake_cosim.model

.subckt rx_wake clk en bias_en bias_enb quench quench_b extinct extinct_b vdd vss

* inputs
cw_clk clk vss 3f ; gate-pin load and estimated wire
cw_en en vss 3f ; gate-pin load and estimated wire
ainput [en clk] [en_digital clk_digital] rx_wake_input
.model rx_wake_input adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=100p fall_delay=100p

* sequencer
alogic [en_digital clk_digital] [bias_en_digital quench_digital extinct_digital] rx_wake_logic

* outputs
aoutput [bias_en_digital quench_digital extinct_digital] [bias_en_logic quench_logic extinct_logic] rx_wake_output
.model rx_wake_output dac_bridge out_low=0 out_high={vdd} t_rise=100p t_fall=100p
xdrive bias_en_logic quench_logic extinct_logic bias_en bias_enb quench quench_b extinct extinct_b vdd vss rx_wake_drive

.ends
