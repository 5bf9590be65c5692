* square-law envelope detector with a replica for the reference
.subckt rx_env buf_p buf_n env env_ref ib bias_en bias_enb vdd vss

* bias
xmdiode ib ib vss vss sky130_fd_pr__nfet_01v8 w=6.8 l=2 nf=1 ad=1.972 as=1.972 pd=14.18 ps=14.18 ; 10 uA at gm/ID 12.6
xmtail_det source_det ib vss vss sky130_fd_pr__nfet_01v8 w=13.6 l=2 nf=2 ad=1.972 as=3.944 pd=14.18 ps=28.36 ; 1:2, 20 uA; long so that the tails match to 0.5 mV of envelope
xmtail_ref source_ref ib vss vss sky130_fd_pr__nfet_01v8 w=6.8 l=2 nf=1 ad=1.972 as=1.972 pd=14.18 ps=14.18 ; 1:1, 10 uA for the half-size replica

* detector and replica
* The replica is half the detector at the same current density, so that its gates load the
* common-mode tap with half the capacitance.
xmhead top bias_enb vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.25 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; 36 mV drop at 30 uA; 0.25 um against leakage at ff_hot
xmdet_p top buf_p source_det vss sky130_fd_pr__nfet_01v8 w=14 l=0.5 nf=2 ad=2.03 as=4.06 pd=14.58 ps=29.16 ; gm/ID 20.6 at 10 uA for square-law gain, 31 fF on the follower
xmdet_n top buf_n source_det vss sky130_fd_pr__nfet_01v8 w=14 l=0.5 nf=2 ad=2.03 as=4.06 pd=14.58 ps=29.16 ; gm/ID 20.6 at 10 uA for square-law gain, 31 fF on the follower
xmref_p top common source_ref vss sky130_fd_pr__nfet_01v8 w=7 l=0.5 nf=1 ad=2.03 as=2.03 pd=14.58 ps=14.58 ; half of xmdet_p at 5 uA
xmref_n top common source_ref vss sky130_fd_pr__nfet_01v8 w=7 l=0.5 nf=1 ad=2.03 as=2.03 pd=14.58 ps=14.58 ; half of xmdet_n at 5 uA

* common-mode tap
* The replica gates must follow the followers' common mode within about 1 ns, or a fast
* common-mode or supply step leaves a false envelope of several mV. The pass gates sit on the
* replica side of the resistors, where the carrier is small, because on the follower side
* their nonlinear resistance rectified it and lifted env_ref by 1.4 mV.
xrtap_p buf_p tap_p vss sky130_fd_pr__res_high_po w=0.35 l=20 ; 21 kohm, light load on the follower, replica lag about 1 ns
xrtap_n buf_n tap_n vss sky130_fd_pr__res_high_po w=0.35 l=20 ; 21 kohm, light load on the follower, replica lag about 1 ns
xmtap_nmos_p tap_p bias_en common vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; passes the tap at ff_hot, wide enough for ff at 1.62 V
xmtap_pmos_p tap_p bias_enb common vdd sky130_fd_pr__pfet_01v8 w=4 l=0.25 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; passes the tap at ss_cold, 0.25 um against leakage
xmtap_nmos_n tap_n bias_en common vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; passes the tap at ff_hot, wide enough for ff at 1.62 V
xmtap_pmos_n tap_n bias_enb common vdd sky130_fd_pr__pfet_01v8 w=4 l=0.25 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; passes the tap at ss_cold, 0.25 um against leakage

* filters
xrfilter_det source_det env vss sky130_fd_pr__res_high_po w=0.35 l=30 ; 31 kohm, with 2.4 kohm of source impedance
xrfilter_ref source_ref env_ref vss sky130_fd_pr__res_high_po w=0.35 l=28 ; 29 kohm, with 4.8 kohm of source impedance, same time constant as the detector
xcfilter_det env vss sky130_fd_pr__cap_mim_m3_1 w=9.85 l=9.85 ; 200 fF, with the slicer gates gives 20 ns
xcfilter_ref env_ref vss sky130_fd_pr__cap_mim_m3_1 w=9.85 l=9.85 ; 200 fF, with the slicer gates gives 20 ns

* power-down
xmoff ib bias_enb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; minimum switch
xmclear_det env bias_enb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; minimum switch
xmclear_ref env_ref bias_enb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; minimum switch
xmclear_common common bias_enb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; minimum switch
.ends rx_env
