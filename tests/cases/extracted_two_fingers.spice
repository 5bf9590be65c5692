* two fingers of one nmos, the second flipped, a pmos dummy with both ends on one net, and a capacitor
.subckt pair a b g vdd vss
X0 a g b vss sky130_fd_pr__nfet_01v8 ad=0.5 pd=3 as=1 ps=6 w=2 l=0.15
X1 b g a vss sky130_fd_pr__nfet_01v8 ad=0.25 pd=2 as=0.5 ps=3 w=2 l=0.15
X2 a vdd a vdd sky130_fd_pr__pfet_01v8 ad=0.4 pd=2.8 as=0.4 ps=2.8 w=1 l=0.5
X3 a vdd a vdd sky130_fd_pr__pfet_01v8 ad=0.4 pd=2.8 as=0 ps=0 w=1 l=0.5
X4 b g a vss sky130_fd_pr__nfet_01v8 ad=0.3 pd=2 as=0.3 ps=2 w=2 l=0.25
X5 a b sky130_fd_pr__cap_mim_m3_1 l=6.9 w=6.9
C0 a vss 1.5f
.ends pair
