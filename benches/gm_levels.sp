* rx_gm saturation margins across the tank common-mode range
.include spice/rx_gm.spice

ven bias_en 0 {vdd}
venb bias_enb 0 0

* lc_p at vdd - 0.62 (1.0 V at ss_cold), vdd - 0.45 and vdd
vddl vddl 0 {vdd}
ibl vddl ibl 10u
vrfl rfl 0 0
vlpl lc_pl 0 {vdd-0.62}
vlnl lc_nl 0 {vdd-0.62}
xlow rfl lc_pl lc_nl ibl bias_en bias_enb vddl 0 rx_gm

vddh vddh 0 {vdd}
ibh vddh ibh 10u
vrfh rfh 0 0
vlph lc_ph 0 {vdd-0.45}
vlnh lc_nh 0 {vdd-0.45}
xhigh rfh lc_ph lc_nh ibh bias_en bias_enb vddh 0 rx_gm

vddq vddq 0 {vdd}
ibq vddq ibq 10u
vrfq rfq 0 0
vlpq lc_pq 0 {vdd}
vlnq lc_nq 0 {vdd}
xquench rfq lc_pq lc_nq ibq bias_en bias_enb vddq 0 rx_gm

.control
op
let margin_m1_v = abs(@m.xlow.xm1.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xlow.xm1.msky130_fd_pr__nfet_01v8[vdsat])
let margin_m2_v = abs(@m.xlow.xm2.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xlow.xm2.msky130_fd_pr__nfet_01v8[vdsat])
let margin_m3_v = abs(@m.xlow.xm3.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.xlow.xm3.msky130_fd_pr__pfet_01v8_lvt[vdsat])
let margin_m3_high_v = abs(@m.xhigh.xm3.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.xhigh.xm3.msky130_fd_pr__pfet_01v8_lvt[vdsat])
let margin_mpr_v = abs(@m.xlow.xmpr.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.xlow.xmpr.msky130_fd_pr__pfet_01v8_lvt[vdsat])
let margin_mpc_v = abs(@m.xlow.xmpc.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.xlow.xmpc.msky130_fd_pr__pfet_01v8_lvt[vdsat])
let margin_mn_v = abs(@m.xlow.xmn.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xlow.xmn.msky130_fd_pr__nfet_01v8[vdsat])
let margin_mr1_v = abs(@m.xlow.xmr1.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xlow.xmr1.msky130_fd_pr__nfet_01v8[vdsat])
let margin_mr2_v = abs(@m.xlow.xmr2.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xlow.xmr2.msky130_fd_pr__nfet_01v8[vdsat])
let drain_m1_v = v(xlow.cs_drain)
let pgate_v = v(xlow.pgate)
let imbalance_low_ua = i(vlpl) * 1e6
let imbalance_high_ua = i(vlph) * 1e6
let quench_sink_ua = i(vlpq) * 1e6
let quench_drain_m1_v = v(xquench.cs_drain)
let dummy_off_v = v(lc_nl) - v(xlow.vcas)
print margin_m1_v margin_m2_v margin_m3_v margin_m3_high_v margin_mpr_v margin_mpc_v margin_mn_v margin_mr1_v margin_mr2_v
print drain_m1_v pgate_v imbalance_low_ua imbalance_high_ua quench_sink_ua quench_drain_m1_v dummy_off_v
.endc
.end
