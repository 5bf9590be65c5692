chain_level: slicing level and delay of rx_buf, rx_env and rx_slice

.param shape=1 enable=1 level=0 held=0 edge=0.2n
.param settle_at=0 window_at=250n window=250n extinct_at=500n period=1u ramp_time=4u
.param amp_start=1m amp_stop=0.4 ramp_from=0.04 ramp_to=0.2
.param cm={vdd-0.55} rate={ln(amp_stop/amp_start)/window}

.include ../spice/rx_buf.spice
.include ../spice/rx_env.spice
.include ../spice/rx_slice.spice

vbuf vdd_buf vss {vdd}
venv vdd_env vss {vdd}
vslice vdd_slice vss {vdd}
vss vss 0 0
vhalf half vss {vdd/2}
ven bias_en vss {enable*vdd}
venb bias_enb vss {(1-enable)*vdd}
ibuf vdd_buf ib_buf {enable*10u}
ienv vdd_env ib_env {enable*10u}
islice vdd_slice ib_slice {enable*10u}

* sequencer phases from t = 0: settle, window, extinction, repeating every microsecond
* held = 1 keeps the window open after the first settle, as in calibration
vquench_b quench_src vss pulse({enable*vdd} 0 {extinct_at+held*10} {edge} {edge} {period-extinct_at} {period+held*20})
vextinct extinct_src vss pulse({vdd} {(1-enable)*vdd} {window_at} {edge} {edge} {window+held*10} {period+held*20})
rquench_b quench_src quench_b 100
rextinct extinct_src extinct 100

* tank drive, 1.8 kohm differential, quiet outside the window
bamplitude amplitude vss V=(shape == 1 && time >= window_at && time < extinct_at ? amp_start*exp(rate*min(time-window_at, window)) : 0)
+ + (shape == 2 && time >= window_at ? ramp_from+(ramp_to-ramp_from)*min((time-window_at)/ramp_time, 1) : 0)
bdrive_p drive_p vss V=enable > 0 ? cm+0.5*v(amplitude)*sin(2*pi*433e6*time) : level*vdd
bdrive_n drive_n vss V=enable > 0 ? cm-0.5*v(amplitude)*sin(2*pi*433e6*time) : level*vdd
rdrive_p drive_p lc_p 900
rdrive_n drive_n lc_n 900

xbuf lc_p lc_n buf_p buf_n ib_buf bias_en bias_enb vdd_buf vss rx_buf
xenv buf_p buf_n env env_ref ib_env bias_en bias_enb vdd_env vss rx_env
xslice env env_ref data ib_slice quench_b extinct bias_en bias_enb vdd_slice vss rx_slice
cdata data vss 20f

.control
save data half vbuf#branch venv#branch vslice#branch

* slow ramp in a held window for the static slicing level, at the receiver's largest step: at tt the level
* and over 10 mismatch samples came within 0.23 mV of that at 40 ps, the deck in 39 CPU s against 76
alterparam shape=2
alterparam held=1
reset
tran 0.1n 4.4u 0 0.1n
meas tran t_ramp when v(data)=v(half) rise=1
let slicing_level_v = 0.04+0.16*(t_ramp-250e-9)/4e-6
print slicing_level_v
set level_found = "$&slicing_level_v"

* growth of the oscillation in the first window, none in the second
alterparam shape=1
alterparam held=0
reset
tran 0.1n 1.6u 0 0.1n
meas tran t_growth when v(data)=v(half) rise=1
meas tran t_release when v(data)=v(half) fall=1
let release_ns = (t_release-500e-9)*1e9
let amp_at_edge_v = 1e-3*exp(ln(400)*(t_growth-250e-9)/250e-9)
let t_cross = 250e-9+250e-9*ln($level_found/1e-3)/ln(400)
let delay_ns = (t_growth-t_cross)*1e9
let high = v(data) gt v(half)
let rises = (high[1,length(high)-1]-high[0,length(high)-2]) gt 0.5
let growth_pulses = mean(rises)*length(rises)
print amp_at_edge_v delay_ns growth_pulses release_ns

* three periods with no carrier, at the receiver's largest step: with no carrier the step only resolves the
* 0.2 ns window edges (at tt quiet_pulses 0 and the currents within 0.2 nA of those at 40 ps, the deck in 78 CPU s against 92)
alterparam shape=0
reset
tran 0.1n 3u 0 0.1n
meas tran quiet_data_max max v(data)
meas tran i_buf avg vbuf#branch from=1u to=3u
meas tran i_env avg venv#branch from=1u to=3u
meas tran i_slice avg vslice#branch from=1u to=3u
let buf_current_ua = -i_buf*1e6
let env_current_ua = -i_env*1e6
let slice_current_ua = -i_slice*1e6
let chain_current_ua = buf_current_ua+env_current_ua+slice_current_ua
let high = v(data) gt v(half)
let rises = (high[1,length(high)-1]-high[0,length(high)-2]) gt 0.5
let quiet_pulses = mean(rises)*length(rises)
print quiet_pulses quiet_data_max buf_current_ua env_current_ua slice_current_ua chain_current_ua

* power-down with the tank nodes at vdd, then at vss
alterparam enable=0
alterparam level=1
reset
tran 1n 300n 0 1n
meas tran pd_high_data max v(data) from=100n to=300n
meas tran pd_high avg vbuf#branch from=100n to=300n
meas tran pd_high_env avg venv#branch from=100n to=300n
meas tran pd_high_slice avg vslice#branch from=100n to=300n
let pd_high_na = -(pd_high+pd_high_env+pd_high_slice)*1e9
print pd_high_data pd_high_na
alterparam level=0
reset
tran 1n 300n 0 1n
meas tran pd_low avg vbuf#branch from=100n to=300n
meas tran pd_low_env avg venv#branch from=100n to=300n
meas tran pd_low_slice avg vslice#branch from=100n to=300n
let pd_low_na = -(pd_low+pd_low_env+pd_low_slice)*1e9
print pd_low_na
.endc
.end
