chain_wake: rx_bias, rx_buf, rx_env and rx_slice from enable to the first window, no carrier

.param edge=0.2n sink_at=50n enable_at=100n wake=2u window_at={enable_at+wake+250n}
.param cm_edge=20n cm_step=0.5

.include ../spice/rx_bias.spice
.include ../spice/rx_buf.spice
.include ../spice/rx_env.spice
.include ../spice/rx_slice.spice

vsupply vdd vss {vdd}
vss vss 0 0
vhalf half vss {vdd/2}

* sequencer outputs through 100 ohm: bias_en with en, 2 us of wake-up, then settle and window
vbias_en bias_en_src vss pwl(0 0 {enable_at} 0 {enable_at+edge} {vdd})
vbias_enb bias_enb_src vss pwl(0 {vdd} {enable_at} {vdd} {enable_at+edge} 0)
vquench_b quench_src vss pwl(0 0 {enable_at+wake} 0 {enable_at+wake+edge} {vdd})
vextinct extinct_src vss pwl(0 {vdd} {window_at} {vdd} {window_at+edge} 0)
rbias_en bias_en_src bias_en 100
rbias_enb bias_enb_src bias_enb 100
rquench_b quench_src quench_b 100
rextinct extinct_src extinct 100

* the system's 10 uA sink comes on with en, ahead of bias_en
iibias ibias vss pwl(0 0 {sink_at} 0 {sink_at+10n} 10u)

* tank common mode: near vdd with the tail off, 0.5 V lower from the start of settle
bcommon common vss V=vdd-0.05-cm_step*min(max(time-enable_at-wake, 0)/cm_edge, 1)
rdrive_p common lc_p 900
rdrive_n common lc_n 900

xbias ibias ib_gm ib_osc ib_buf ib_env ib_slice bias_en bias_enb vdd vss rx_bias
xbuf lc_p lc_n buf_p buf_n ib_buf bias_en bias_enb vdd vss rx_buf
xenv buf_p buf_n env env_ref ib_env bias_en bias_enb vdd vss rx_env
xslice env env_ref data ib_slice quench_b extinct bias_en bias_enb vdd vss rx_slice
cdata data vss 20f
vgm ib_gm vss 0
vosc ib_osc vss 0

.control
save data half env env_ref xslice.in2_det xslice.in2_ref
tran 0.1n 2.6u 0 0.2n
let high = v(data) gt v(half)
let rises = (high[1,length(high)-1]-high[0,length(high)-2]) gt 0.5
let falls = (high[0,length(high)-2]-high[1,length(high)-1]) gt 0.5
let wake_edges = (mean(rises)+mean(falls))*length(rises)+high[0]
let difference = v(env)-v(env_ref)
meas tran wake_env_peak max difference from=100n to=2.35u
meas tran wake_env_low min difference from=100n to=2.35u
let wake_env_peak_mv = wake_env_peak*1e3
let wake_env_low_mv = wake_env_low*1e3
let split = v(xslice.in2_det)-v(xslice.in2_ref)
meas tran wake_split_low min split from=100n to=2.35u
meas tran window_split find split at=2.45u
let wake_split_low_mv = wake_split_low*1e3
let window_split_mv = window_split*1e3
meas tran wake_data_max max v(data) from=0 to=2.35u
print wake_edges wake_env_peak_mv wake_env_low_mv wake_split_low_mv window_split_mv wake_data_max
.endc
.end
