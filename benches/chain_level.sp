chain_level: slicing level and delay of rx_buf, rx_env and rx_slice

.param shape=1 enable=1 level=0 start=50n window=250n extinct=330n ramp_time=4u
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

* tank drive, 1.8 kohm differential
bamplitude amplitude vss V=(shape == 1 && time < extinct ? amp_start*exp(rate*min(max(time-start, 0), window)) : 0)
+ + (shape == 2 ? ramp_from+(ramp_to-ramp_from)*min(max(time-start, 0)/ramp_time, 1) : 0)
bdrive_p drive_p vss V=enable > 0 ? cm+0.5*v(amplitude)*sin(2*pi*433e6*time) : level*vdd
bdrive_n drive_n vss V=enable > 0 ? cm-0.5*v(amplitude)*sin(2*pi*433e6*time) : level*vdd
rdrive_p drive_p lc_p 900
rdrive_n drive_n lc_n 900

xbuf lc_p lc_n buf_p buf_n ib_buf bias_en bias_enb vdd_buf vss rx_buf
xenv buf_p buf_n env env_ref ib_env bias_en bias_enb vdd_env vss rx_env
xslice env env_ref data ib_slice bias_en bias_enb vdd_slice vss rx_slice
cdata data vss 20f

.control
save data half vbuf#branch venv#branch vslice#branch

* slow ramp for the static slicing level
alterparam shape=2
reset
tran 0.1n 4.15u 0 40p
meas tran t_ramp when v(data)=v(half) rise=1
let slicing_level_v = 0.04+0.16*(t_ramp-50e-9)/4e-6
print slicing_level_v
set level_found = "$&slicing_level_v"

* growth of the oscillation in the window
alterparam shape=1
reset
tran 0.1n 450n 0 40p
meas tran t_growth when v(data)=v(half) rise=1
meas tran t_release when v(data)=v(half) fall=1
let release_ns = (t_release-330e-9)*1e9
let amp_at_edge_v = 1e-3*exp(ln(400)*(t_growth-50e-9)/250e-9)
let t_cross = 50e-9+250e-9*ln($level_found/1e-3)/ln(400)
let delay_ns = (t_growth-t_cross)*1e9
let high = v(data) gt v(half)
let rises = (high[1,length(high)-1]-high[0,length(high)-2]) gt 0.5
let growth_pulses = mean(rises)*length(rises)
print amp_at_edge_v delay_ns growth_pulses release_ns

* no carrier
alterparam shape=0
reset
tran 0.1n 400n 0 40p
meas tran quiet_data_max max v(data)
meas tran i_buf avg vbuf#branch from=100n to=400n
meas tran i_env avg venv#branch from=100n to=400n
meas tran i_slice avg vslice#branch from=100n to=400n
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
