* rx_gm at 433 MHz: transconductance, output admittance, noise and reverse isolation
.include spice/rx_gm.spice
.include spice/tank_inductor.spice
.param vcm={vdd-0.6}

ven bias_en 0 {vdd}
venb bias_enb 0 0

* lc_p and lc_n held at the tank common mode by sources
vdda vdda 0 {vdd}
iba vdda iba 10u
vrfa rfa_source 0 dc 0 ac 1
rrfa rfa_source rfa 50
vlpa lc_pa 0 dc {vcm} ac 0
vlna lc_na 0 dc {vcm} ac 0
xa rfa lc_pa lc_na iba bias_en bias_enb vdda 0 rx_gm

* tank fixture for noise
* the fixture resistors are noiseless, so the output noise is that of the block and the tank inductor
vddb vddb 0 {vdd}
ibb vddb ibb 10u
vrfb rfb_source 0 dc 0 ac 1
rrfb rfb_source rfb 50 noisy=0
xb rfb lc_pb lc_nb ibb bias_en bias_enb vddb 0 rx_gm
xtank lc_pb lc_nb 0 tank_inductor
rtank_p lc_pb centre 900 noisy=0
rtank_n lc_nb centre 900 noisy=0
* the centre tap is a virtual ground for the differential signal, so the common-mode source ties to it directly
vcentre centre 0 {vcm}

.control
op
let supply_ma = -i(vdda) * 1e3
let imbalance_ua = i(vlpa) * 1e6
print supply_ma imbalance_ua

* forward: short-circuit current into lc_p
ac lin 1 433e6 433e6
let gm_ms = mag(i(vlpa)) / mag(v(xa.gate)) * 1e3
let gm_pin_ms = mag(i(vlpa)) / mag(v(rfa)) * 1e3
print gm_ms gm_pin_ms

* capacitance of each side
alter @vrfa[acmag] = 0
alter @vlpa[acmag] = 1
ac lin 1 433e6 433e6
let cout_p_ff = imag(-i(vlpa)) / (2 * pi * 433e6) * 1e15
print cout_p_ff
alter @vlpa[acmag] = 0
alter @vlna[acmag] = 1
ac lin 1 433e6 433e6
let cout_n_ff = imag(-i(vlna)) / (2 * pi * 433e6) * 1e15
print cout_n_ff

* 1 V differential across the tank: loading and reverse isolation
alter @vlpa[acmag] = 0.5
alter @vlna[acmag] = 0.5
alter @vlna[acphase] = 180
ac lin 1 433e6 433e6
let gout_us = real(-i(vlpa)) / 0.5 * 1e6
let gdiff_us = (0.5 * real(-i(vlpa)) - 0.5 * real(-i(vlna))) * 1e6
let tank_load_pct = gdiff_us * 1e-6 * 1800 * 100
let isolation_db = -20 * log10(mag(v(rfa)))
print gout_us gdiff_us tank_load_pct isolation_db

* noise referred to the source, tank inductor loss taken out
noise v(lc_pb, lc_nb) vrfb lin 1 433e6 433e6 1
let share = 1 - (v("onoise_r.xtank.r1") / onoise_spectrum)^2
let input_noise_nv = inoise_spectrum * sqrt(share) * 1e9
let excess_noise = (input_noise_nv * 1e-9)^2 / (4 * 1.380649e-23 * 290 * 50)
print input_noise_nv excess_noise
.endc
.end
