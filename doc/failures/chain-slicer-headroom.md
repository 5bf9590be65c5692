# rx_slice: first stage in triode at the fast corner

## Failure

At ff_hot the first-stage pmos pair of rx_slice had 70 mV of Vsd and its differential output at rest was 26 mV instead of about 120 mV. After the follower gate bias was moved to the pmos diode of rx_buf, env followed vdd, and the same fault appeared at ff, 70 C and 1.62 V: the output at rest was 5.9 mV, so a supply step from 1.62 V to 1.98 V came within 2 mV of a false pulse.

## Cause

The pair is pfet_01v8_lvt with its gates on env, which is only about 0.3 V at the fast corner, and |Vt| falls to 0.30 V at ff and 70 C. The drains, loaded by 61 kohm to vss, must stay below env plus |Vt|.

## Fix

The follower gates are biased from the rx_buf nmos diode, so env no longer depends on vdd, and the wells of the pair go to vdd instead of tail1. The body effect raises |Vt| to about 0.5 V at ff_hot, which leaves the drains at least 0.1 V of margin at every corner and at ff, 70 C, 1.62 V.

## Run

Operating points of the chain at tt, ss_cold, ff_hot and ff, 70 C, 1.62 V, and benches/env_cm_step.sp (supply_split_low_mv) at the same points.
