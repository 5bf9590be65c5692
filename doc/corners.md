# Corners, crossings and mismatch

The specification's corners are tt (1.8 V, 27 C), ss_cold (1.62 V, 0 C, res and cap high) and ff_hot (1.98 V, 70 C, res and cap low). The crossings are ss_hot (ss, 1.62 V, 70 C), ff_cold (ff, 1.98 V, 0 C), ff_hot_low (ff, 1.62 V, 70 C), ss_passives_low (ss, 1.62 V, 0 C, res and cap low), ff_passives_high (ff, 1.98 V, 70 C, res and cap high). Every figure below is a simulation of the netlist that signoff/rx.toml names for each block (the extracted layout where a block has one, else the schematic); the noise added at the source is a .noise estimate. Runs are not part of CI. A section that names no commit comes from a run of the design of commit 84b56db (slicer loads of 46 and 50 kohm, the layout with the pair in common centroid); the commits after it that those runs met changed only documents, make corners itself and the startup bench's held-window run, which kept its timing. A section whose run is not in build/corners is kept as it was committed.

## Blocks at the crossings

Each block's shortest bench once at every crossing: tank, startup, noise, chain_level, chain_wake, env_cm_step, wake_phases, sleep, gm_block, gm_levels, gm_sleep, chain_droop.

Made by `python3 tools/corners.py crossings`, which ran `signoff sim build/corners/rx_corners.toml tank startup noise chain_level chain_wake env_cm_step wake_phases sleep gm_block gm_levels gm_sleep chain_droop --corner ss_hot,ff_cold,ff_hot_low,ss_passives_low,ff_passives_high -j 6 --out build/corners/crossings --samples 0` (exit code 1, 735 s of wall time).

Values by corner:

| Row | Unit | ss_hot | ff_cold | ff_hot_low | ss_passives_low | ff_passives_high |
|---|---|---|---|---|---|---|
| noise_figure | dB | 9.276 | 7.22 | 9.302 | 7.936 | 8.613 |
| tank_frequency_trimmed | % | 0.2288 | 0.4239 | 0.03403 | -0.5685 | -0.03906 |
| tank_frequency_untrimmed | % | -0.2589 | 0.4239 | 0.03403 | 4.371 | -3.987 |
| power_down_current | uA | 0.02638 | 0.0381 | 0.06434 | 0.02521 | 0.08107 |
| startup_code | code | 24 | 5 | 40 | 8 | 32 |
| startup_headroom | codes | 23 | 45 | 2 | 40 | 12 |
| cm_step_pulses | pulses | 0 | 0 | 0 | 0 | 0 |
| cm_step_release_pulses | pulses | 0 | 0 | 0 | 0 | 0 |
| slicing_level | V | 0.1093 | 0.092 | 0.118 | 0.09734 | 0.1116 |
| chain_quiet_pulses | pulses | 0 | 0 | 0 | 0 | 0 |
| chain_wake_edges | edges | 0 | 0 | 0 | 0 | 0 |
| calibration_hold |  | 1 | 1 | 1 | 1 | 1 |
| wake_edges | edges | 10 | 10 | 10 | 10 | 10 |
| operating_log_gain | nat | 3.654 | 3.94 | 3.742 | 4.498 | 3.376 |
| settled_amplitude | V | 0.2403 | 0.2102 | 0.2625 | 0.1981 | 0.2617 |

Rows as signoff judged them over these corners:

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| front-end noise figure at 433 MHz, tank and pair included (estimate from .noise) | at most 12 | 9.3023 | dB | ff_hot_low | 7.2198 | 9.3023 | met on the schematic |
| tank frequency error from 433 MHz after trim | at least -1.5, at most 1.5 | -0.5685 | % | ss_passives_low | -0.5685 | 0.42386 | met on the schematic |
| tank frequency error from 433 MHz at the middle tuning code, before trim (reported) | no limit | -0.25888 | % | ss_hot | -3.9868 | 4.3712 | measured on the schematic (stretch) |
| power-down supply current | at most 1 | 0.081072 | uA | ff_passives_high | 0.025206 | 0.081072 | met on the schematic |
| lowest regeneration code at which the pair overcomes the tank loss | at least 1 | 5 | code | ff_cold | 5 | 40 | met on the schematic |
| regeneration codes left above the calibrated operating code | at least 0 | 2 | codes | ff_hot_low | 2 | 45 | met on the schematic |
| data pulses from a 0.5 V common-mode step on the tank and a 1.62 to 1.98 V supply step, no carrier (rx_buf, rx_env, rx_slice) | at most 0 | 0 | pulses | ss_hot | 0 | 0 | met on the schematic |
| data pulses when the tank's common-mode step falls on the window edge, where the offset storage is released (rx_buf, rx_env, rx_slice) | at most 0 | 0 | pulses | ss_hot | 0 | 0 | met on the schematic |
| tank amplitude (differential peak) at which data rises, slow ramp; the bounds are 0.22 nat either side of 0.1 V | at least 0.08, at most 0.125 | 0.11797 | V | ff_hot_low | 0.092003 | 0.11797 | met on the schematic |
| data pulses of the detection chain with the tank quiet | at most 0 | 0 | pulses | ss_hot | 0 | 0 | met on the schematic |
| data edges of the detection chain and its bias from enable to the first window, no carrier | at most 0 | 0 | edges | ss_hot | 0 | 0 | met on the schematic |
| quench and extinct stay released while clk is stopped low in the window, 21 us (calibration) | at least 1 | 1 |  | ss_hot | 1 | 1 | met on the schematic |
| rising clk edges from en to the first settle phase | at least 10, at most 10 | 10 | edges | ss_hot | 10 | 10 | met on the schematic |
| small-signal log gain over the window at the start-up code plus the datasheet offset | at least 3.5, at most 4.3 | 4.4978 | nat | ss_passives_low | 3.3764 | 4.4978 | missed on the schematic |
| settled differential amplitude at the operating code, window held open: at least twice the slicing level | at least 0.2 | 0.19807 | V | ss_passives_low | 0.19807 | 0.26249 | missed on the schematic |

