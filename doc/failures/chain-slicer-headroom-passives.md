# rx_slice: first pair in triode at ff, 70 C with res high

## Failure

At the crossing ff, 1.98 V, 70 C with res and cap high (make crossings), the slicing level was 0.177 V against 0.08 to 0.125 V, and the startup bench found no code up to 8 above small-signal start-up at which data rose in a held window. ff_hot (res low) gave 0.119 V.

## Cause

The first-stage loads of 61 kohm dropped 10 uA into 0.73 V at res high, and at ff and 70 C the pfet_01v8_lvt pair's source sits only about 0.8 V up, so xmin_det and xmin_ref had 0.066 V across them and sat in triode. The stage's gain collapsed and the slicing level referred to the tank rose by half. With the first loads lowered, the second pair (63 kohm loads) lost its margin the same way (0.04 V).

## Fix

First-stage loads 46 kohm (l = 96 um) and second-stage loads 50 kohm (l = 105 um), and the designed offset resistor scaled with the product of the two gains (l = 11.8 um), so that tt stays near 0.1 V. Both pairs now keep at least 0.17 V at that crossing. The lower second-stage gain also narrowed the spread over corners.

| Figure | tt | ss_cold | ff_hot | ff, 1.98 V, 70 C, res high | ff, 1.62 V, 70 C |
|---|---|---|---|---|---|
| slicing level before (V) | 0.0989 | 0.0883 | 0.1194 | 0.1774 | not run |
| slicing level after (V) | 0.0999 | 0.0895 | 0.1177 | 0.1116 | 0.1180 |

Over ten mismatch samples at tt the level lies between 0.0984 and 0.1028 V after the change.

## Run

benches/chain_level.sp through `signoff sim` on the configuration of tools/corners.py (build/corners/rx_corners.toml) at tt with ten samples and at the corners and crossings named above; benches/op.py's table() at the same corners for the margins.
