# rx_slice: data pulses when the bias comes up

## Failure

In every transient of the whole receiver, data rose twice, for about 8 ns each, 0.54 and 0.55 us after en at tt, long before the first window. env less env_ref reached 17 mV in the same span.

## Cause

Two faults of the chain's power-up overlap. First, rx_slice cleared stage2 to vss in power-down, which holds xmgain3 off. When bias_en rose, xmload3 pulled stage3 up before the comparator had charged stage2, so data went high for 8 ns with the first-stage split still near zero. Second, the followers come up as a 1 V common-mode step in about 3 ns once their bias arrives. The replica's gates reach it through the common-mode tap about 1 ns late, and the half-size replica then charges the same filter and slicer-gate capacitance as the detector at half the current, so env leads env_ref by up to 17 mV for about 20 ns. The designed offset had not yet built up on the first stage at that moment, and the slicer read the lead as a carrier.

## Fix

stage2 is held high in power-down (xmpreset2, a follower from vdd, see the note on the power-down path), so xmgain3 holds stage3 low while the bias comes up. The comparator side of the storage capacitors is parked in power-down with the detector side at vdd and the reference side at vss, a split of more than 1.5 V towards no carrier. Through wake-up, with the lead included, the split at the comparator stays above 89 mV at every corner, and the first settle replaces it with the stored sample. The lead of env over env_ref is still there (17.4 mV at tt, 27.9 mV at ss_cold, 13.8 mV at ff_hot), because it comes from the detector and replica themselves. A replica filter scaled to half the detector's, with half the capacitance at twice the resistance, would remove its second part. That needs a smaller first-stage pair in rx_slice, which the storage now allows, and has not been tried.

## Run

benches/chain_wake.sp (rx_bias, rx_buf, rx_env and rx_slice from enable to the first window, wake_edges, wake_env_peak_mv, wake_split_low_mv) at tt before the fix (2 edges, wake_env_peak_mv 17.8) and at tt, ss_cold and ff_hot after it (0 edges, wake_split_low_mv 94, 99 and 89). benches/decode.py prints the same count for the whole receiver as wake_edges.