Figures as each bench printed them:

```
noise ss_hot: nf_db=9.276, input_density_nv=2.6315, startup_code=24, tune_code=6
noise ff_cold: nf_db=7.2198, input_density_nv=2.0433, startup_code=5, tune_code=7
noise ff_hot_low: nf_db=9.3023, input_density_nv=2.6393, startup_code=40, tune_code=7
noise ss_passives_low: nf_db=7.9365, input_density_nv=2.221, startup_code=8, tune_code=12
noise ff_passives_high: nf_db=8.6129, input_density_nv=2.4424, startup_code=32, tune_code=2
tank ss_hot: trimmed_error_pct=0.22878, untrimmed_error_pct=-0.25888, tune_code=6, lowest_mhz=404.44, highest_mhz=453.9, step_pct=2.1892
tank ff_cold: trimmed_error_pct=0.42386, untrimmed_error_pct=0.42386, tune_code=7, lowest_mhz=406.73, highest_mhz=457.46, step_pct=2.2326
tank ff_hot_low: trimmed_error_pct=0.034029, untrimmed_error_pct=0.034029, tune_code=7, lowest_mhz=405.38, highest_mhz=455.47, step_pct=2.2123
tank ss_passives_low: trimmed_error_pct=-0.5685, untrimmed_error_pct=4.3712, tune_code=12, lowest_mhz=424.54, highest_mhz=473.04, step_pct=2.2066
tank ff_passives_high: trimmed_error_pct=-0.039055, untrimmed_error_pct=-3.9868, tune_code=2, lowest_mhz=387.81, highest_mhz=439.09, step_pct=2.1919
sleep ss_hot: idd_sleep_ua=0.026376
sleep ff_cold: idd_sleep_ua=0.038104
sleep ff_hot_low: idd_sleep_ua=0.064339
sleep ss_passives_low: idd_sleep_ua=0.025206
sleep ff_passives_high: idd_sleep_ua=0.081072
startup ss_hot: first_code=24, tune_code=6, critical_tail_ua=132.12, lsb_nat=0.32578, calibrated_code=27, calibrated_above_first=3, offset_codes=13, codes_above=23, gain_code=40, log_gain_nat=3.6539, settled_amplitude_v=0.24034, data_high_when_settled=1
startup ff_cold: first_code=5, tune_code=7, critical_tail_ua=107.16, lsb_nat=0.27882, calibrated_code=8, calibrated_above_first=3, offset_codes=10, codes_above=45, gain_code=18, log_gain_nat=3.9398, settled_amplitude_v=0.21024, data_high_when_settled=1
startup ff_hot_low: first_code=40, tune_code=7, critical_tail_ua=164.95, lsb_nat=0.23317, calibrated_code=44, calibrated_above_first=4, offset_codes=17, codes_above=2, gain_code=61, log_gain_nat=3.7421, settled_amplitude_v=0.26249, data_high_when_settled=1
startup ss_passives_low: first_code=8, tune_code=12, critical_tail_ua=102.34, lsb_nat=0.49084, calibrated_code=12, calibrated_above_first=4, offset_codes=11, codes_above=40, gain_code=23, log_gain_nat=4.4978, settled_amplitude_v=0.19807, data_high_when_settled=1
startup ff_passives_high: first_code=32, tune_code=2, critical_tail_ua=161.09, lsb_nat=0.22741, calibrated_code=36, calibrated_above_first=4, offset_codes=15, codes_above=12, gain_code=51, log_gain_nat=3.3764, settled_amplitude_v=0.26166, data_high_when_settled=1
env_cm_step ss_hot: cm_env_peak=0.0028424, cm_split_rest=0.059909, cm_split_low=0.038098, cm_data_max=7.038e-06, cm_pulses=0, cm_env_peak_mv=2.8424, cm_split_rest_mv=59.909, cm_split_low_mv=38.098, supply_env_peak=0.0026661, supply_split_rest=0.060211, supply_split_low=0.041801, supply_data_max=4.517e-05, supply_pulses=0, supply_env_peak_mv=2.6661, supply_split_rest_mv=60.211, supply_split_low_mv=41.801, release_env_peak=0.0028425, release_split_rest=0.059949, release_split_low=0.038072, release_data_max=7.0381e-06, release_pulses=0, release_env_peak_mv=2.8425, release_split_rest_mv=59.949, release_split_low_mv=38.072, pulses=0
env_cm_step ff_cold: cm_env_peak=0.0022968, cm_split_rest=0.061893, cm_split_low=0.038835, cm_data_max=1.5782e-05, cm_pulses=0, cm_env_peak_mv=2.2967, cm_split_rest_mv=61.893, cm_split_low_mv=38.835, supply_env_peak=0.0044424, supply_split_rest=0.059362, supply_split_low=0.020929, supply_data_max=2.4397e-05, supply_pulses=0, supply_env_peak_mv=4.4424, supply_split_rest_mv=59.362, supply_split_low_mv=20.929, release_env_peak=0.0022967, release_split_rest=0.06194, release_split_low=0.038845, release_data_max=1.5782e-05, release_pulses=0, release_env_peak_mv=2.2967, release_split_rest_mv=61.94, release_split_low_mv=38.845, pulses=0
env_cm_step ff_hot_low: cm_env_peak=0.0026928, cm_split_rest=0.062309, cm_split_low=0.040288, cm_data_max=1.3367e-05, cm_pulses=0, cm_env_peak_mv=2.6928, cm_split_rest_mv=62.309, cm_split_low_mv=40.288, supply_env_peak=0.0020335, supply_split_rest=0.062782, supply_split_low=0.047523, supply_data_max=3.7518e-05, supply_pulses=0, supply_env_peak_mv=2.0335, supply_split_rest_mv=62.782, supply_split_low_mv=47.523, release_env_peak=0.0026928, release_split_rest=0.062353, release_split_low=0.040289, release_data_max=1.3367e-05, release_pulses=0, release_env_peak_mv=2.6928, release_split_rest_mv=62.353, release_split_low_mv=40.289, pulses=0
env_cm_step ss_passives_low: cm_env_peak=0.0023669, cm_split_rest=0.048474, cm_split_low=0.032551, cm_data_max=4.7833e-06, cm_pulses=0, cm_env_peak_mv=2.3669, cm_split_rest_mv=48.474, cm_split_low_mv=32.551, supply_env_peak=0.0024856, supply_split_rest=0.048547, supply_split_low=0.033216, supply_data_max=4.033e-05, supply_pulses=0, supply_env_peak_mv=2.4856, supply_split_rest_mv=48.547, supply_split_low_mv=33.216, release_env_peak=0.0023669, release_split_rest=0.048475, release_split_low=0.032569, release_data_max=4.7874e-06, release_pulses=0, release_env_peak_mv=2.3669, release_split_rest_mv=48.475, release_split_low_mv=32.569, pulses=0
env_cm_step ff_passives_high: cm_env_peak=0.002396, cm_split_rest=0.073782, cm_split_low=0.050354, cm_data_max=1.6475e-05, cm_pulses=0, cm_env_peak_mv=2.396, cm_split_rest_mv=73.782, cm_split_low_mv=50.354, supply_env_peak=0.0016303, supply_split_rest=0.072382, supply_split_low=0.060087, supply_data_max=3.7282e-05, supply_pulses=0, supply_env_peak_mv=1.6303, supply_split_rest_mv=72.382, supply_split_low_mv=60.087, release_env_peak=0.0023959, release_split_rest=0.074157, release_split_low=0.050363, release_data_max=1.6478e-05, release_pulses=0, release_env_peak_mv=2.3959, release_split_rest_mv=74.157, release_split_low_mv=50.363, pulses=0
chain_level ss_hot: t_ramp=1.9835e-06, slicing_level_v=0.10934, t_growth=4.7595e-07, t_release=5.5502e-07, amp_at_edge_v=0.2248, delay_ns=30.074, growth_pulses=1, release_ns=55.022, quiet_data_max=3.344e-06, i_buf=-0.00013211, i_env=-3.9567e-05, i_slice=-9.6622e-05, quiet_pulses=0, buf_current_ua=132.11, env_current_ua=39.567, slice_current_ua=96.622, chain_current_ua=268.3, pd_high_data=2.2192e-09, pd_high=-1.3172e-11, pd_high_env=-9.6824e-12, pd_high_slice=-1.0793e-10, pd_high_na=0.13079, pd_low=-1.3172e-11, pd_low_env=-9.6824e-12, pd_low_slice=-1.0793e-10, pd_low_na=0.13079
chain_level ff_cold: t_ramp=1.5501e-06, slicing_level_v=0.092003, t_growth=4.6611e-07, t_release=5.5659e-07, amp_at_edge_v=0.17755, delay_ns=27.431, growth_pulses=1, release_ns=56.591, quiet_data_max=1.2285e-05, i_buf=-0.0001402, i_env=-3.9166e-05, i_slice=-9.9644e-05, quiet_pulses=0, buf_current_ua=140.2, env_current_ua=39.166, slice_current_ua=99.644, chain_current_ua=279.01, pd_high_data=1.2048e-09, pd_high=-4.5101e-11, pd_high_env=-1.004e-11, pd_high_slice=-9.9107e-11, pd_high_na=0.15425, pd_low=-4.5101e-11, pd_low_env=-1.004e-11, pd_low_slice=-9.9107e-11, pd_low_na=0.15425
chain_level ff_hot_low: t_ramp=2.1993e-06, slicing_level_v=0.11797, t_growth=4.7822e-07, t_release=5.5226e-07, amp_at_edge_v=0.23733, delay_ns=29.168, growth_pulses=1, release_ns=52.256, quiet_data_max=9.3485e-06, i_buf=-0.00013523, i_env=-3.8989e-05, i_slice=-9.7505e-05, quiet_pulses=0, buf_current_ua=135.23, env_current_ua=38.989, slice_current_ua=97.505, chain_current_ua=271.72, pd_high_data=2.0414e-09, pd_high=-2.1033e-11, pd_high_env=-1.0041e-11, pd_high_slice=-2.8755e-09, pd_high_na=2.9066, pd_low=-2.1033e-11, pd_low_env=-1.0041e-11, pd_low_slice=-2.8755e-09, pd_low_na=2.9066
chain_level ss_passives_low: t_ramp=1.6834e-06, slicing_level_v=0.097335, t_growth=4.6728e-07, t_release=5.4812e-07, amp_at_edge_v=0.1826, delay_ns=26.251, growth_pulses=1, release_ns=48.119, quiet_data_max=2.1701e-06, i_buf=-0.00012567, i_env=-3.9663e-05, i_slice=-9.4545e-05, quiet_pulses=0, buf_current_ua=125.67, env_current_ua=39.663, slice_current_ua=94.545, chain_current_ua=259.88, pd_high_data=1.5567e-09, pd_high=-7.6635e-12, pd_high_env=-7.8257e-12, pd_high_slice=-3.3755e-11, pd_high_na=0.049244, pd_low=-7.6635e-12, pd_low_env=-7.8257e-12, pd_low_slice=-3.3755e-11, pd_low_na=0.049244
chain_level ff_passives_high: t_ramp=2.0396e-06, slicing_level_v=0.11158, t_growth=4.7792e-07, t_release=5.5951e-07, amp_at_edge_v=0.23565, delay_ns=31.193, growth_pulses=1, release_ns=59.508, quiet_data_max=1.8238e-05, i_buf=-0.0001454, i_env=-3.9038e-05, i_slice=-0.00010107, quiet_pulses=0, buf_current_ua=145.4, env_current_ua=39.038, slice_current_ua=101.07, chain_current_ua=285.51, pd_high_data=2.0329e-09, pd_high=-5.8328e-11, pd_high_env=-1.242e-11, pd_high_slice=-3.1557e-09, pd_high_na=3.2264, pd_low=-5.8328e-11, pd_low_env=-1.242e-11, pd_low_slice=-3.1557e-09, pd_low_na=3.2264
chain_wake ss_hot: wake_env_peak=0.022615, wake_env_low=-0.0040648, wake_split_low=0.061145, window_split=0.061612, wake_data_max=7.9284e-06, wake_edges=0, wake_env_peak_mv=22.615, wake_env_low_mv=-4.0648, wake_split_low_mv=61.145, window_split_mv=61.612
chain_wake ff_cold: wake_env_peak=0.014119, wake_env_low=-0.002789, wake_split_low=0.066297, window_split=0.06532, wake_data_max=7.5698e-06, wake_edges=0, wake_env_peak_mv=14.119, wake_env_low_mv=-2.789, wake_split_low_mv=66.297, window_split_mv=65.32
chain_wake ff_hot_low: wake_env_peak=0.013716, wake_env_low=-0.0039468, wake_split_low=0.06499, window_split=0.065871, wake_data_max=4.7893e-06, wake_edges=0, wake_env_peak_mv=13.716, wake_env_low_mv=-3.9468, wake_split_low_mv=64.99, window_split_mv=65.871
chain_wake ss_passives_low: wake_env_peak=0.033678, wake_env_low=-0.0029675, wake_split_low=0.048794, window_split=0.048864, wake_data_max=6.6537e-06, wake_edges=0, wake_env_peak_mv=33.678, wake_env_low_mv=-2.9675, wake_split_low_mv=48.794, window_split_mv=48.864
chain_wake ff_passives_high: wake_env_peak=0.012299, wake_env_low=-0.0031596, wake_split_low=0.079915, window_split=0.081295, wake_data_max=6.0181e-06, wake_edges=0, wake_env_peak_mv=12.299, wake_env_low_mv=-3.1596, wake_split_low_mv=79.915, window_split_mv=81.295
wake_phases ss_hot: down_bias_en=1.0451e-08, down_quench=1.62, down_extinct=1.62, t_en=1.1001e-06, t_bias=1.5511e-06, t_settle=3.5512e-06, t_window=3.8012e-06, t_extinction=4.0512e-06, t_quench=4.0512e-06, t_next=4.5512e-06, t_settle5=7.5512e-06, t_window5=7.8012e-06, t_extinction5=8.0512e-06, t_next5=8.5512e-06, t_stop=8.9251e-06, t_window6=8.8012e-06, t_off=3e-05, stopped_quench_max=1.0451e-08, stopped_extinct_max=2.381e-08, stopped_quench_b_min=1.62, stopped_extinct_b_min=1.62, off_bias_en=6.7405e-06, off_bias_enb=1.62, off_quench=1.62, off_extinct=1.62, edge_bias_en=1.3357e-10, edge_bias_enb=1.5146e-10, edge_quench_fall=3.2088e-10, edge_quench_rise=3.0066e-10, edge_quench_b_rise=3.1073e-10 and 24 more
wake_phases ff_cold: down_bias_en=1.9997e-08, down_quench=1.98, down_extinct=1.98, t_en=1.1001e-06, t_bias=1.5509e-06, t_settle=3.5509e-06, t_window=3.8009e-06, t_extinction=4.0509e-06, t_quench=4.0509e-06, t_next=4.5509e-06, t_settle5=7.5509e-06, t_window5=7.8009e-06, t_extinction5=8.0509e-06, t_next5=8.5509e-06, t_stop=8.9251e-06, t_window6=8.8009e-06, t_off=3e-05, stopped_quench_max=1.9997e-08, stopped_extinct_max=3.897e-08, stopped_quench_b_min=1.98, stopped_extinct_b_min=1.98, off_bias_en=2.1627e-06, off_bias_enb=1.98, off_quench=1.98, off_extinct=1.98, edge_bias_en=7.823e-11, edge_bias_enb=8.1643e-11, edge_quench_fall=1.4954e-10, edge_quench_rise=1.8008e-10, edge_quench_b_rise=1.8293e-10 and 24 more
wake_phases ff_hot_low: down_bias_en=4.9939e-08, down_quench=1.62, down_extinct=1.62, t_en=1.1001e-06, t_bias=1.551e-06, t_settle=3.551e-06, t_window=3.801e-06, t_extinction=4.051e-06, t_quench=4.051e-06, t_next=4.551e-06, t_settle5=7.551e-06, t_window5=7.801e-06, t_extinction5=8.051e-06, t_next5=8.551e-06, t_stop=8.9251e-06, t_window6=8.801e-06, t_off=3e-05, stopped_quench_max=4.9939e-08, stopped_extinct_max=9.9717e-08, stopped_quench_b_min=1.62, stopped_extinct_b_min=1.62, off_bias_en=4.7865e-06, off_bias_enb=1.62, off_quench=1.62, off_extinct=1.62, edge_bias_en=1.0068e-10, edge_bias_enb=1.0642e-10, edge_quench_fall=1.9997e-10, edge_quench_rise=2.2598e-10, edge_quench_b_rise=2.3091e-10 and 24 more
wake_phases ss_passives_low: down_bias_en=8.4735e-09, down_quench=1.62, down_extinct=1.62, t_en=1.1001e-06, t_bias=1.5511e-06, t_settle=3.5512e-06, t_window=3.8012e-06, t_extinction=4.0512e-06, t_quench=4.0512e-06, t_next=4.5512e-06, t_settle5=7.5512e-06, t_window5=7.8012e-06, t_extinction5=8.0512e-06, t_next5=8.5512e-06, t_stop=8.9251e-06, t_window6=8.8012e-06, t_off=3e-05, stopped_quench_max=8.4735e-09, stopped_extinct_max=2.7255e-08, stopped_quench_b_min=1.62, stopped_extinct_b_min=1.62, off_bias_en=-3.9757e-06, off_bias_enb=1.62, off_quench=1.62, off_extinct=1.62, edge_bias_en=1.4033e-10, edge_bias_enb=1.422e-10, edge_quench_fall=2.8675e-10, edge_quench_rise=3.2935e-10, edge_quench_b_rise=3.3827e-10 and 24 more
wake_phases ff_passives_high: down_bias_en=8.675e-08, down_quench=1.98, down_extinct=1.98, t_en=1.1001e-06, t_bias=1.5509e-06, t_settle=3.5509e-06, t_window=3.8009e-06, t_extinction=4.0509e-06, t_quench=4.0509e-06, t_next=4.5509e-06, t_settle5=7.5509e-06, t_window5=7.8009e-06, t_extinction5=8.0509e-06, t_next5=8.551e-06, t_stop=8.9251e-06, t_window6=8.8009e-06, t_off=3e-05, stopped_quench_max=8.675e-08, stopped_extinct_max=1.5041e-07, stopped_quench_b_min=1.98, stopped_extinct_b_min=1.98, off_bias_en=-7.0875e-06, off_bias_enb=1.98, off_quench=1.98, off_extinct=1.98, edge_bias_en=8.0656e-11, edge_bias_enb=8.8301e-11, edge_quench_fall=1.6714e-10, edge_quench_rise=1.8058e-10, edge_quench_b_rise=1.8403e-10 and 24 more
gm_block ss_hot: supply_ma=0.66831, imbalance_ua=-8.7648, gm_ms=10.22, gm_pin_ms=9.1193, cout_p_ff=292.49, cout_n_ff=296.11, gout_us=83.829, gdiff_us=22.013, tank_load_pct=3.9623, isolation_db=87.79, input_noise_nv=2.09, excess_noise=5.4547
gm_block ff_cold: supply_ma=0.68766, imbalance_ua=-27.604, gm_ms=11.305, gm_pin_ms=10.091, cout_p_ff=247.8, cout_n_ff=250.1, gout_us=89.335, gdiff_us=23.046, tank_load_pct=4.1483, isolation_db=87.448, input_noise_nv=1.6305, excess_noise=3.3198
gm_block ff_hot_low: supply_ma=0.68016, imbalance_ua=-7.8639, gm_ms=9.5332, gm_pin_ms=8.5178, cout_p_ff=256.78, cout_n_ff=261.72, gout_us=87.114, gdiff_us=22.543, tank_load_pct=4.0577, isolation_db=86.882, input_noise_nv=2.0938, excess_noise=5.4745
gm_block ss_passives_low: supply_ma=0.65702, imbalance_ua=-9.9423, gm_ms=11.545, gm_pin_ms=10.132, cout_p_ff=289.09, cout_n_ff=290.04, gout_us=87.368, gdiff_us=22.857, tank_load_pct=4.1143, isolation_db=88.011, input_noise_nv=1.7526, excess_noise=3.8358
gm_block ff_passives_high: supply_ma=0.6962, imbalance_ua=-26.677, gm_ms=10.212, gm_pin_ms=9.2335, cout_p_ff=250.75, cout_n_ff=253.82, gout_us=86.773, gdiff_us=22.433, tank_load_pct=4.0379, isolation_db=87.155, input_noise_nv=1.9781, excess_noise=4.8861
gm_levels ss_hot: margin_m1_v=0.2762, margin_m2_v=0.56416, margin_m3_v=0.34979, margin_m3_high_v=0.18011, margin_mpr_v=0.34909, margin_mpc_v=0.22323, margin_mn_v=0.65513, margin_mr1_v=0.2715, margin_mr2_v=0.23604, drain_m1_v=0.34105, pgate_v=0.86095, imbalance_low_ua=-7.5646, imbalance_high_ua=-20.081, quench_sink_ua=-619.37, quench_drain_m1_v=0.34904, dummy_off_v=-0.12719
gm_levels ff_cold: margin_m1_v=0.32996, margin_m2_v=0.91008, margin_m3_v=0.36716, margin_m3_high_v=0.19736, margin_mpr_v=0.75036, margin_mpc_v=0.55558, margin_mn_v=1.1143, margin_mr1_v=0.31997, margin_mr2_v=0.18877, drain_m1_v=0.3757, pgate_v=1.2786, imbalance_low_ua=-26.214, imbalance_high_ua=-40.001, quench_sink_ua=-656.45, quench_drain_m1_v=0.38295, dummy_off_v=0.18907
gm_levels ff_hot_low: margin_m1_v=0.30993, margin_m2_v=0.5375, margin_m3_v=0.32586, margin_m3_high_v=0.15613, margin_mpr_v=0.38722, margin_mpc_v=0.19201, margin_mn_v=0.81432, margin_mr1_v=0.30303, margin_mr2_v=0.13413, drain_m1_v=0.37034, pgate_v=1.0142, imbalance_low_ua=-6.5017, imbalance_high_ua=-20.965, quench_sink_ua=-631.05, quench_drain_m1_v=0.37842, dummy_off_v=-0.13322
gm_levels ss_passives_low: margin_m1_v=0.22398, margin_m2_v=0.64673, margin_m3_v=0.39042, margin_m3_high_v=0.22072, margin_mpr_v=0.40373, margin_mpc_v=0.3065, margin_mn_v=0.59572, margin_mr1_v=0.2205, margin_mr2_v=0.36732, drain_m1_v=0.27739, pgate_v=0.76511, imbalance_low_ua=-8.6712, imbalance_high_ua=-21.004, quench_sink_ua=-611.75, quench_drain_m1_v=0.28499, dummy_off_v=-0.084539
gm_levels ff_passives_high: margin_m1_v=0.38622, margin_m2_v=0.82123, margin_m3_v=0.32556, margin_m3_high_v=0.15579, margin_mpr_v=0.68707, margin_mpc_v=0.4639, margin_mn_v=1.1739, margin_mr1_v=0.37288, margin_mr2_v=0.057106, drain_m1_v=0.44588, pgate_v=1.3738, imbalance_low_ua=-25.35, imbalance_high_ua=-39.635, quench_sink_ua=-661.47, quench_drain_m1_v=0.45307, dummy_off_v=0.13898
gm_sleep ss_hot: raw_sleep_vss=-6.6249e-11, raw_sleep_mid=1.1829e-09, raw_sleep_vdd=3.9039e-09, raw_inject_vss=-1.4156e-10, raw_inject_mid=-1.5684e-09, raw_inject_vdd=-4.464e-09, raw_active=-0.00066831, raw_lc_p_active=-8.7648e-06, settled=2.442e-05, sleep_vss_na=0.066249, sleep_mid_na=-1.1829, sleep_vdd_na=-3.9039, inject_vss_na=-0.14156, inject_mid_na=-1.5684, inject_vdd_na=-4.464, active_ua=668.31, lc_p_active_ua=-8.7648, wake_us=1.4101
gm_sleep ff_cold: raw_sleep_vss=-6.5725e-11, raw_sleep_mid=-5.9636e-11, raw_sleep_vdd=3.4288e-09, raw_inject_vss=-3.2821e-11, raw_inject_mid=-7.9868e-11, raw_inject_vdd=-3.6676e-09, raw_active=-0.00068766, raw_lc_p_active=-2.7604e-05, settled=2.4441e-05, sleep_vss_na=0.065725, sleep_mid_na=0.059636, sleep_vdd_na=-3.4288, inject_vss_na=-0.032821, inject_mid_na=-0.079868, inject_vdd_na=-3.6676, active_ua=687.66, lc_p_active_ua=-27.604, wake_us=1.4306
gm_sleep ff_hot_low: raw_sleep_vss=-2.5935e-08, raw_sleep_mid=-2.3233e-08, raw_sleep_vdd=-1.9598e-09, raw_inject_vss=2.3588e-08, raw_inject_mid=2.0484e-08, raw_inject_vdd=-8.4633e-09, raw_active=-0.00068016, raw_lc_p_active=-7.8639e-06, settled=2.4644e-05, sleep_vss_na=25.935, sleep_mid_na=23.233, sleep_vdd_na=1.9598, inject_vss_na=23.588, inject_mid_na=20.484, inject_vdd_na=-8.4633, active_ua=680.16, lc_p_active_ua=-7.8639, wake_us=1.6338
gm_sleep ss_passives_low: raw_sleep_vss=8.1939e-12, raw_sleep_mid=5.4042e-10, raw_sleep_vdd=3.6995e-09, raw_inject_vss=-1.7808e-11, raw_inject_mid=-5.6925e-10, raw_inject_vdd=-3.7949e-09, raw_active=-0.00065702, raw_lc_p_active=-9.9423e-06, settled=2.4143e-05, sleep_vss_na=-0.0081939, sleep_mid_na=-0.54042, sleep_vdd_na=-3.6995, inject_vss_na=-0.017808, inject_mid_na=-0.56925, inject_vdd_na=-3.7949, active_ua=657.02, lc_p_active_ua=-9.9423, wake_us=1.1331
gm_sleep ff_passives_high: raw_sleep_vss=-2.8036e-08, raw_sleep_mid=-2.4664e-08, raw_sleep_vdd=-2.1081e-09, raw_inject_vss=2.5543e-08, raw_inject_mid=2.1711e-08, raw_inject_vdd=-9.1349e-09, raw_active=-0.0006962, raw_lc_p_active=-2.6677e-05, settled=2.4876e-05, sleep_vss_na=28.036, sleep_mid_na=24.664, sleep_vdd_na=2.1081, inject_vss_na=25.543, inject_mid_na=21.711, inject_vdd_na=-9.1349, active_ua=696.2, lc_p_active_ua=-26.677, wake_us=1.8658
chain_droop ss_hot: t_ramp=2.1986e-05, early_max=2.2385e-09, held_level_v=0.10942
chain_droop ff_cold: t_ramp=2.155e-05, early_max=1.7913e-09, held_level_v=0.091984
chain_droop ff_hot_low: t_ramp=2.2209e-05, early_max=2.05e-09, held_level_v=0.11837
chain_droop ss_passives_low: t_ramp=2.1685e-05, early_max=1.5849e-09, held_level_v=0.097398
chain_droop ff_passives_high: t_ramp=2.2047e-05, early_max=2.4837e-09, held_level_v=0.11188
```

