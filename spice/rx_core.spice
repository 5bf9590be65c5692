* rx_core: transconductor and quenched oscillator, the drawn core
.subckt rx_core rf_in lc_p lc_n ib_gm ib_osc quench_b extinct extinct_b tune0 tune1 tune2 tune3 fine0 fine1 gain0 gain1 gain2 gain3 gain4 gain5 bias_en bias_enb vdd vss
xgm rf_in lc_p lc_n ib_gm bias_en bias_enb vdd vss rx_gm
xosc lc_p lc_n ib_osc quench_b extinct extinct_b tune0 tune1 tune2 tune3 fine0 fine1 gain0 gain1 gain2 gain3 gain4 gain5 bias_en bias_enb vdd vss rx_osc
.ends rx_core
