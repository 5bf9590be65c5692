* differential source-follower buffer between the tank and the envelope detector
.subckt rx_buf lc_p lc_n buf_p buf_n ib bias_en bias_enb vdd vss

* bias
xmdiode ib ib vss vss sky130_fd_pr__nfet_01v8 w=7 l=0.5 nf=2 ad=1.015 as=2.03 pd=7.58 ps=15.16 ; 10 uA at gm/ID 18, its Vgs is the follower gate level
xmleg pgate ib vss vss sky130_fd_pr__nfet_01v8 w=7 l=0.5 nf=2 ad=1.015 as=2.03 pd=7.58 ps=15.16 ; 1:1, 10 uA into the pmos diode
xmpdiode pgate pgate vdd vdd sky130_fd_pr__pfet_01v8 w=7.5 l=0.5 nf=1 ad=2.175 as=2.175 pd=15.58 ps=15.58 ; 10 uA at gm/ID 12
xmsource_p buf_p pgate vdd vdd sky130_fd_pr__pfet_01v8 w=45 l=0.5 nf=6 ad=6.525 as=8.7 pd=46.74 ps=62.32 ; 6:1, 58 uA, still 0.18 V above vdsat at ss_cold
xmsource_n buf_n pgate vdd vdd sky130_fd_pr__pfet_01v8 w=45 l=0.5 nf=6 ad=6.525 as=8.7 pd=46.74 ps=62.32 ; 6:1, 58 uA, still 0.18 V above vdsat at ss_cold

* ac coupling
* The tank common mode (1.0 to 1.4 V in the window, near vdd in quench) cannot bias a follower
* with room for the detector below it, so the gates are coupled through MIM and biased from xmdiode.
* A larger coupling cap raises the gain but passes more of the common-mode step at the start of settle.
xcc_p lc_p gate_p sky130_fd_pr__cap_mim_m3_1 w=6.9 l=6.9 ; 100 fF, buffer gain 0.72 to 0.78 for under 9 fF at the tank pin
xcc_n lc_n gate_n sky130_fd_pr__cap_mim_m3_1 w=6.9 l=6.9 ; 100 fF, buffer gain 0.72 to 0.78 for under 9 fF at the tank pin
xrgate_p gate_p ib vss sky130_fd_pr__res_high_po w=0.35 l=50 ; 51 kohm, 6 ns with xcc_p, under 10 uS of loss at 433 MHz
xrgate_n gate_n ib vss sky130_fd_pr__res_high_po w=0.35 l=50 ; 51 kohm, 6 ns with xcc_n, under 10 uS of loss at 433 MHz
cw_lc_p lc_p vss 2f ; estimated wire and bottom plate
cw_lc_n lc_n vss 2f ; estimated wire and bottom plate

* followers
xmfollow_p vss gate_p buf_p buf_p sky130_fd_pr__pfet_01v8_lvt w=16 l=0.35 nf=2 ad=2.32 as=4.64 pd=16.58 ps=33.16 ; gm/ID 8.5 at 58 uA; lvt, since a pfet_01v8 Vsg of 1.15 V at ss_cold leaves no room for the detector
xmfollow_n vss gate_n buf_n buf_n sky130_fd_pr__pfet_01v8_lvt w=16 l=0.35 nf=2 ad=2.32 as=4.64 pd=16.58 ps=33.16 ; gm/ID 8.5 at 58 uA; lvt, since a pfet_01v8 Vsg of 1.15 V at ss_cold leaves no room for the detector
cw_buf_p buf_p vss 3f ; estimated wire
cw_buf_n buf_n vss 3f ; estimated wire

* power-down
xmoff_n ib bias_enb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; minimum switch
xmoff_p pgate bias_en vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.25 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; 0.25 um, a 0.15 um pfet leaks 29 nA/um at ff_hot
xmclear_p buf_p bias_enb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; minimum switch, small load on buf_p
xmclear_n buf_n bias_enb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; minimum switch, small load on buf_n
.ends rx_buf
