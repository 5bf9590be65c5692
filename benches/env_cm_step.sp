env_cm_step: tank common-mode and supply steps with no carrier

.param mode=1 step_at=100n back_at=400n edge=20n
.param supply_low=1.62 supply_high=1.98

.include ../spice/rx_buf.spice
.include ../spice/rx_env.spice
.include ../spice/rx_slice.spice

* mode 1: tank common mode falls 0.5 V from vdd and returns
* mode 2: supply steps from 1.62 V to 1.98 V and back, tank at vdd - 0.55 V
bsupply vdd vss V=mode == 2 ? supply_low+(supply_high-supply_low)*(min(max(time-step_at, 0), edge)-min(max(time-back_at, 0), edge))/edge : {vdd}
bcommon common vss V=mode == 2 ? v(vdd)-0.55 : v(vdd)-0.5*(min(max(time-step_at, 0), edge)-min(max(time-back_at, 0), edge))/edge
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
xslice env env_ref data ib_slice bias_en bias_enb vdd vss rx_slice
cdata data vss 20f

.control
save data vdd env env_ref xslice.out_det xslice.out_ref

* common-mode step
alterparam mode=1
reset
tran 0.1n 700n 0 0.2n
let half = v(vdd)/2
let high = v(data) gt half
let rises = (high[1,length(high)-1]-high[0,length(high)-2]) gt 0.5
let cm_pulses = mean(rises)*length(rises)
let difference = v(env)-v(env_ref)
meas tran cm_env_peak max difference from=50n to=700n
let cm_env_peak_mv = cm_env_peak*1e3
let split = v(xslice.out_det)-v(xslice.out_ref)
meas tran cm_split_rest find split at=90n
meas tran cm_split_low min split from=50n to=700n
let cm_split_low_mv = cm_split_low*1e3
let cm_split_rest_mv = cm_split_rest*1e3
meas tran cm_data_max max v(data) from=50n to=700n
print cm_pulses cm_env_peak_mv cm_data_max cm_split_rest_mv cm_split_low_mv
set count_cm = "$&cm_pulses"

* supply step
alterparam mode=2
reset
tran 0.1n 700n 0 0.2n
let half = v(vdd)/2
let high = v(data) gt half
let rises = (high[1,length(high)-1]-high[0,length(high)-2]) gt 0.5
let supply_pulses = mean(rises)*length(rises)
let difference = v(env)-v(env_ref)
meas tran supply_env_peak max difference from=50n to=700n
let supply_env_peak_mv = supply_env_peak*1e3
let split = v(xslice.out_det)-v(xslice.out_ref)
meas tran supply_split_rest find split at=90n
meas tran supply_split_low min split from=50n to=700n
let supply_split_low_mv = supply_split_low*1e3
let supply_split_rest_mv = supply_split_rest*1e3
meas tran supply_data_max max v(data) from=50n to=700n
let pulses = supply_pulses+$count_cm
print supply_pulses supply_env_peak_mv supply_data_max supply_split_rest_mv supply_split_low_mv pulses
.endc
.end