## Receiver from enable

The whole receiver from enable, pattern 10 at -60 dBm (decode) and pattern 01 at -70 dBm (typ), with its own trim search at each corner and crossing.

Made by `python3 tools/corners.py receiver` on commit c8297c8, which ran `signoff sim build/corners/rx_corners.toml decode typ --corner tt,ss_cold,ff_hot,ss_hot,ff_cold,ff_hot_low,ss_passives_low,ff_passives_high -j 8 --out build/corners/receiver --samples 0` (exit code 0, 967 s of wall time).

Values by corner:

| Row | Unit | tt | ss_cold | ff_hot | ss_hot | ff_cold | ff_hot_low | ss_passives_low | ff_passives_high |
|---|---|---|---|---|---|---|---|---|---|
| decode_bit_errors | bits | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 |
| decode_first_pulse | us | 2.769 | 2.764 | 2.782 | 2.783 | 2.76 | 2.788 | 2.762 | 2.783 |
| typical_bit_errors | bits | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 |
| decode_wake_edges | edges | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 |

Rows as signoff judged them over these corners:

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| pattern 10 at -60 dBm from enable: bit errors (whole circuit on transistors) | at most 0 | 0 | bits | tt | 0 | 0 | met on the schematic |
| pattern 10 at -60 dBm: first correct pulse after enable | at most 10 | 2.7879 | us | ff_hot_low | 2.7595 | 2.7879 | met on the schematic |
| pattern 01 at -70 dBm at typical, from enable: bit errors (whole circuit on transistors) | at most 0 | 0 | bits | tt | 0 | 0 | met on the schematic |
| data edges from enable to the first window, pattern 10 at -60 dBm (whole circuit on transistors) | at most 0 | 0 | edges | tt | 0 | 0 | met on the schematic |

