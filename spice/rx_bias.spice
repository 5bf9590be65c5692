* rx_bias: 10 uA reference sunk at ibias, copied into each block's ib pin
.subckt rx_bias ibias ib_gm ib_osc ib_buf ib_env ib_slice bias_en bias_enb vdd vss
xmref ibias ibias vdd vdd sky130_fd_pr__pfet_01v8_lvt w=7 l=1 nf=1 ad=2.03 as=2.03 pd=14.58 ps=14.58 ; gm/ID 8 at 10 uA; lvt keeps ibias near 0.9 V at ss_cold, where 01v8 leaves 0.2 V
xmoff ibias bias_en vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; pulls the mirror gate to vdd in power-down, when the system's sink is off; long because 0.15 um pfets leak tens of nA at ff_hot

* copies, one for each block
xm_gm ib_gm ibias vdd vdd sky130_fd_pr__pfet_01v8_lvt w=7 l=1 nf=1 ad=2.03 as=2.03 pd=14.58 ps=14.58 ; 10 uA, matches xmref
xm_osc ib_osc ibias vdd vdd sky130_fd_pr__pfet_01v8_lvt w=7 l=1 nf=1 ad=2.03 as=2.03 pd=14.58 ps=14.58 ; 10 uA, matches xmref
xm_buf ib_buf ibias vdd vdd sky130_fd_pr__pfet_01v8_lvt w=7 l=1 nf=1 ad=2.03 as=2.03 pd=14.58 ps=14.58 ; 10 uA, matches xmref
xm_env ib_env ibias vdd vdd sky130_fd_pr__pfet_01v8_lvt w=7 l=1 nf=1 ad=2.03 as=2.03 pd=14.58 ps=14.58 ; 10 uA, matches xmref
xm_slice ib_slice ibias vdd vdd sky130_fd_pr__pfet_01v8_lvt w=7 l=1 nf=1 ad=2.03 as=2.03 pd=14.58 ps=14.58 ; 10 uA, matches xmref

cw_ibias ibias vss 20f ; estimated wire to five copies
.ends rx_bias
