# Calibration: log gain after recalibration at 0 C and 70 C

## Failure

With the operating offset a share of 0.19 of the tail current at the calibrated start-up code, drift measured the log gain after a new calibration at 4.23 nat (0 C) and 3.62 nat (70 C) at the tt process, but 3.23 nat at ss, 1.62 V and 70 C, and 4.64 nat at ff, 1.98 V and 0 C, against the band of 3.5 to 4.3 nat.

## Cause

The share holds the current step, not the gain. Near the operating point the log gain rises by about 16.4 nat per unit of ln tail current at the three corners, but less at ss, 1.62 V and 70 C, and more at ff, 1.98 V and 0 C. The calibrated code also carries a gain of its own that grows as the start-up code falls: at ff and 0 C the small-signal start-up code is 2 and the calibrated code 6, four codes that are 9% of the current, against three codes and 5% at tt. The offset itself is quantised to one code, 0.18 to 0.32 nat.

A share of 0.21 would lift ss at 70 C into the band and put ff_hot at about 4.5 nat; 0.165 would bring ff at 0 C to 4.3 nat and ss at 70 C to about 2.8 nat. No single share meets both rows.

## Attempts

1. A fixed offset of 18 codes (the first cut, schematic): 3.47 nat at ss, 1.62 V and 70 C, and 5.79 nat at ff, 1.98 V and 0 C.
2. A share of 0.19 of the tail current (schematic): 3.23 and 4.64 nat at the same two conditions, 3.80 to 4.19 nat at the three corners.
3. A share of 0.21, on the extracted core of the placement in plain rows: 3.70 nat at ss, 1.62 V and 70 C (calibrated code 28, offset 15), but 4.33 nat at ff, 1.98 V and 0 C and 4.44 nat at ff_hot (calibrated code 29, offset 15), so that the ff_hot corner itself left the band.

Attempt 3 shows the limit of any offset that is a function of the calibrated code alone: at ss, 1.62 V and 70 C and at ff_hot the calibrated code is nearly the same (28 and 29), yet the first needs at least 15 codes of offset and the second allows at most 14. The spread comes from the gain per unit of tail current, which the tail itself must hold (doc/failures/bias-tail-temperature.md).

## Fix

None yet. The share of 0.19 is kept because it centres the margins, which are what must hold, at the corners where they are measured. The spread after recalibration is the same 1.4 nat whichever share is chosen, and shrinks only with a tail whose gain per unit of current varies less over process, supply and temperature.

## Run

benches/drift.py by signoff sim at tt, ss_cold and ff_hot; attempt 3 with OFFSET_SHARE = 0.21 in a copy of harness/rxbench.py, by `signoff sim signoff/rx.toml drift --corner ss_cold,ff_hot`.
