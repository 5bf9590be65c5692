# rx_gm: pmos mirror diode too low at ss_cold

## Failure

The pmos source of rx_gm is mirrored from a diode that is fed by an nmos leg (xmn) from the ib diode. With pfet_01v8 devices the diode sits so low that xmn leaves saturation at ss_cold. A pfet_01v8 unit (w=6.7, l=2) at 10 uA has vsg = 1.36 V at ss_cold (1.32 V at tt), which leaves the drain of xmn at 0.26 V against its vdsat of 0.18 V. The first cut also carried 0.2 V of source degeneration in the diode, which left 0.15 V.

## Cause

The threshold of pfet_01v8 is near 1 V at long channel, so vsg at gm/ID 5 to 8 takes most of the 1.62 V supply.

## Fix

The diode, the mirror legs and xm3 use pfet_01v8_lvt (vsg = 0.92 V at ss_cold, leaving xmn 0.51 V of margin), with no degeneration. The lvt leakage this brings is handled by a header, described in the note on lvt pmos leakage in power-down.

## Run

An operating point of one diode-connected unit of each flavour at 10 uA, at tt, ss_cold and ff_hot. The margins of the final block are printed by benches/gm_levels.sp (margin_mn_v).
