rx_logic sequencer phases, co-simulated
.include $ROOT/spice/rx_logic_cosim.spice

.param period=250n
.param en_on=1.1u
.param en_off=30u

vdd vdd 0 {vdd}
vss vss 0 0

* clk stops low inside the window of the sixth quench period, after its 36th pulse
vclk clk_drive vss pulse(0 {vdd} 50n 0.2n 0.2n {period/2-0.2n} {period} 36)
rclk clk_drive clk 100
ven en_drive vss pwl(0 0 {en_on} 0 {en_on+0.2n} {vdd} {en_off} {vdd} {en_off+0.2n} 0)
ren en_drive en 100

* no carrier, so the slicer holds data low; Manchester
vdata data vss 0
vcoding coding vss 0

* calibrated mode, gain 101101, which code[7:2] must repeat
vtrack track_en vss 0
vgain0 gain0 vss {vdd}
vgain1 gain1 vss 0
vgain2 gain2 vss {vdd}
vgain3 gain3 vss {vdd}
vgain4 gain4 vss 0
vgain5 gain5 vss {vdd}

xlogic clk en data coding track_en gain0 gain1 gain2 gain3 gain4 gain5 bias_en bias_enb quench quench_b
+ extinct extinct_b bit bit_valid locked code0 code1 code2 code3 code4 code5 code6 code7 clip vdd vss rx_logic

* switch gates downstream
cbias_en bias_en vss 100f
cbias_enb bias_enb vss 100f
cquench quench vss 300f
cquench_b quench_b vss 300f
cextinct extinct vss 300f
cextinct_b extinct_b vss 300f

.save v(clk) v(en) v(vdd) v(bias_en) v(bias_enb) v(quench) v(quench_b) v(extinct) v(extinct_b) v(code0) v(code1) v(code2) v(code3) v(code4) v(code5) v(code6) v(code7) v(clip)
* edge figures rely on the dac bridges breaking the time step at every edge.
* on the synthesised netlist they need a 50 ps maximum step.
.tran 5n 31u

.control
run
let supply = mean(v(vdd))
let half = supply/2
let low = 0.1*supply
let high = 0.9*supply

* power-down before en
meas tran down_bias_en find v(bias_en) at=1u
meas tran down_quench find v(quench) at=1u
meas tran down_extinct find v(extinct) at=1u

* phases of the first quench period
meas tran t_en when v(en)=half rise=1
meas tran t_bias when v(bias_en)=half rise=1
meas tran t_settle when v(quench)=half fall=1
meas tran t_window when v(extinct)=half fall=1
meas tran t_extinction when v(extinct)=half rise=1 td=t_window
meas tran t_quench when v(quench)=half rise=1 td=t_settle
meas tran t_next when v(quench)=half fall=2
let phase_wake_ns = (t_settle - t_bias)*1e9
let phase_settle_ns = (t_window - t_settle)*1e9
let phase_window_ns = (t_extinction - t_window)*1e9
let phase_extinction_ns = (t_next - t_extinction)*1e9
let quench_to_extinct_ps = abs(t_quench - t_extinction)*1e12

* the fifth period, to show that the sequence repeats
meas tran t_settle5 when v(quench)=half fall=5
meas tran t_window5 when v(extinct)=half fall=5
meas tran t_extinction5 when v(extinct)=half rise=1 td=t_window5
meas tran t_next5 when v(quench)=half fall=6
let phase_period_ns = (t_settle5 - t_settle)*1e9/4
let phase_settle5_ns = (t_window5 - t_settle5)*1e9
let phase_window5_ns = (t_extinction5 - t_window5)*1e9
let phase_extinction5_ns = (t_next5 - t_extinction5)*1e9

* clk rising edges after en, up to bias_en and up to the first settle phase
let points = length(time)
let above = v(clk) gt half
let rising = (above[1,points-1] - above[0,points-2]) gt 0.5
let later = time[1,points-1] gt t_en
let edges_en_to_bias = mean(rising*later*(time[1,points-1] le t_bias))*(points-1)
let edges_en_to_settle = mean(rising*later*(time[1,points-1] le t_settle))*(points-1)

