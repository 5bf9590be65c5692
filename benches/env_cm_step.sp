env_cm_step: tank common-mode and supply steps with no carrier

.param mode=1 edge=20n phase_edge=0.2n
.param supply_low=1.62 supply_high=1.98 supply_up=300n supply_down=1300n

.include ../spice/rx_buf.spice
.include ../spice/rx_env.spice
.include ../spice/rx_slice.spice

* sequencer phases from t = 0, one quench period a microsecond: settle to 250 ns, window to 500 ns, extinction to 1 us
bphase phase vss V=time-1u*floor(time/1u)
bquench_b quench_src vss V=v(vdd)*(min(v(phase)/phase_edge, 1)-min(max(v(phase)-500n, 0)/phase_edge, 1))
bextinct extinct_src vss V=v(vdd)*(1-min(max(v(phase)-250n, 0)/phase_edge, 1)+min(max(v(phase)-500n, 0)/phase_edge, 1))
rquench_b quench_src quench_b 100
rextinct extinct_src extinct 100

* mode 1: the tail pulls the tank common mode 0.5 V down from vdd in settle and window, as in the receiver
* mode 2: supply steps from 1.62 V to 1.98 V in the first window and back in the second, tank at vdd - 0.55 V
* mode 3: the common-mode step falls on the window edge, where the storage is released
bsettle_low settle_low vss V=v(phase) < 500n ? (time < edge ? 1 : min(v(phase)/edge, 1)) : 1-min((v(phase)-500n)/edge, 1)
bwindow_low window_low vss V=v(phase) < 250n ? 0 : (v(phase) < 500n ? min((v(phase)-250n)/edge, 1) : 1-min((v(phase)-500n)/edge, 1))
bsupply vdd vss V=mode == 2 ? supply_low+(supply_high-supply_low)*(min(max(time-supply_up, 0), edge)-min(max(time-supply_down, 0), edge))/edge : {vdd}
bcommon common vss V=mode == 2 ? v(vdd)-0.55 : v(vdd)-0.5*(mode == 1 ? v(settle_low) : v(window_low))
vss vss 0 0
ben bias_en vss V=v(vdd)
venb bias_enb vss 0
ibuf vdd ib_buf 10u
ienv vdd ib_env 10u
islice vdd ib_slice 10u
rdrive_p common lc_p 900
rdrive_n common lc_n 900

xbuf lc_p lc_n buf_p buf_n ib_buf bias_en bias_enb vdd vss rx_buf
xenv buf_p buf_n env env_ref ib_env bias_en bias_enb vdd vss rx_env
xslice env env_ref data ib_slice quench_b extinct bias_en bias_enb vdd vss rx_slice
cdata data vss 20f

.control
save data vdd env env_ref xslice.in2_det xslice.in2_ref

* common-mode step at the start of settle
alterparam mode=1
reset
tran 0.1n 2u 0 0.2n
let half = v(vdd)/2
let high = v(data) gt half
let rises = (high[1,length(high)-1]-high[0,length(high)-2]) gt 0.5
let cm_pulses = mean(rises)*length(rises)
let difference = v(env)-v(env_ref)
meas tran cm_env_peak max difference from=50n to=2u
let cm_env_peak_mv = cm_env_peak*1e3
let split = v(xslice.in2_det)-v(xslice.in2_ref)
meas tran cm_split_rest find split at=1.2u
meas tran cm_split_low min split from=50n to=2u
let cm_split_low_mv = cm_split_low*1e3
let cm_split_rest_mv = cm_split_rest*1e3
meas tran cm_data_max max v(data) from=50n to=2u
print cm_pulses cm_env_peak_mv cm_data_max cm_split_rest_mv cm_split_low_mv
set count_cm = "$&cm_pulses"

* supply step
alterparam mode=2
reset
tran 0.1n 2u 0 0.2n
let half = v(vdd)/2
let high = v(data) gt half
let rises = (high[1,length(high)-1]-high[0,length(high)-2]) gt 0.5
let supply_pulses = mean(rises)*length(rises)
let difference = v(env)-v(env_ref)
meas tran supply_env_peak max difference from=50n to=2u
let supply_env_peak_mv = supply_env_peak*1e3
let split = v(xslice.in2_det)-v(xslice.in2_ref)
meas tran supply_split_rest find split at=290n
meas tran supply_split_low min split from=50n to=2u
let supply_split_low_mv = supply_split_low*1e3
let supply_split_rest_mv = supply_split_rest*1e3
meas tran supply_data_max max v(data) from=50n to=2u
print supply_pulses supply_env_peak_mv supply_data_max supply_split_rest_mv supply_split_low_mv
set count_supply = "$&supply_pulses"

* common-mode step on the window edge
alterparam mode=3
reset
tran 0.1n 2u 0 0.2n
let half = v(vdd)/2
let high = v(data) gt half
let rises = (high[1,length(high)-1]-high[0,length(high)-2]) gt 0.5
let release_pulses = mean(rises)*length(rises)
let difference = v(env)-v(env_ref)
meas tran release_env_peak max difference from=50n to=2u
let release_env_peak_mv = release_env_peak*1e3
let split = v(xslice.in2_det)-v(xslice.in2_ref)
meas tran release_split_rest find split at=240n
meas tran release_split_low min split from=50n to=2u
let release_split_low_mv = release_split_low*1e3
let release_split_rest_mv = release_split_rest*1e3
meas tran release_data_max max v(data) from=50n to=2u
let pulses = release_pulses+$count_cm+$count_supply
print release_pulses release_env_peak_mv release_data_max release_split_rest_mv release_split_low_mv pulses
.endc
.end
