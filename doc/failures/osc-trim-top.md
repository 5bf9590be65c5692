# rx_osc: too little trim above the operating code

## Failure

At ff, 1.62 V and 70 C (ff_hot_low) the startup bench calibrated at code 44 and operated at code 61 of 63, two codes below the top before any mismatch (make crossings, doc/corners.md). Over 10 mismatch samples at tt the small-signal start-up code spread from 5 to 26 around its nominal 12, so a part at ff_hot_low with the mismatch of the highest sample would have needed an operating code past 63.

## Cause

The trim spanned too small a ratio of tail current. On the schematic at tt code 0 drew 93.5 uA and code 63 212.4 uA, a ratio of 2.27, with 44 base legs and legs of 2 uA. In measured tail current the conditions need:

| Bound | Condition | Tail current | With mismatch |
|---|---|---|---|
| bottom, below the lowest start-up current | ff_cold (ff, 1.98 V, 0 C) | 107 uA at start-up | 81 uA at -24% |
| top, the highest operating current with 6 codes above it | ff_hot_low | 206 uA at the operating code | 256 uA at +24% |

The tt samples moved the start-up current by -11% to +23%, so the trim was laid out for 24% either way, a ratio of about 3.2 between code 0 and code 57. With 63 codes that needs a code of about 3.1 uA above a base near 81 uA.

## Fix

The unit is 3.8 uA (legs of 3.8 um fingers at 2 um, 1 uA/um as in xmd) and the base 20 units (76 uA as drawn). On the schematic at tt code 0 draws 81.1 uA, one gain code 3.12 uA on average, code 57 261.0 uA and code 63 280.1 uA. The fine legs are a quarter and a half of the unit. In the startup bench on the extracted core, ff_hot_low now calibrates at code 29 and operates at 39 (24 codes left), and ff_cold starts up at code 7.

Over 10 mismatch samples with the calibration searched on every sample, the least trim left above the operating code was 13 codes at ff_hot_low (sample 9, operating code 50), 19 at ff_passives_high, 24 at ss_hot, 25 at ff_hot, 31 at ss_cold, 35 at tt, 35 at ss_passives_low and 41 at ff_cold. The lowest small-signal start-up code over the same samples was 2 (ff_cold, samples 4 and 6), and the calibrated code at tt lay between 7 and 20.

The calibrated rule keeps the share of the tail current that it had. The base's wide fingers carry more current a micron than the legs' narrow ones, so at tt the base draws as much as 26 average codes, not 20. The former rule counted its base of 49.6 measured codes as 44, which gave about 17.5% of the measured tail current at typical codes. Counted as 23 legs, the new base gives 17.5% at code 12 and 18% at code 30, so the rule is round(0.19 (23 + c)). At tt, ss_cold and ff_hot it operates at 3.90, 3.85 and 4.07 nat. Counted as 20 legs, tt gave 3.50 nat and ss_cold 3.45 nat, one code lower.

The cost is a coarser code. One code now moves the log gain by 0.42 to 0.48 nat at the start-up code of the three corners and by 0.33 to 0.55 nat at the crossings, against 0.23 to 0.49 nat before, so the calibrated mode quantizes the operating log gain more coarsely. The fine legs split the code for the loop only (0.08 to 0.12 nat at the start-up code).

## Run

`signoff sim` of the startup bench on a copy of signoff/rx.toml with the crossings of tools/corners.py added, at tt, ss_cold, ff_hot and the five crossings, and with 10 mismatch samples with RX_CALIBRATE_SAMPLES=1, on the extracted core of this layout. The tail currents come from a deck of Bench.analog_fixture on the schematic with the fine and gain sources altered.
