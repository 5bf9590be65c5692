* rx_osc: quenched complementary cross-coupled pair, regeneration trim, extinction switch and tuning bank
.subckt rx_osc lc_p lc_n ib quench_b extinct extinct_b tune0 tune1 tune2 tune3 fine0 fine1 gain0 gain1 gain2 gain3 gain4 gain5 bias_en bias_enb vdd vss

* cross-coupled pair
xmp_p lc_p lc_n vdd vdd sky130_fd_pr__pfet_01v8_lvt w=20 l=0.35 nf=4 ad=2.9 as=4.35 pd=21.16 ps=31.74 ; gm/ID 7 at 80 uA, strong inversion so that the pmos half stays linear; lvt because 01v8 leaves no room for the tail at ss_cold
xmp_n lc_n lc_p vdd vdd sky130_fd_pr__pfet_01v8_lvt w=20 l=0.35 nf=4 ad=2.9 as=4.35 pd=21.16 ps=31.74 ; matches xmp_p
xmn_p lc_p lc_n src_p vss sky130_fd_pr__nfet_01v8_lvt w=28 l=0.15 nf=4 ad=4.06 as=6.09 pd=29.16 ps=43.74 ; gm/ID 19 at 80 uA, low vgs for the tail's headroom at ss_cold; rdeg restores the linear range
xmn_n lc_n lc_p src_n vss sky130_fd_pr__nfet_01v8_lvt w=28 l=0.15 nf=4 ad=4.06 as=6.09 pd=29.16 ps=43.74 ; matches xmn_p

* split tail with source degeneration, so that the settled amplitude clears twice the slicing level
xrdeg_p src_p center vss sky130_fd_pr__res_high_po w=2.85 l=3.1 ; half of 1 kohm, gm of the nmos pair cut by about 2
xrdeg_n src_n center vss sky130_fd_pr__res_high_po w=2.85 l=3.1 ; matches xrdeg_p

* tail: 3.8 uA units of w=3.8 l=2, 1 uA/um as in the mirror, so 0.1 V of margin at ss_cold
xmd ib ib vss vss sky130_fd_pr__nfet_01v8 w=10 l=2 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16 ; 10 uA reference at gm/ID 14, 1 uA/um like every leg
xmoff ib bias_enb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; pulls the mirror gate low in power-down
xmbase_p src_p ib foot vss sky130_fd_pr__nfet_01v8 w=38 l=2 nf=4 ad=5.51 as=8.265 pd=39.16 ps=58.74 ; 10 units, 38 uA, half of the base, which stays under start-up at ff_cold with 24% of mismatch
xmbase_n src_n ib foot vss sky130_fd_pr__nfet_01v8 w=38 l=2 nf=4 ad=5.51 as=8.265 pd=39.16 ps=58.74 ; matches xmbase_p
xmq foot quench_b vss vss sky130_fd_pr__nfet_01v8 w=30 l=0.15 nf=6 ad=4.35 as=5.8 pd=31.74 ps=42.32 ; quench switch, under 5 mV at 270 uA

* regeneration trim, binary legs into the centre tap, where the pair's signal cancels; every leg is made of
* 3.8 um fingers, because the kit's narrower fingers carry less current a micron and would break the binary ratio
xmg0 tail_g0 ib foot vss sky130_fd_pr__nfet_01v8 w=3.8 l=2 nf=1 ad=1.102 as=1.102 pd=8.18 ps=8.18 ; one unit
xmg1 tail_g1 ib foot vss sky130_fd_pr__nfet_01v8 w=7.6 l=2 nf=2 ad=1.102 as=2.204 pd=8.18 ps=16.36 ; two units
xmg2 tail_g2 ib foot vss sky130_fd_pr__nfet_01v8 w=15.2 l=2 nf=4 ad=2.204 as=3.306 pd=16.36 ps=24.54 ; four units
xmg3 tail_g3 ib foot vss sky130_fd_pr__nfet_01v8 w=30.4 l=2 nf=8 ad=4.408 as=5.51 pd=32.72 ps=40.9 ; eight units
xmg4 tail_g4 ib foot vss sky130_fd_pr__nfet_01v8 w=60.8 l=2 nf=16 ad=8.816 as=9.918 pd=65.44 ps=73.62 ; sixteen units
xmg5 tail_g5 ib foot vss sky130_fd_pr__nfet_01v8 w=121.6 l=2 nf=32 ad=17.63 as=18.73 pd=130.9 ps=139.1 ; thirty-two units
xsg0 center gain0 tail_g0 vss sky130_fd_pr__nfet_01v8 w=2.2 l=0.15 nf=1 ad=0.638 as=0.638 pd=4.98 ps=4.98 ; leg switch, under 10 mV at 3.8 uA
xsg1 center gain1 tail_g1 vss sky130_fd_pr__nfet_01v8 w=2.2 l=0.15 nf=1 ad=0.638 as=0.638 pd=4.98 ps=4.98 ; leg switch, under 10 mV at 7.6 uA
xsg2 center gain2 tail_g2 vss sky130_fd_pr__nfet_01v8 w=4.41 l=0.15 nf=1 ad=1.279 as=1.279 pd=9.4 ps=9.4 ; leg switch, scaled with the leg, under 10 mV at ss_cold
xsg3 center gain3 tail_g3 vss sky130_fd_pr__nfet_01v8 w=8.82 l=0.15 nf=2 ad=1.279 as=2.558 pd=9.4 ps=18.8 ; leg switch, scaled with the leg, under 10 mV at ss_cold
xsg4 center gain4 tail_g4 vss sky130_fd_pr__nfet_01v8 w=17.64 l=0.15 nf=4 ad=2.558 as=3.837 pd=18.8 ps=28.2 ; leg switch, scaled with the leg, under 10 mV at ss_cold
xsg5 center gain5 tail_g5 vss sky130_fd_pr__nfet_01v8 w=35.28 l=0.15 nf=4 ad=5.116 as=7.673 pd=36.44 ps=54.66 ; leg switch, scaled with the leg, under 10 mV at ss_cold

