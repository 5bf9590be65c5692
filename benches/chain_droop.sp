chain_droop: slicing level of rx_buf, rx_env and rx_slice after the window is held open 20 us, as in calibration

.param shape=1 enable=1 level=0 held=0 edge=0.2n hold=0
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
vquench_b quench_src vss pulse({enable*vdd} 0 {extinct_at+held*30} {edge} {edge} {period-extinct_at} {period+held*40})
vextinct extinct_src vss pulse({vdd} {(1-enable)*vdd} {window_at} {edge} {edge} {window+held*30} {period+held*40})
rquench_b quench_src quench_b 100
rextinct extinct_src extinct 100

* tank drive, 1.8 kohm differential, quiet outside the window
bamplitude amplitude vss V=(shape == 1 && time >= window_at && time < extinct_at ? amp_start*exp(rate*min(time-window_at, window)) : 0)
+ + (shape == 2 && time >= window_at+hold ? ramp_from+(ramp_to-ramp_from)*min((time-window_at-hold)/ramp_time, 1) : 0)
bdrive_p drive_p vss V=enable > 0 ? cm+0.5*v(amplitude)*sin(2*pi*433e6*time) : level*vdd
bdrive_n drive_n vss V=enable > 0 ? cm-0.5*v(amplitude)*sin(2*pi*433e6*time) : level*vdd
rdrive_p drive_p lc_p 900
rdrive_n drive_n lc_n 900

xbuf lc_p lc_n buf_p buf_n ib_buf bias_en bias_enb vdd_buf vss rx_buf
xenv buf_p buf_n env env_ref ib_env bias_en bias_enb vdd_env vss rx_env
xslice env env_ref data ib_slice quench_b extinct bias_en bias_enb vdd_slice vss rx_slice
cdata data vss 20f

.control
save data half
alterparam shape=2
alterparam held=1
alterparam hold=20u
reset
tran 0.2n 24.4u 0 50p
meas tran t_ramp when v(data)=v(half) rise=1
meas tran early_max max v(data) from=300n to=20.2u
let held_level_v = 0.04+0.16*(t_ramp-250e-9-20e-6)/4e-6
print held_level_v early_max
.endc
.end
