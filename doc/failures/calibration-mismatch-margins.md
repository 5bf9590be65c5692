# Calibration: margins over mismatch samples

## Failure

In the mismatch run of make corners (five samples at tt, doc/corners.md), the calibrated offset did not hold the margins. mds_carrier of samples 1 to 4 gave no pulse in 20 windows at -70 dBm (carrier margins -0.70, -0.88, -0.65 and -0.14 nat; sample 4 with small-signal start-up code 9 and calibrated code 12), while sample 5 gave a carrier margin of 2.27 nat (codes 16 and 20) and a noise margin of -0.21 nat, with one pulse from noise alone in 20 windows. mds_noise of samples 1 and 3 gave noise margins of 2.78 and 2.55 nat (small-signal code 5, calibrated codes 9 and 8), far above the 0.51 to 0.73 nat of the three corners without mismatch, which points to a log gain well below the nominal 3.86 nat. The nominal tt run gives 1.05 and 0.67 nat. The carrier runs of samples 1 to 3 timed out at signoff's 40 minutes, starved of the cores while CI ran, and were run again (doc/corners.md). So mismatch moves the log gain at the operating code both ways, by more than a nat.

## Cause

Not found yet. The small-signal start-up code spreads from 5 to 26 over the ten samples of startup_code_mismatch, and the calibrated code follows it three to four codes above, so the search itself works; what does not hold is the log gain at the calibrated code plus the offset. Candidates not yet simulated: a differential dc offset of the mismatched pair, which the held-window search reads as part of the envelope, and a gain per unit of tail current that moves with the pair's mismatch as it does with process (doc/failures/calibration-gain-spread.md).

## Fix

None yet. The rows carrier_margin and noise_margin hold at the three corners without mismatch; the mismatch samples are listed in signoff/pending.

## Run

python3 tools/corners.py mismatch (signoff sim of mds_carrier, mds_noise and startup at tt with five samples, the startup bench searching its samples).