Figures as each bench printed them:

```
decode tt: bit_errors=0, pulses=10, wrong_pulses=0, missed_pulses=0, wake_edges=0, tune_code=7, gain_code=26, first_pulse_us=2.7686
decode ss_cold: bit_errors=0, pulses=10, wrong_pulses=0, missed_pulses=0, wake_edges=0, tune_code=2, gain_code=27, first_pulse_us=2.7643
decode ff_hot: bit_errors=0, pulses=10, wrong_pulses=0, missed_pulses=0, wake_edges=0, tune_code=12, gain_code=44, first_pulse_us=2.782
decode ss_hot: bit_errors=0, pulses=10, wrong_pulses=0, missed_pulses=0, wake_edges=0, tune_code=6, gain_code=40, first_pulse_us=2.7834
decode ff_cold: bit_errors=0, pulses=10, wrong_pulses=0, missed_pulses=0, wake_edges=0, tune_code=7, gain_code=18, first_pulse_us=2.7595
decode ff_hot_low: bit_errors=0, pulses=10, wrong_pulses=0, missed_pulses=0, wake_edges=0, tune_code=7, gain_code=61, first_pulse_us=2.7879
decode ss_passives_low: bit_errors=0, pulses=10, wrong_pulses=0, missed_pulses=0, wake_edges=0, tune_code=12, gain_code=23, first_pulse_us=2.7616
decode ff_passives_high: bit_errors=0, pulses=10, wrong_pulses=0, missed_pulses=0, wake_edges=0, tune_code=2, gain_code=51, first_pulse_us=2.7825
typ tt: bit_errors=0, pulses=10, wrong_pulses=0, missed_pulses=0, wake_edges=0, tune_code=7, gain_code=26, first_pulse_us=7.8316
typ ss_cold: bit_errors=0, pulses=10, wrong_pulses=0, missed_pulses=0, wake_edges=0, tune_code=2, gain_code=27, first_pulse_us=7.8311
typ ff_hot: bit_errors=0, pulses=10, wrong_pulses=0, missed_pulses=0, wake_edges=0, tune_code=12, gain_code=44, first_pulse_us=7.8497
typ ss_hot: bit_errors=0, pulses=10, wrong_pulses=0, missed_pulses=0, wake_edges=0, tune_code=6, gain_code=40, first_pulse_us=7.8503
typ ff_cold: bit_errors=0, pulses=10, wrong_pulses=0, missed_pulses=0, wake_edges=0, tune_code=7, gain_code=18, first_pulse_us=7.8223
typ ff_hot_low: bit_errors=0, pulses=10, wrong_pulses=0, missed_pulses=0, wake_edges=0, tune_code=7, gain_code=61, first_pulse_us=7.8557
typ ss_passives_low: bit_errors=0, pulses=10, wrong_pulses=0, missed_pulses=0, wake_edges=0, tune_code=12, gain_code=23, first_pulse_us=7.8266
typ ff_passives_high: bit_errors=0, pulses=10, wrong_pulses=0, missed_pulses=0, wake_edges=0, tune_code=2, gain_code=51, first_pulse_us=7.8606
```

