# rx_osc: a pair of nfet_01v8 and pfet_01v8 does not fit at ss_cold

## Failure

Before sizing, the pair was checked as a stack at ss (1.62 V, 0 C): a pfet_01v8 (w=66, l=0.15) and an nfet_01v8 (w=8.5, l=0.15), both diode-connected as the cross-coupled pair is at its DC balance, with 60 uA each. They needed the whole 1.62 V, leaving no room for the tail and the quench switch. At 1.8 V they took 1.5 V.

## Cause

pfet_01v8 has |Vt| near 0.7 V at l=0.15 and near 1 V at l=0.25 and above, and nfet_01v8 near 0.7 V at l=0.15 (doc/gmid). At ss and 0 C both rise by about 0.1 V.

## Fix

The pair uses pfet_01v8_lvt (l=0.35, Vsg near 0.55 V at ss_cold in strong inversion) and nfet_01v8_lvt (l=0.15, gm/ID 18). The tail node then sits at 0.27 V or more at ss_cold, which the l=2 tail legs need.

## Run

A stack deck at tt, ss and ff with both device families, outside the benches, and later the startup bench at ss_cold.
