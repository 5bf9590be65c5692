* rx_osc: quenched complementary cross-coupled pair, regeneration trim, extinction switch and tuning bank
.subckt rx_osc lc_p lc_n ib quench_b extinct extinct_b tune0 tune1 tune2 tune3 gain0 gain1 gain2 gain3 gain4 gain5 bias_en bias_enb vdd vss

* cross-coupled pair
xmp_p lc_p lc_n vdd vdd sky130_fd_pr__pfet_01v8_lvt w=20 l=0.35 nf=4 ad=2.9 as=4.35 pd=21.16 ps=31.74 ; gm/ID 7 at 80 uA, strong inversion so that the pmos half stays linear; lvt because 01v8 leaves no room for the tail at ss_cold
xmp_n lc_n lc_p vdd vdd sky130_fd_pr__pfet_01v8_lvt w=20 l=0.35 nf=4 ad=2.9 as=4.35 pd=21.16 ps=31.74 ; matches xmp_p
xmn_p lc_p lc_n src_p vss sky130_fd_pr__nfet_01v8_lvt w=20 l=0.15 nf=4 ad=2.9 as=4.35 pd=21.16 ps=31.74 ; gm/ID 18 at 100 uA, low vgs for the tail's headroom at ss_cold; rdeg restores the linear range
xmn_n lc_n lc_p src_n vss sky130_fd_pr__nfet_01v8_lvt w=20 l=0.15 nf=4 ad=2.9 as=4.35 pd=21.16 ps=31.74 ; matches xmn_p

* split tail with source degeneration, so that the settled amplitude clears twice the slicing level
xrdeg_p src_p center vss sky130_fd_pr__res_high_po w=2.85 l=3.1 ; half of 1 kohm, gm of the nmos pair cut by about 2
xrdeg_n src_n center vss sky130_fd_pr__res_high_po w=2.85 l=3.1 ; matches xrdeg_p

* tail: 2 uA units of w=1 l=2, mirrored from the 10 uA reference
xmd ib ib vss vss sky130_fd_pr__nfet_01v8 w=5 l=2 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58 ; four units carry the 10 uA reference at gm/ID 11
xmoff ib bias_enb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; pulls the mirror gate low in power-down
xmbase_p src_p ib foot vss sky130_fd_pr__nfet_01v8 w=22 l=2 nf=2 ad=3.19 as=6.38 pd=22.58 ps=45.16 ; 22 units, 44 uA, half of the base, which sits eight codes below start-up at ss_cold
xmbase_n src_n ib foot vss sky130_fd_pr__nfet_01v8 w=22 l=2 nf=2 ad=3.19 as=6.38 pd=22.58 ps=45.16 ; matches xmbase_p
xmq foot quench_b vss vss sky130_fd_pr__nfet_01v8 w=30 l=0.15 nf=6 ad=4.35 as=5.8 pd=31.74 ps=42.32 ; quench switch, under 5 mV at 270 uA

* regeneration trim, binary legs into the centre tap, where the pair's signal cancels
xmg0 tail_g0 ib foot vss sky130_fd_pr__nfet_01v8 w=1 l=2 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; one unit
xmg1 tail_g1 ib foot vss sky130_fd_pr__nfet_01v8 w=2 l=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; two units
xmg2 tail_g2 ib foot vss sky130_fd_pr__nfet_01v8 w=4 l=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; four units
xmg3 tail_g3 ib foot vss sky130_fd_pr__nfet_01v8 w=8 l=2 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16 ; eight units
xmg4 tail_g4 ib foot vss sky130_fd_pr__nfet_01v8 w=16 l=2 nf=2 ad=2.32 as=4.64 pd=16.58 ps=33.16 ; sixteen units
xmg5 tail_g5 ib foot vss sky130_fd_pr__nfet_01v8 w=32 l=2 nf=4 ad=4.64 as=6.96 pd=33.16 ps=49.74 ; thirty-two units
xsg0 center gain0 tail_g0 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; leg switch, a few mV at 2 uA
xsg1 center gain1 tail_g1 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; leg switch, a few mV at 4 uA
xsg2 center gain2 tail_g2 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 ; leg switch, scaled with the leg
xsg3 center gain3 tail_g3 vss sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 nf=1 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 ; leg switch, scaled with the leg
xsg4 center gain4 tail_g4 vss sky130_fd_pr__nfet_01v8 w=3.36 l=0.15 nf=1 ad=0.9744 as=0.9744 pd=7.3 ps=7.3 ; leg switch, scaled with the leg
xsg5 center gain5 tail_g5 vss sky130_fd_pr__nfet_01v8 w=6.72 l=0.15 nf=2 ad=0.9744 as=1.949 pd=7.3 ps=14.6 ; leg switch, scaled with the leg