## Packets decoded on chip

The packet decoded on chip by rx_decode in the 20/80 coding (preamble 11, payload 01, -70 dBm; packet_2080) and in Manchester with a carrier of -10 dBm, which lifts data late in the extinction (packet_strong), at tt, ss_cold and ff_hot.

Made by `python3 tools/corners.py decoder` on commit 3cea547-dirty, which ran `signoff sim build/corners/rx_corners.toml packet_2080 packet_strong --corner tt,ss_cold,ff_hot -j 6 --out build/corners/decoder --samples 0` (exit code 0, 1103 s of wall time).

Values by corner:

| Row | Unit | tt | ss_cold | ff_hot |
|---|---|---|---|---|
| corners_packet_2080_errors | bits | 0 | 0 | 0 |
| corners_packet_2080_lock | bits | 0.9501 | 0.9501 | 0.9501 |
| corners_packet_strong_errors | bits | 0 | 0 | 0 |
| corners_packet_strong_lock | bits | 1.65 | 1.65 | 1.65 |

Rows as signoff judged them over these corners:

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| payload bit errors on chip, 20/80 coding, preamble 11 and payload 01 at -70 dBm | at most 0 | 0 | bits | tt | 0 | 0 | met on the schematic |
| bits to locked, 20/80 coding | at most 2 | 0.95009 | bits | ss_cold | 0.95008 | 0.95009 | met on the schematic |
| payload bit errors on chip, preamble 10 and payload 01 at -10 dBm | at most 0 | 0 | bits | tt | 0 | 0 | met on the schematic |
| bits to locked at -10 dBm | at most 2 | 1.6501 | bits | ss_cold | 1.6501 | 1.6501 | met on the schematic |

