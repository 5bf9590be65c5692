* slicer: two resistor-loaded pairs, offset storage, comparator and two inverters
.subckt rx_slice env env_ref data ib quench_b extinct bias_en bias_enb vdd vss

* bias
xmdiode ib ib vss vss sky130_fd_pr__nfet_01v8 w=3.4 l=1 nf=1 ad=0.986 as=0.986 pd=7.38 ps=7.38 ; 10 uA at gm/ID 12
xmleg pgate ib vss vss sky130_fd_pr__nfet_01v8 w=3.4 l=1 nf=1 ad=0.986 as=0.986 pd=7.38 ps=7.38 ; 1:1, 10 uA into the pmos diode
xmpdiode pgate pgate vdd vdd sky130_fd_pr__pfet_01v8 w=14.5 l=1 nf=2 ad=2.103 as=4.205 pd=15.08 ps=30.16 ; 10 uA at gm/ID 12

* first stage
xmtail1 tail1 pgate vdd vdd sky130_fd_pr__pfet_01v8 w=29 l=1 nf=4 ad=4.205 as=6.308 pd=30.16 ps=45.24 ; 1:2, 20 uA
xmin_det out_det env tail1 vdd sky130_fd_pr__pfet_01v8_lvt w=200 l=1 nf=16 ad=29 as=32.62 pd=204.6 ps=230.2 ; gm/ID 18 at 10 uA; lvt, a pfet_01v8 Vsg of 1.15 V above env leaves tail1 no room at ss_cold
xmin_ref out_ref env_ref tail1 vdd sky130_fd_pr__pfet_01v8_lvt w=200 l=1 nf=16 ad=29 as=32.62 pd=204.6 ps=230.2 ; copy of xmin_det
xrload_det out_det vss vss sky130_fd_pr__res_high_po w=0.69 l=96 ; 46 kohm, stage gain 5 to 7, so that the pair keeps its margin at ff, 70 C and res high
xrload_ref out_ref vss vss sky130_fd_pr__res_high_po w=0.69 l=96 ; copy of xrload_det

* The pair's wells go to vdd. The body effect lifts |Vt| by about 0.15 V, so that the drains
* keep their margin when env sits at 0.3 V (ff, 1.62 V).

* second stage
* Its gain ahead of the storage divides the comparator's offset, which is not stored. The
* degeneration keeps it linear over the stored offset, about 20 mV at its input, so that the
* offset does not change its gain at the slicing level. The inputs are crossed, so amp_det falls
* with the envelope as out_det does.
xmtail_amp_det source_amp_det pgate vdd vdd sky130_fd_pr__pfet_01v8 w=14.5 l=1 nf=2 ad=2.103 as=4.205 pd=15.08 ps=30.16 ; 1:1, 10 uA
xmtail_amp_ref source_amp_ref pgate vdd vdd sky130_fd_pr__pfet_01v8 w=14.5 l=1 nf=2 ad=2.103 as=4.205 pd=15.08 ps=30.16 ; 1:1, 10 uA
xmamp_det amp_det out_ref source_amp_det source_amp_det sky130_fd_pr__pfet_01v8_lvt w=40 l=1 nf=2 ad=5.8 as=11.6 pd=40.58 ps=81.16 ; gm/ID 14 at 10 uA; lvt, a pfet_01v8 Vsg above 0.6 V leaves its tail no room at ss_cold
xmamp_ref amp_ref out_det source_amp_ref source_amp_ref sky130_fd_pr__pfet_01v8_lvt w=40 l=1 nf=2 ad=5.8 as=11.6 pd=40.58 ps=81.16 ; copy of xmamp_det
xrdegenerate source_amp_det source_amp_ref vss sky130_fd_pr__res_high_po w=0.35 l=27 ; 28 kohm, gm R/2 near 2, linear range three times wider
xrload_amp_det amp_det vss vss sky130_fd_pr__res_high_po w=0.69 l=105 ; 50 kohm, stage gain near 2.4, low enough for the margin of xmamp_det at ff, 70 C and res high
xrload_amp_ref amp_ref vss vss sky130_fd_pr__res_high_po w=0.69 l=105 ; copy of xrload_amp_det

