* rx_gm: cascode transconductor from the antenna into the tank
.subckt rx_gm rf_in lc_p lc_n ib bias_en bias_enb vdd vss

* input coupling and gate bias
* four units of 22.35 um make 4 pF (3.6 pF at cap low), well above the gate capacitance, so 89% of the input reaches the gate
xcin0 rf_in gate sky130_fd_pr__cap_mim_m3_1 w=22.35 l=22.35 ; unit 1 of 4
xcin1 rf_in gate sky130_fd_pr__cap_mim_m3_1 w=22.35 l=22.35 ; unit 2 of 4
xcin2 rf_in gate sky130_fd_pr__cap_mim_m3_1 w=22.35 l=22.35 ; unit 3 of 4
xcin3 rf_in gate sky130_fd_pr__cap_mim_m3_1 w=22.35 l=22.35 ; unit 4 of 4
xrgate replica gate vss sky130_fd_pr__res_high_po w=0.35 l=50 ; 51 kohm, 0.1% of the block noise at 433 MHz

* common source and cascode
xm1 cs_drain gate vss vss sky130_fd_pr__nfet_01v8 w=360 l=0.15 nf=60 ad=52.2 as=53.94 pd=377.4 ps=390 ; gm/ID 19 at 0.6 mA (doc/gmid), wide for gm at ff_hot; 15 times xmr1
xm2 lc_p vcas cs_drain vss sky130_fd_pr__nfet_01v8 w=210 l=0.25 nf=60 ad=30.45 as=31.46 pd=227.4 ps=235 ; gm/ID 18, L=0.25 for gm/gds near 70

* pmos source
* no source degeneration: the gate capacitance of xm3 bypasses it at 433 MHz, so the 0.6 V above lc_p goes to saturation margin instead
xm3 lc_p pgate vddp vdd sky130_fd_pr__pfet_01v8_lvt w=528 l=1.5 nf=60 ad=76.56 as=79.11 pd=545.4 ps=563.6 ; gm/ID 7, wide and L=1.5 so that vdsat stays 0.13 V below the 0.42 V across it at ff_hot; lvt because a pfet_01v8 diode leaves xmn 0.08 V of margin at ss_cold

* header for the lvt devices
* with vsg = 0 the lvt pmos leak about 60 nA into a low lc_p at ff_hot, so their sources are cut off in power-down
xhead vddp bias_enb vdd vdd sky130_fd_pr__pfet_01v8 w=150 l=0.15 nf=30 ad=21.75 as=23.2 pd=158.7 ps=169.3 ; 16 mV drop at 0.63 mA and ss_cold

* nmos diode and leg into the pmos diode
xmb ib ib vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; gm/ID 9 at 10 uA, long for matching
xmn pdiode ib vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; copy of xmb, its drain sits near its vgs
xmpd pdiode pdiode vddp vdd sky130_fd_pr__pfet_01v8_lvt w=8.8 l=1.5 nf=1 ad=2.552 as=2.552 pd=18.18 ps=18.18 ; unit of xm3

* pmos gate filter
* the diode noise would reach the tank 60 times larger than that of xm3, so the mirror gate is filtered well below 433 MHz
xrfilter pdiode pgate vss sky130_fd_pr__res_high_po w=0.35 l=50 ; 51 kohm
xcfilter vddp pgate sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2 ; 1 pF beside the gate of xm3, corner below 1 MHz

* cascode bias
xmpc vcas pgate vddp vdd sky130_fd_pr__pfet_01v8_lvt w=8.8 l=1.5 nf=1 ad=2.552 as=2.552 pd=18.18 ps=18.18 ; unit of xm3, 10 uA
xmcas vcas vcas cascode_shift vss sky130_fd_pr__nfet_01v8 w=3.5 l=0.25 nf=1 ad=1.015 as=1.015 pd=7.58 ps=7.58 ; unit of xm2 with the same source level
xrshift cascode_shift vss vss sky130_fd_pr__res_high_po w=0.35 l=34.4 ; 35 kohm, 0.35 V on the drain of xm1: gm/gds of xm1 is 7 at 0.3 V and ff_hot, and xmr2 leaves triode only below 0.45 V
xcvcas vcas vss sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2 ; 1 pF, holds the cascode gate at 433 MHz

* replica of xm1 and xm2
xmpr replica_top pgate vddp vdd sky130_fd_pr__pfet_01v8_lvt w=35.2 l=1.5 nf=4 ad=5.104 as=7.656 pd=36.36 ps=54.54 ; four units of xm3, 40 uA, so that the replica's own mismatch moves the current of xm1 by half as much
xrlevel replica_top replica vss sky130_fd_pr__res_high_po w=1.41 l=34.4 ; 8.7 kohm, puts the drain of xmpr near lc_p at 40 uA
xmr2 replica vcas replica_drain vss sky130_fd_pr__nfet_01v8 w=14 l=0.25 nf=4 ad=2.03 as=3.045 pd=15.16 ps=22.74 ; four units of xm2
xmr1 replica_drain replica vss vss sky130_fd_pr__nfet_01v8 w=24 l=0.15 nf=4 ad=3.48 as=5.22 pd=25.16 ps=37.74 ; four units of xm1 at the same drain voltage; its mismatch dominated the dc imbalance at one unit

* dummy load on lc_n
* with source and drain both on lc_n, about half the fingers give the diffusion and gate edge of the drains on lc_p and carry no current
* the nmos dummy shares the cascode gate, so its overlap cancels the pull of lc_p on vcas for the differential signal
xdn lc_n vcas lc_n vss sky130_fd_pr__nfet_01v8 w=119 l=0.25 nf=34 ad=17.25 as=18.27 pd=128.9 ps=136.4 ; 34 fingers of xm2, four more than half to match the capacitance of lc_p within 2 fF; off while lc_n stays above vcas less a threshold
xdp lc_n vdd lc_n vdd sky130_fd_pr__pfet_01v8_lvt w=264 l=1.5 nf=30 ad=38.28 as=40.83 pd=272.7 ps=290.9 ; half of xm3

* power-down
* the pmos gates are pulled to vddp, because a pull to vdd kicked the floating vddp above vdd through xcfilter
xoff_ib ib bias_enb vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; minimum switch
xoff_vcas vcas bias_enb vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; minimum switch
xoff_replica replica bias_enb vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; minimum switch
xoff_pdiode pdiode bias_en vddp vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; minimum switch
xoff_pgate pgate bias_en vddp vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; minimum switch
.ends rx_gm
