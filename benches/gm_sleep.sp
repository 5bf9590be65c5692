* rx_gm power-down leakage and wake-up
.include spice/rx_gm.spice
.param vcm={vdd-0.6}

* enabled, off from 3 us to 23 us, on again
ven bias_en 0 pwl(0 {vdd} 3u {vdd} 3.01u 0 23u 0 23.01u {vdd})
venb bias_enb 0 pwl(0 0 3u 0 3.01u {vdd} 23u {vdd} 23.01u 0)

* the bias current stops with bias_en
* three copies hold the inputs at vss, mid-supply and vdd
vdd1 vdd1 0 {vdd}
ib1 vdd1 ib1 pwl(0 10u 3u 10u 3.01u 0 23u 0 23.01u 10u)
vrf1 rf1 0 0
vlp1 lc_p1 0 0
vln1 lc_n1 0 0
x1 rf1 lc_p1 lc_n1 ib1 bias_en bias_enb vdd1 0 rx_gm

vdd2 vdd2 0 {vdd}
ib2 vdd2 ib2 pwl(0 10u 3u 10u 3.01u 0 23u 0 23.01u 10u)
vrf2 rf2 0 {vdd/2}
vlp2 lc_p2 0 {vdd/2}
vln2 lc_n2 0 {vdd/2}
x2 rf2 lc_p2 lc_n2 ib2 bias_en bias_enb vdd2 0 rx_gm

vdd3 vdd3 0 {vdd}
ib3 vdd3 ib3 pwl(0 10u 3u 10u 3.01u 0 23u 0 23.01u 10u)
vrf3 rf3 0 {vdd}
vlp3 lc_p3 0 {vdd}
vln3 lc_n3 0 {vdd}
x3 rf3 lc_p3 lc_n3 ib3 bias_en bias_enb vdd3 0 rx_gm

* receive-window copy for the wake-up time
vdd4 vdd4 0 {vdd}
ib4 vdd4 ib4 pwl(0 10u 3u 10u 3.01u 0 23u 0 23.01u 10u)
vrf4 rf4 0 0
vlp4 lc_p4 0 {vcm}
vln4 lc_n4 0 {vcm}
x4 rf4 lc_p4 lc_n4 ib4 bias_en bias_enb vdd4 0 rx_gm

.control
tran 5n 30u
meas tran raw_sleep_vss avg i(vdd1) from=20u to=23u
meas tran raw_sleep_mid avg i(vdd2) from=20u to=23u
meas tran raw_sleep_vdd avg i(vdd3) from=20u to=23u
meas tran raw_inject_vss avg i(vlp1) from=20u to=23u
meas tran raw_inject_mid avg i(vlp2) from=20u to=23u
meas tran raw_inject_vdd avg i(vlp3) from=20u to=23u
meas tran raw_active avg i(vdd4) from=29u to=30u
meas tran raw_lc_p_active avg i(vlp4) from=29u to=30u
let sleep_vss_na = -raw_sleep_vss * 1e9
let sleep_mid_na = -raw_sleep_mid * 1e9
let sleep_vdd_na = -raw_sleep_vdd * 1e9
let inject_vss_na = raw_inject_vss * 1e9
let inject_mid_na = raw_inject_mid * 1e9
let inject_vdd_na = raw_inject_vdd * 1e9
let active_ua = -raw_active * 1e6
let lc_p_active_ua = raw_lc_p_active * 1e6

* settled when the supply current is within 2% of its final value
let level = 0.98 * raw_active
meas tran settled when i(vdd4)=level fall=last
let wake_us = (settled - 23.01e-6) * 1e6
print sleep_vss_na sleep_mid_na sleep_vdd_na inject_vss_na inject_mid_na inject_vdd_na active_ua lc_p_active_ua wake_us
.endc
.end