Figures as each bench printed them:

```
packet_2080 tt: payload_errors=0, pulse_bit_errors=0, wrong_pulses=0, missed_pulses=0, tune_code=7, gain_code=26, lock_bits=0.95008
packet_2080 ss_cold: payload_errors=0, pulse_bit_errors=0, wrong_pulses=0, missed_pulses=0, tune_code=2, gain_code=27, lock_bits=0.95009
packet_2080 ff_hot: payload_errors=0, pulse_bit_errors=0, wrong_pulses=0, missed_pulses=0, tune_code=12, gain_code=44, lock_bits=0.95008
packet_strong tt: payload_errors=0, pulse_bit_errors=0, wrong_pulses=2, missed_pulses=0, tune_code=7, gain_code=26, lock_bits=1.6501
packet_strong ss_cold: payload_errors=0, pulse_bit_errors=0, wrong_pulses=2, missed_pulses=0, tune_code=2, gain_code=27, lock_bits=1.6501
packet_strong ff_hot: payload_errors=0, pulse_bit_errors=0, wrong_pulses=0, missed_pulses=0, tune_code=12, gain_code=44, lock_bits=1.6501
```

## Mismatch at tt

5 mismatch samples at tt of mds_carrier, mds_noise and startup, with the margins in nat and the calibrated start-up code.