* offset storage
* In settle (quench_b and extinct both high) the comparator's gates are held at level_det and
* level_ref while the tank is quiet, so the storage capacitors take up the offset of detector,
* replica and both stages. The designed offset is the step between the two levels, after the
* capacitors, so the stored sample never cancels it.
xmlevel level_det pgate vdd vdd sky130_fd_pr__pfet_01v8 w=14.5 l=1 nf=2 ad=2.103 as=4.205 pd=15.08 ps=30.16 ; 1:1, 10 uA
xrlevel_offset level_det level_ref vss sky130_fd_pr__res_high_po w=0.69 l=11.8 ; designed offset, the width of xrload_det so that their ratio holds over corners
xmlevel_diode level_ref level_ref vss vss sky130_fd_pr__nfet_01v8_lvt w=5.2 l=1 nf=1 ad=1.508 as=1.508 pd=10.98 ps=10.98 ; gm/ID 14, holds the comparator's gates near 0.6 V; 7 kohm, so that the storage settles within settle
xcstore_det amp_det in2_det sky130_fd_pr__cap_mim_m3_1 w=15.8 l=15.8 ; 0.5 pF, twice the comparator's gate; with xrload_amp_det 32 ns, so that the first settle after wake-up ends within 1 mV
xcstore_ref amp_ref in2_ref sky130_fd_pr__cap_mim_m3_1 w=15.8 l=15.8 ; copy of xcstore_det
xmstore_det_n in2_det settle level_det vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; lvt, an nfet_01v8 is nearly off at 0.75 V and ss_cold; 0.5 um against leakage with the node parked at vdd
xmstore_det_p in2_det settle_b level_det vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; takes the parked node down from vdd; 1 um against leakage
xmstore_ref_n in2_ref settle level_ref vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; copy of xmstore_det_n
xmstore_ref_p in2_ref settle_b level_ref vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; copy of xmstore_det_p

* settle phase
xmsettle_na settle_b quench_b settle_mid vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; minimum nand
xmsettle_nb settle_mid extinct vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; minimum nand
xmsettle_pa settle_b quench_b vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.25 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; 0.25 um against leakage
xmsettle_pb settle_b extinct vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.25 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; 0.25 um against leakage
xmsettle_n settle settle_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; minimum inverter
xmsettle_p settle settle_b vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.25 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 ; 0.25 um against leakage

* comparator
xmtail2 tail2 pgate vdd vdd sky130_fd_pr__pfet_01v8 w=29 l=1 nf=2 ad=4.205 as=8.41 pd=29.58 ps=59.16 ; 1:2, 20 uA
xmin2_det mirror in2_det tail2 tail2 sky130_fd_pr__pfet_01v8_lvt w=40 l=1 nf=2 ad=5.8 as=11.6 pd=40.58 ps=81.16 ; gm/ID 14 at 10 uA; lvt, a pfet_01v8 Vsg of 1.15 V above 0.6 V leaves tail2 no room at ss_cold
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
* The storage is parked at no carrier and stage2 is held high, so data stays low while the bias
* comes up and until the first settle.
xmoff_n ib bias_enb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; minimum switch
xmoff_p pgate bias_en vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.25 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; 0.25 um against leakage
xmpark_det in2_det bias_en vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.25 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; 0.25 um against leakage
xmpark_ref in2_ref bias_enb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; minimum switch
xmclear_mirror mirror bias_enb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; minimum switch
xmpreset2 vdd bias_enb stage2 vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.5 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; a follower, so stage2 sits a threshold below vdd and the comparator pair's reverse path stays off; holds xmgain3 on while xmload3 comes up
xmclear3 stage3 bias_enb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; minimum switch, holds data low
.ends rx_slice
