# Calibration: log gain after recalibration at 0 C and 70 C

## Failure

With the operating offset a share of 0.19 of the tail current at the calibrated start-up code, drift measured the log gain after a new calibration at 4.23 nat (0 C) and 3.62 nat (70 C) at the tt process, but 3.23 nat at ss, 1.62 V and 70 C, and 4.64 nat at ff, 1.98 V and 0 C, against the band of 3.5 to 4.3 nat.

## Cause

The share holds the current step, not the gain. Near the operating point the log gain rises by about 16.4 nat per unit of ln tail current at the three corners, but less at ss, 1.62 V and 70 C, and more at ff, 1.98 V and 0 C. The calibrated code also carries a gain of its own that grows as the start-up code falls: at ff and 0 C the small-signal start-up code is 2 and the calibrated code 6, four codes that are 9% of the current, against three codes and 5% at tt. The offset itself is quantised to one code, 0.18 to 0.32 nat.

A share of 0.21 would lift ss at 70 C into the band and put ff_hot at about 4.5 nat; 0.165 would bring ff at 0 C to 4.3 nat and ss at 70 C to about 2.8 nat. No single share meets both rows.

## Fix

None yet. The share of 0.19 is kept because it centres the margins, which are what must hold, at the corners where they are measured. The spread after recalibration is the same 1.4 nat whichever share is chosen, and shrinks only with a tail whose gain per unit of current varies less over process, supply and temperature.

## Run

benches/drift.py by signoff sim at tt, ss_cold and ff_hot.