Made by `python3 tools/corners.py mismatch` on commit c8297c8, which ran `signoff sim build/corners/rx_samples.toml mds_carrier mds_noise startup --corner tt -j 8 --out build/corners/samples --samples 5` (exit code 0, 660 s of wall time).

Values by corner:

| Row | Unit | tt sample 1 | tt sample 2 | tt sample 3 | tt sample 4 | tt sample 5 |
|---|---|---|---|---|---|---|
| corners_carrier_margin | nat | 1.642 | 1.455 | 1.442 | 1.587 | 1.372 |
| corners_noise_margin | nat | 0.7647 | 1.015 | 0.771 | 0.6916 | 1.024 |
| corners_calibrated_code | code | 9 | 10 | 8 | 12 | 20 |

Rows as signoff judged them over these corners:

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| carrier margin at -70 dBm, mismatch samples | at least 0.3 | 1.3723 | nat | tt sample 5 | 1.3723 | 1.6418 | met on the schematic |
| noise-only margin, mismatch samples | at least 0.3 | 0.69163 | nat | tt sample 4 | 0.69163 | 1.0237 | met on the schematic |
| calibrated start-up code, mismatch samples | at least 1 | 8 | code | tt sample 3 | 8 | 20 | met on the schematic |

Figures as each bench printed them:

```
mds_carrier tt mismatch: pulses=20, margin_nat=1.3723..1.6418(sigma 0.111), tune_code=7, gain_code=18..32(sigma 5.68), startup_code=5..16(sigma 4.56), calibrated_code=8..20(sigma 4.82), offset_codes=10..12(sigma 0.894), log_gain_nat=3.7281..3.965(sigma 0.108), noise_density_nv=2.1284..2.4656(sigma 0.128), pin_dbm=-70
mds_noise tt mismatch: pulses=0, margin_nat=0.69163..1.0237(sigma 0.155), tune_code=7, gain_code=18..32(sigma 5.68), startup_code=5..16(sigma 4.56), calibrated_code=8..20(sigma 4.82), offset_codes=10..12(sigma 0.894), log_gain_nat=3.7281..3.965(sigma 0.108), noise_density_nv=2.1284..2.4656(sigma 0.128), pin_dbm=-70
startup tt mismatch: first_code=5..16(sigma 4.56), tune_code=7, critical_tail_ua=104.6..117.75(sigma 5.13), lsb_nat=0.25888..0.32634(sigma 0.0281), calibrated_code=8..20(sigma 4.82), calibrated_above_first=3..4(sigma 0.548), offset_codes=10..12(sigma 0.894), codes_above=31..45(sigma 5.68), gain_code=18..32(sigma 5.68), log_gain_nat=3.7281..3.965(sigma 0.108), settled_amplitude_v=0.21013..0.22067(sigma 0.00472), data_high_when_settled=1
```
