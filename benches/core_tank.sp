* rx_core alone: tank resonance at tune code 7 and regeneration code 32, with the tank inductor model
vdd vdd 0 {vdd}
iib_gm vdd ib_gm 10u
iib_osc vdd ib_osc 10u
vbias_en bias_en 0 {vdd}
vbias_enb bias_enb 0 0
vquench_b quench_b 0 {vdd}
vextinct extinct 0 0
vextinct_b extinct_b 0 {vdd}
vtune0 tune0 0 {vdd}
vtune1 tune1 0 {vdd}
vtune2 tune2 0 {vdd}
vtune3 tune3 0 0
vfine0 fine0 0 0
vfine1 fine1 0 0
vgain0 gain0 0 0
vgain1 gain1 0 0
vgain2 gain2 0 0
vgain3 gain3 0 0
vgain4 gain4 0 0
vgain5 gain5 0 {vdd}
vrf rf_src 0 dc 0
rrf rf_src rf_in 50

xcore rf_in lc_p lc_n ib_gm ib_osc quench_b extinct extinct_b tune0 tune1 tune2 tune3 fine0 fine1 gain0 gain1 gain2 gain3 gain4 gain5 bias_en bias_enb vdd 0 rx_core
xtank lc_p lc_n 0 tank_inductor
iac lc_n lc_p dc 0 ac 1

.control
ac lin 681 350e6 520e6
let y = 1/(v(lc_p)-v(lc_n))
let susceptance = imag(y)
meas ac resonance when susceptance=0 cross=1
let resonance_mhz = resonance/1e6
print resonance_mhz
.endc
.end
