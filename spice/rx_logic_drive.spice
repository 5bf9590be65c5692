* rx_logic output drivers on kit standard cells
* The kit's sky130_fd_sc_hd.spice with the parallel fingers of each cell as one device with m (make
* rx_logic, layout/merge_fingers.py --cells): the same circuit as 78 devices instead of 372, which
* the transients evaluate every step (rtl/README.md).
.include ../build/rx_logic/sky130_fd_sc_hd_merged.spice

.subckt rx_logic_drive bias_en_logic quench_logic extinct_logic bit_logic_b bit_valid_logic_b locked_logic_b
+ code0_logic_b code1_logic_b code2_logic_b code3_logic_b code4_logic_b code5_logic_b code6_logic_b code7_logic_b clip_logic_b
+ bias_en bias_enb quench quench_b extinct extinct_b bit bit_valid locked
+ code0 code1 code2 code3 code4 code5 code6 code7 clip vdd vss

* bias enable
xbias_input bias_en_logic vss vss vdd vdd bias_en_p sky130_fd_sc_hd__clkbuf_4 ; 2 fF on the logic output, drives 48 fF
xbias_comp bias_en_p vss vss vdd vdd bias_enb sky130_fd_sc_hd__clkinv_16 ; 0.3 pF in under 0.5 ns at ss_cold
xbias_split bias_en_p vss vss vdd vdd bias_en_n sky130_fd_sc_hd__clkinv_4 ; fanout 4 into clkinv_16
xbias_true bias_en_n vss vss vdd vdd bias_en sky130_fd_sc_hd__clkinv_16 ; 0.3 pF in under 0.5 ns at ss_cold

* quench
xquench_input quench_logic vss vss vdd vdd quench_p sky130_fd_sc_hd__clkbuf_4 ; 2 fF on the logic output, drives 48 fF
xquench_comp quench_p vss vss vdd vdd quench_b sky130_fd_sc_hd__clkinv_16 ; 0.3 pF in under 0.5 ns at ss_cold
xquench_split quench_p vss vss vdd vdd quench_n sky130_fd_sc_hd__clkinv_4 ; fanout 4 into clkinv_16
xquench_true quench_n vss vss vdd vdd quench sky130_fd_sc_hd__clkinv_16 ; 0.3 pF in under 0.5 ns at ss_cold

* extinction
xextinct_input extinct_logic vss vss vdd vdd extinct_p sky130_fd_sc_hd__clkbuf_4 ; 2 fF on the logic output, drives 48 fF
xextinct_comp extinct_p vss vss vdd vdd extinct_b sky130_fd_sc_hd__clkinv_16 ; 0.3 pF in under 0.5 ns at ss_cold
xextinct_split extinct_p vss vss vdd vdd extinct_n sky130_fd_sc_hd__clkinv_4 ; fanout 4 into clkinv_16
xextinct_true extinct_n vss vss vdd vdd extinct sky130_fd_sc_hd__clkinv_16 ; 0.3 pF in under 0.5 ns at ss_cold

* wires to the analog blocks
cw_bias_en bias_en vss 5f ; estimated wire
cw_bias_enb bias_enb vss 5f ; estimated wire
cw_quench quench vss 5f ; estimated wire
cw_quench_b quench_b vss 5f ; estimated wire
cw_extinct extinct vss 5f ; estimated wire
cw_extinct_b extinct_b vss 5f ; estimated wire

* Decoder outputs to the macro pins. These and the code lines change a few times a packet at most, so each is
* one inverter on the logic's complement: the transients evaluate 24 devices fewer every step than with buf_2
* (12 % less CPU on 4 us of typ at tt), with the same output stage.
xbit bit_logic_b vss vss vdd vdd bit sky130_fd_sc_hd__inv_2 ; one stage on the complement, as buf_2's output stage
xbit_valid bit_valid_logic_b vss vss vdd vdd bit_valid sky130_fd_sc_hd__inv_2 ; one stage on the complement, as buf_2's output stage
xlocked locked_logic_b vss vss vdd vdd locked sky130_fd_sc_hd__inv_2 ; one stage on the complement, as buf_2's output stage
cw_bit bit vss 5f ; estimated wire
cw_bit_valid bit_valid vss 5f ; estimated wire
cw_locked locked vss 5f ; estimated wire

* regeneration code, to the leg switch gates of rx_osc (up to about 20 fF a line) and the macro pins
xcode0 code0_logic_b vss vss vdd vdd code0 sky130_fd_sc_hd__inv_2 ; one stage on the complement, as buf_2's output stage
xcode1 code1_logic_b vss vss vdd vdd code1 sky130_fd_sc_hd__inv_2 ; one stage on the complement, as buf_2's output stage
xcode2 code2_logic_b vss vss vdd vdd code2 sky130_fd_sc_hd__inv_2 ; one stage on the complement, as buf_2's output stage
xcode3 code3_logic_b vss vss vdd vdd code3 sky130_fd_sc_hd__inv_2 ; one stage on the complement, as buf_2's output stage
xcode4 code4_logic_b vss vss vdd vdd code4 sky130_fd_sc_hd__inv_2 ; one stage on the complement, as buf_2's output stage
xcode5 code5_logic_b vss vss vdd vdd code5 sky130_fd_sc_hd__inv_2 ; one stage on the complement, as buf_2's output stage
xcode6 code6_logic_b vss vss vdd vdd code6 sky130_fd_sc_hd__inv_2 ; one stage on the complement, as buf_2's output stage
xcode7 code7_logic_b vss vss vdd vdd code7 sky130_fd_sc_hd__inv_2 ; one stage on the complement, as buf_2's output stage
xclip clip_logic_b vss vss vdd vdd clip sky130_fd_sc_hd__inv_2 ; one stage on the complement, as buf_2's output stage
cw_code0 code0 vss 5f ; estimated wire
cw_code1 code1 vss 5f ; estimated wire
cw_code2 code2 vss 5f ; estimated wire
cw_code3 code3 vss 5f ; estimated wire
cw_code4 code4 vss 5f ; estimated wire
cw_code5 code5 vss 5f ; estimated wire
cw_code6 code6 vss 5f ; estimated wire
cw_code7 code7 vss 5f ; estimated wire
cw_clip clip vss 5f ; estimated wire

.ends
