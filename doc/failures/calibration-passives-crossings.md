# Calibration: log gain at the passives crossings

## Failure

make crossings (doc/corners.md) put the operating log gain out of its band of 3.5 to 4.3 nat at both passives crossings: 4.50 nat at ss, 1.62 V, 0 C with res and cap low (ss_passives_low), where the settled amplitude was also 0.198 V against 0.2 V, and 3.38 nat at ff, 1.98 V, 70 C with res and cap high (ff_passives_high).

## Cause

The log gain that one regeneration code adds differs by a factor of 2.2 between the two crossings: 0.49 nat a code at ss_passives_low (calibrated code 12) and 0.23 nat at ff_passives_high (calibrated code 36), measured by the startup bench at start-up. The low sheet resistance weakens the 1 kohm degeneration between the nmos pair's split tails and the slow process lowers the tail current at start-up (102 against 161 uA), so each 2 uA leg adds more of the pair's gm. The offset formula round(0.19 (44 + c)) gives ss_passives_low 11 codes and ff_passives_high 15. ss_passives_low needs fewer and ff_passives_high more, which a steeper formula of c could give at these two crossings, but the same formula must also hold ss at 70 C and 1.62 V (calibrated code 28, needs at least 15 codes) and ff_hot (calibrated code 29, allows at most 14), doc/failures/calibration-gain-spread.md. An offset that is a function of the calibrated code alone cannot hold all four.

## Attempts

All three on the extracted core with the startup bench at the two crossings (`signoff sim build/corners/rx_corners.toml startup --corner ss_passives_low,ff_passives_high`, in a copy of the project with harness/rxbench.py changed as stated).

| Attempt | Offset | ss_passives_low log gain (nat) | ss_passives_low settled amplitude (V) | ff_passives_high log gain (nat) |
|---|---|---|---|---|
| 1 | round(0.19 (44 + c)), kept | 4.50 | 0.198 | 3.38 |
| 2 | round(0.21 (44 + c)) | 4.89 | 0.208 | 3.71 |
| 3 | 18 codes, fixed | 6.38 | 0.248 | 3.86 |

## Fix

None kept. The band, and with it the settled amplitude, holds at the passives crossings only with a gain per code that moves less with the sheet resistance, or with a calibration that measures the gain itself rather than the start-up current. The crossings stay listed in signoff/pending with these figures. The margins themselves (mds_carrier and mds_noise) were not run at the crossings.
