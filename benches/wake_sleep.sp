rx_logic power-down current, synthesised netlist on kit transistors
.include $ROOT/build/rx_logic/rx_logic_gates.spice

.param period=250n

vdd vdd 0 {vdd}
vss vss 0 0

vclk clk_drive vss pulse(0 {vdd} 50n 0.2n 0.2n {period/2-0.2n} {period})
rclk clk_drive clk 100
ven en vss 0

* the slicer holds data low while bias_en is low; coding is static
vdata data vss 0
vcoding coding vss 0

vtrack track_en vss 0
vgain0 gain0 vss 0
vgain1 gain1 vss 0
vgain2 gain2 vss 0
vgain3 gain3 vss 0
vgain4 gain4 vss 0
vgain5 gain5 vss 0

xlogic clk en data coding track_en gain0 gain1 gain2 gain3 gain4 gain5 bias_en bias_enb quench quench_b
+ extinct extinct_b bit bit_valid locked code0 code1 code2 code3 code4 code5 code6 code7 clip vdd vss rx_logic

* switch gates downstream
cbias_en bias_en vss 100f
cbias_enb bias_enb vss 100f
cquench quench vss 300f
cquench_b quench_b vss 300f
cextinct extinct vss 300f
cextinct_b extinct_b vss 300f

.save i(vdd) i(vclk) v(vdd) v(bias_en) v(quench) v(extinct)
.tran 1n 2.25u

.control
run
let supply = mean(v(vdd))

* eight clk periods after the first
meas tran sleep_charge integ i(vdd) from=0.25u to=2.25u
let sleep_current_na = -sleep_charge/2e-6*1e9

* charge that the clk pin takes on each rising edge, as a current at 4 MHz
meas tran clk_charge integ i(vclk) from=1.049u to=1.174u
let sleep_clk_pin_na = -clk_charge*4e6*1e9

meas tran sleep_bias_en_max max v(bias_en) from=0.25u to=2.25u
meas tran sleep_quench_min min v(quench) from=0.25u to=2.25u
meas tran sleep_extinct_min min v(extinct) from=0.25u to=2.25u
let check_levels = (sleep_bias_en_max lt 0.1*supply) and (sleep_quench_min gt 0.9*supply) and (sleep_extinct_min gt 0.9*supply)

print sleep_current_na sleep_clk_pin_na check_levels
.endc

.end