* extinction switch, about 100 ohm at the window's common mode
xmx_n lc_p extinct lc_n vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16 ; helps near vdd - 0.6 V at ff
xmx_p lc_p extinct_b lc_n vdd sky130_fd_pr__pfet_01v8 w=12 l=0.15 nf=4 ad=1.74 as=2.61 pd=13.16 ps=19.74 ; sets the 150 ohm limit at ss_cold

* fixed tank capacitance, split in two so that each node sees one bottom plate
xcf_p lc_p lc_n sky130_fd_pr__cap_mim_m3_1 w=20.7 l=20.7 ; fixed part of the 2.41 pF tank, sized for tt near tune code 7
xcf_n lc_n lc_p sky130_fd_pr__cap_mim_m3_1 w=20.7 l=20.7 ; mirror of xcf_p

* tuning bank, binary, about 1% in frequency for the least step
xbank0 lc_p lc_n tune0 vdd vss rx_osc_tune_bit0
xbank1 lc_p lc_n tune1 vdd vss rx_osc_tune_bit1
xbank2 lc_p lc_n tune2 vdd vss rx_osc_tune_bit2
xbank3 lc_p lc_n tune3 vdd vss rx_osc_tune_bit3

* estimated wire loads
cw_p lc_p vss 15f ; estimated wire
cw_n lc_n vss 15f ; estimated wire
cw_src_p src_p vss 5f ; estimated wire
cw_src_n src_n vss 5f ; estimated wire
cw_center center vss 10f ; estimated wire
.ends rx_osc

.subckt rx_osc_tune_bit0 lc_p lc_n on vdd vss
xc_p lc_p a sky130_fd_pr__cap_mim_m3_1 w=6.9 l=6.9 ; 96 fF a side, 48 fF across the tank
xc_n lc_n b sky130_fd_pr__cap_mim_m3_1 w=6.9 l=6.9 ; matches xc_p
xsw a on b vss sky130_fd_pr__nfet_01v8 w=8 l=0.15 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16 ; q above 100 with the 48 fF step
xdn_a a on vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; weak, holds the plates at vss when on
xdn_b b on vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; weak, holds the plates at vss when on
xup_a a on vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=4 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; weak, reverse-biases the off switch
xup_b b on vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=4 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; weak, reverse-biases the off switch
.ends rx_osc_tune_bit0

.subckt rx_osc_tune_bit1 lc_p lc_n on vdd vss
xc_p lc_p a sky130_fd_pr__cap_mim_m3_1 w=9.8 l=9.8 ; 192 fF a side
xc_n lc_n b sky130_fd_pr__cap_mim_m3_1 w=9.8 l=9.8 ; matches xc_p
xsw a on b vss sky130_fd_pr__nfet_01v8 w=16 l=0.15 nf=4 ad=2.32 as=3.48 pd=17.16 ps=25.74 ; scaled with the bit
xdn_a a on vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; weak bias
xdn_b b on vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; weak bias
xup_a a on vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=4 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; weak bias
xup_b b on vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=4 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; weak bias
.ends rx_osc_tune_bit1

.subckt rx_osc_tune_bit2 lc_p lc_n on vdd vss
xc_p lc_p a sky130_fd_pr__cap_mim_m3_1 w=13.8 l=13.8 ; 384 fF a side
xc_n lc_n b sky130_fd_pr__cap_mim_m3_1 w=13.8 l=13.8 ; matches xc_p
xsw a on b vss sky130_fd_pr__nfet_01v8 w=32 l=0.15 nf=8 ad=4.64 as=5.8 pd=34.32 ps=42.9 ; scaled with the bit
xdn_a a on vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; weak bias
xdn_b b on vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; weak bias
xup_a a on vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=4 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; weak bias
xup_b b on vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=4 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; weak bias
.ends rx_osc_tune_bit2

.subckt rx_osc_tune_bit3 lc_p lc_n on vdd vss
xc_p lc_p a sky130_fd_pr__cap_mim_m3_1 w=19.5 l=19.5 ; 768 fF a side
xc_n lc_n b sky130_fd_pr__cap_mim_m3_1 w=19.5 l=19.5 ; matches xc_p
xsw a on b vss sky130_fd_pr__nfet_01v8 w=64 l=0.15 nf=16 ad=9.28 as=10.44 pd=68.64 ps=77.22 ; scaled with the bit
xdn_a a on vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; weak bias
xdn_b b on vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; weak bias
xup_a a on vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=4 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; weak bias
xup_b b on vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=4 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; weak bias
.ends rx_osc_tune_bit3