* fine legs for the loop: stacks of whole units, so a quarter and a half of the unit stay in ratio
xmf1a tail_f1 ib stack_f1 vss sky130_fd_pr__nfet_01v8 w=3.8 l=2 nf=1 ad=1.102 as=1.102 pd=8.18 ps=8.18 ; upper unit of two in series, 1.9 uA
xmf1b stack_f1 ib foot vss sky130_fd_pr__nfet_01v8 w=3.8 l=2 nf=1 ad=1.102 as=1.102 pd=8.18 ps=8.18 ; lower unit
xmf0a tail_f0 ib stack_f0a vss sky130_fd_pr__nfet_01v8 w=3.8 l=2 nf=1 ad=1.102 as=1.102 pd=8.18 ps=8.18 ; top unit of four in series, 0.95 uA
xmf0b stack_f0a ib stack_f0b vss sky130_fd_pr__nfet_01v8 w=3.8 l=2 nf=1 ad=1.102 as=1.102 pd=8.18 ps=8.18 ; second unit
xmf0c stack_f0b ib stack_f0c vss sky130_fd_pr__nfet_01v8 w=3.8 l=2 nf=1 ad=1.102 as=1.102 pd=8.18 ps=8.18 ; third unit
xmf0d stack_f0c ib foot vss sky130_fd_pr__nfet_01v8 w=3.8 l=2 nf=1 ad=1.102 as=1.102 pd=8.18 ps=8.18 ; bottom unit
xsf0 center fine0 tail_f0 vss sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 nf=1 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 ; leg switch, a few mV at 0.95 uA
xsf1 center fine1 tail_f1 vss sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 nf=1 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 ; leg switch, under 10 mV at 1.9 uA

* extinction switch, at most 150 ohm at the window's common mode
xmx_n lc_p extinct_slow lc_n vss sky130_fd_pr__nfet_01v8_lvt w=5 l=0.15 nf=2 ad=0.725 as=1.45 pd=5.58 ps=11.16 ; helps near vdd - 0.6 V at ff; lvt because nfet_01v8 is off at the window's common mode at ss_cold
xmx_nr lc_n extinct_slow lc_p vss sky130_fd_pr__nfet_01v8_lvt w=5 l=0.15 nf=2 ad=0.725 as=1.45 pd=5.58 ps=11.16 ; the other half, turned round, so that both tank nodes see the same junctions
xmx_p lc_p extinct_b_slow lc_n vdd sky130_fd_pr__pfet_01v8_lvt w=60 l=0.35 nf=6 ad=8.7 as=11.6 pd=61.74 ps=82.32 ; with its other half and the nmos, 150 ohm at ss_cold and a 0.95 V common mode, where pfet_01v8 is off
xmx_pr lc_n extinct_b_slow lc_p vdd sky130_fd_pr__pfet_01v8_lvt w=60 l=0.35 nf=6 ad=8.7 as=11.6 pd=61.74 ps=82.32 ; the other half, turned round

* the switch is released over several ns, so that its channel charge returns to both tank nodes alike and leaves no differential seed
xrx_n extinct extinct_slow vss sky130_fd_pr__res_high_po w=0.35 l=20 ; 20 kohm, about 1 ns with the nmos gates
xrx_p extinct_b extinct_b_slow vss sky130_fd_pr__res_high_po w=0.35 l=20 ; 20 kohm, about 8 ns with the pmos gates

* fixed tank capacitance, split in two so that each node sees one bottom plate
xcf_p lc_p lc_n sky130_fd_pr__cap_mim_m3_1 w=17.8 l=17.8 ; fixed part of the 2.41 pF tank, sized on the extracted layout for tt near tune code 7
xcf_n lc_n lc_p sky130_fd_pr__cap_mim_m3_1 w=17.8 l=17.8 ; mirror of xcf_p

* tuning bank, binary, about 1% in frequency for the least step
xbank0 lc_p lc_n tune0 vdd vss rx_osc_tune_bit0
xbank1 lc_p lc_n tune1 vdd vss rx_osc_tune_bit1
xbank2 lc_p lc_n tune2 vdd vss rx_osc_tune_bit2
xbank3 lc_p lc_n tune3 vdd vss rx_osc_tune_bit3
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
