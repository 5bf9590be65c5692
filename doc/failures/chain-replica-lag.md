# rx_env: replica lags the followers' common mode

## Failure

With no carrier, a supply step from 1.62 V to 1.98 V and back in 20 ns, with the tank common mode following at vdd - 0.55 V, gave 6.1 mV of env - env_ref at tt while the tap resistors were 51 kohm. That is about the envelope at the slicing level, and the first-stage split of rx_slice fell from 43 mV to 1.7 mV at ss_cold. With 13 kohm taps and bias_en following vdd, the same step still gave 6.3 mV at ff, 0 C, where the split fell from 40 mV to 4.7 mV.

Two cures then failed in their own way. Wide pass gates on the follower side of the taps cut the lag but loaded the followers (buffer gain 0.68 at tt). Narrow pass gates on the follower side rectified the carrier and lifted env_ref by 1.1 mV at tt and 1.4 mV at ff, 70 C, 1.62 V, which moved the slicing level from 0.115 V to 0.133 V there.

## Cause

The detector gates follow the followers at once, while the replica gates reach their common mode through the tap resistors, the pass gates and their own gate capacitance. A lag of 1 ns at a common-mode slope of 18 mV/ns leaves the replica 18 mV behind before the filters. At ff and 1.62 V neither device of a pass gate is far above threshold, so a minimum pass gate adds most of the lag. On the follower side a pass gate carries the full carrier, and its resistance changes with it.

## Fix

The replica is half the detector at the same current density (two 7 um devices on a 10 uA tail), which halves the capacitance on the tap, and its filter resistor is 2 kohm shorter to make up for its higher source impedance. The taps are 21 kohm, followed by pass gates of 2 um (nmos) and 4 um (pmos) on the replica side, where the carrier has mostly cancelled. The follower gates are biased from the nmos diode, so a supply step reaches the followers only through the tank common mode. The split now stays above 14 mV through the supply step and above 24 mV through the 0.5 V common-mode step at every corner and crossing, from rest values of 36 to 45 mV, and a 0.1 V carrier moves the replica's common node by at most 0.26 mV.

## Run

benches/env_cm_step.sp (supply_split_low_mv, cm_split_low_mv) at tt, ss_cold, ff_hot and the crossings, for each tap variant. The rectification was measured with a 0.1 V carrier at tt and at ff, 70 C, 1.62 V, as the shift of the replica's common node.
