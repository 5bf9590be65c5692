* rx: the receiver macro, and rx_analog, the same without its sequencer for small-signal benches
.subckt rx_analog rf_in lc_p lc_n ibias bias_en bias_enb quench_b extinct extinct_b tune0 tune1 tune2 tune3 fine0 fine1 gain0 gain1 gain2 gain3 gain4 gain5 data vdd vss
xbias ibias ib_gm ib_osc ib_buf ib_env ib_slice bias_en bias_enb vdd vss rx_bias
xcore rf_in lc_p lc_n ib_gm ib_osc quench_b extinct extinct_b tune0 tune1 tune2 tune3 fine0 fine1 gain0 gain1 gain2 gain3 gain4 gain5 bias_en bias_enb vdd vss rx_core
xbuf lc_p lc_n buf_p buf_n ib_buf bias_en bias_enb vdd vss rx_buf
xenv buf_p buf_n env env_ref ib_env bias_en bias_enb vdd vss rx_env
xslice env env_ref data ib_slice quench_b extinct bias_en bias_enb vdd vss rx_slice
cw_lc_p lc_p vss 20f ; estimated wire from the core to the pads
cw_lc_n lc_n vss 20f ; estimated wire from the core to the pads
.ends rx_analog

.subckt rx rf_in lc_p lc_n ibias clk en coding track_en tune0 tune1 tune2 tune3 gain0 gain1 gain2 gain3 gain4 gain5 data bit bit_valid locked
+ code0 code1 code2 code3 code4 code5 code6 code7 clip vdd vss
* rx_analog comes first: mismatch draws follow the order of instances, and the trim searches and the
* .noise run simulate rx_analog alone, so any device ahead of it would give the receiver another die
* the regeneration legs take the logic's code, gain[5:0] with the fine legs off in the calibrated mode and the
* loop's code in the tracking mode
xanalog rf_in lc_p lc_n ibias bias_en bias_enb quench_b extinct extinct_b tune0 tune1 tune2 tune3 code0 code1 code2 code3 code4 code5 code6 code7 data vdd vss rx_analog
xlogic clk en data coding track_en gain0 gain1 gain2 gain3 gain4 gain5 bias_en bias_enb quench quench_b extinct extinct_b bit bit_valid locked
+ code0 code1 code2 code3 code4 code5 code6 code7 clip vdd vss rx_logic
.ends rx
