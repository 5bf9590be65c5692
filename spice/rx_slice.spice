* slicer: resistor-loaded pair, offset storage, comparator and two inverters
.subckt rx_slice env env_ref data ib quench_b extinct bias_en bias_enb vdd vss

* bias
xmdiode ib ib vss vss sky130_fd_pr__nfet_01v8 w=3.4 l=1 nf=1 ad=0.986 as=0.986 pd=7.38 ps=7.38 ; 10 uA at gm/ID 12
xmleg pgate ib vss vss sky130_fd_pr__nfet_01v8 w=3.4 l=1 nf=1 ad=0.986 as=0.986 pd=7.38 ps=7.38 ; 1:1, 10 uA into the pmos diode
xmpdiode pgate pgate vdd vdd sky130_fd_pr__pfet_01v8 w=14.5 l=1 nf=2 ad=2.103 as=4.205 pd=15.08 ps=30.16 ; 10 uA at gm/ID 12

* first stage
xmtail1 tail1 pgate vdd vdd sky130_fd_pr__pfet_01v8 w=29 l=1 nf=4 ad=4.205 as=6.308 pd=30.16 ps=45.24 ; 1:2, 20 uA
xmin_det out_det env tail1 vdd sky130_fd_pr__pfet_01v8_lvt w=200 l=1 nf=16 ad=29 as=32.62 pd=204.6 ps=230.2 ; gm/ID 18 at 10 uA, 0.8 mV sigma; lvt, a pfet_01v8 Vsg of 1.15 V above env leaves tail1 no room at ss_cold
xmin_ref out_ref env_ref tail1 vdd sky130_fd_pr__pfet_01v8_lvt w=200 l=1 nf=16 ad=29 as=32.62 pd=204.6 ps=230.2 ; copy of xmin_det
xrload_det out_det vss vss sky130_fd_pr__res_high_po w=0.69 l=128 ; 61 kohm, stage gain 7 to 9, 0.12 V margin at ff, 70 C, 1.62 V
xrload_ref out_ref vss vss sky130_fd_pr__res_high_po w=0.69 l=128 ; 61 kohm, stage gain 7 to 9, 0.12 V margin at ff, 70 C, 1.62 V

* The pair's wells go to vdd. The body effect lifts |Vt| by about 0.15 V, so that the drains
* keep their margin when env sits at 0.3 V (ff, 1.62 V).

* offset storage
* In settle (quench_b and extinct both high) the second-stage gates are held at level_det and
* level_ref while the tank is quiet, so the storage capacitors take up the offset of detector,
* replica and first stage. The designed offset is the step between the two levels, after the
* capacitors, so the stored sample never cancels it.
xmlevel level_det pgate vdd vdd sky130_fd_pr__pfet_01v8 w=14.5 l=1 nf=2 ad=2.103 as=4.205 pd=15.08 ps=30.16 ; 1:1, 10 uA, the same density as the first-stage halves
xrlevel_offset level_det level_ref vss sky130_fd_pr__res_high_po w=1.41 l=15.2 ; designed offset, wide for matching
xmlevel_diode level_ref level_ref vss vss sky130_fd_pr__nfet_01v8_lvt w=5.2 l=1 nf=1 ad=1.508 as=1.508 pd=10.98 ps=10.98 ; gm/ID 14, near the first stage's rest level; 7 kohm, so that the storage settles in 20 ns
xcstore_det out_det in2_det sky130_fd_pr__cap_mim_m3_1 w=22 l=22 ; 0.97 pF, about three times the second-stage gate
xcstore_ref out_ref in2_ref sky130_fd_pr__cap_mim_m3_1 w=22 l=22 ; 0.97 pF, about three times the second-stage gate
xmsettle_det hold_det quench_b level_det vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; in series with xmwindow_det, on only in settle
xmwindow_det in2_det extinct hold_det vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; opens at the window edge, 4 ns with the storage capacitor at ss_cold
xmsettle_ref hold_ref quench_b level_ref vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; copy of xmsettle_det
xmwindow_ref in2_ref extinct hold_ref vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; copy of xmwindow_det

* second stage
xmtail2 tail2 pgate vdd vdd sky130_fd_pr__pfet_01v8 w=29 l=1 nf=2 ad=4.205 as=8.41 pd=29.58 ps=59.16 ; 1:2, 20 uA
xmin2_det mirror in2_det tail2 tail2 sky130_fd_pr__pfet_01v8_lvt w=40 l=1 nf=2 ad=5.8 as=11.6 pd=40.58 ps=81.16 ; gm/ID 14 at 10 uA; lvt, a pfet_01v8 Vsg of 1.15 V above 0.55 V leaves tail2 no room at ss_cold
xmin2_ref stage2 in2_ref tail2 tail2 sky130_fd_pr__pfet_01v8_lvt w=40 l=1 nf=2 ad=5.8 as=11.6 pd=40.58 ps=81.16 ; copy of xmin2_det
xmmirror_in mirror mirror vss vss sky130_fd_pr__nfet_01v8 w=4 l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; 10 uA at gm/ID 13
xmmirror_out stage2 mirror vss vss sky130_fd_pr__nfet_01v8 w=4 l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; copy of xmmirror_in

* third stage and inverters
xmgain3 stage3 stage2 vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; 7 fF on stage2, which keeps the comparator near 4 ns
xmload3 stage3 pgate vdd vdd sky130_fd_pr__pfet_01v8 w=14.5 l=1 nf=2 ad=2.103 as=4.205 pd=15.08 ps=30.16 ; 1:1, 10 uA
xminv1_n datab stage3 vss vss sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 nf=1 ad=0.1885 as=0.1885 pd=1.88 ps=1.88 ; small load on stage3
xminv1_p datab stage3 vdd vdd sky130_fd_pr__pfet_01v8 w=1.3 l=0.25 nf=1 ad=0.377 as=0.377 pd=3.18 ps=3.18 ; 0.25 um, a 0.15 um pfet leaks 29 nA/um at ff_hot
xminv2_n data datab vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; drives 20 fF in under 1 ns
xminv2_p data datab vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.25 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; drives 20 fF in under 1 ns, 0.25 um against leakage
cw_data data vss 2f ; estimated wire

* power-down
xmoff_n ib bias_enb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; minimum switch
xmoff_p pgate bias_en vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.25 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; 0.25 um against leakage
xmclear_mirror mirror bias_enb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; minimum switch
xmpreset2 stage2 bias_en vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.25 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; holds xmgain3 on, so that stage3 stays low while xmload3 comes up
xmpark_det in2_det bias_en vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.25 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; parks the storage at no carrier until the first settle
xmpark_ref in2_ref bias_enb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; parks the storage at no carrier until the first settle
xmclear3 stage3 bias_enb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; minimum switch, holds data low
.ends rx_slice