* clk stopped low in the window
meas tran t_stop when v(clk)=half fall=36
meas tran t_window6 when v(extinct)=half fall=6
meas tran t_off when v(en)=half fall=1
meas tran stopped_quench_max max v(quench) from=t_stop to=t_off
meas tran stopped_extinct_max max v(extinct) from=t_stop to=t_off
meas tran stopped_quench_b_min min v(quench_b) from=t_stop to=t_off
meas tran stopped_extinct_b_min min v(extinct_b) from=t_stop to=t_off
let stopped_us = (t_off - t_stop)*1e6
let check_clock_stop = (t_stop gt t_window6) and (stopped_quench_max lt low) and (stopped_extinct_max lt low) and (stopped_quench_b_min gt high) and (stopped_extinct_b_min gt high)

* power-down after en falls
meas tran off_bias_en find v(bias_en) at=30.5u
meas tran off_bias_enb find v(bias_enb) at=30.5u
meas tran off_quench find v(quench) at=30.5u
meas tran off_extinct find v(extinct) at=30.5u
let check_power_down = (down_bias_en lt low) and (down_quench gt high) and (down_extinct gt high) and (off_bias_en lt low) and (off_bias_enb gt high) and (off_quench gt high) and (off_extinct gt high)

* code pins in the calibrated mode
meas tran code0_level find v(code0) at=20u
meas tran code1_level find v(code1) at=20u
meas tran code2_level find v(code2) at=20u
meas tran code3_level find v(code3) at=20u
meas tran code4_level find v(code4) at=20u
meas tran code5_level find v(code5) at=20u
meas tran code6_level find v(code6) at=20u
meas tran code7_level find v(code7) at=20u
meas tran clip_level find v(clip) at=20u
let check_code = (code0_level lt low) and (code1_level lt low) and (code2_level gt high) and (code3_level lt low) and (code4_level gt high) and (code5_level gt high) and (code6_level lt low) and (code7_level gt high) and (clip_level lt low)

* output edges into their loads, 10 to 90 %
meas tran edge_bias_en trig v(bias_en) val=low rise=1 targ v(bias_en) val=high rise=1
meas tran edge_bias_enb trig v(bias_enb) val=high fall=1 targ v(bias_enb) val=low fall=1
meas tran edge_quench_fall trig v(quench) val=high fall=1 targ v(quench) val=low fall=1
meas tran edge_quench_rise trig v(quench) val=low rise=1 td=t_settle targ v(quench) val=high rise=1 td=t_settle
meas tran edge_quench_b_rise trig v(quench_b) val=low rise=1 targ v(quench_b) val=high rise=1
meas tran edge_quench_b_fall trig v(quench_b) val=high fall=1 td=t_settle targ v(quench_b) val=low fall=1 td=t_settle
meas tran edge_extinct_fall trig v(extinct) val=high fall=1 targ v(extinct) val=low fall=1
meas tran edge_extinct_rise trig v(extinct) val=low rise=1 td=t_window targ v(extinct) val=high rise=1 td=t_window
meas tran edge_extinct_b_rise trig v(extinct_b) val=low rise=1 targ v(extinct_b) val=high rise=1
meas tran edge_extinct_b_fall trig v(extinct_b) val=high fall=1 td=t_window targ v(extinct_b) val=low fall=1 td=t_window
let edges = vector(10)
let edges[0] = edge_bias_en
let edges[1] = edge_bias_enb
let edges[2] = edge_quench_fall
let edges[3] = edge_quench_rise
let edges[4] = edge_quench_b_rise
let edges[5] = edge_quench_b_fall
let edges[6] = edge_extinct_fall
let edges[7] = edge_extinct_rise
let edges[8] = edge_extinct_b_rise
let edges[9] = edge_extinct_b_fall
let edge_max_ns = vecmax(edges)*1e9

* true against complement at the 50 % points
meas tran t_quench_b when v(quench_b)=half rise=1
meas tran t_extinct_b when v(extinct_b)=half rise=1
let skew_quench_ps = abs(t_quench_b - t_settle)*1e12
let skew_extinct_ps = abs(t_extinct_b - t_window)*1e12

print phase_wake_ns phase_settle_ns phase_window_ns phase_extinction_ns
print phase_period_ns phase_settle5_ns phase_window5_ns phase_extinction5_ns quench_to_extinct_ps
print edges_en_to_bias edges_en_to_settle
print stopped_us stopped_quench_max stopped_extinct_max stopped_quench_b_min stopped_extinct_b_min check_clock_stop
print check_power_down check_code edge_max_ns skew_quench_ps skew_extinct_ps
.endc

.end
