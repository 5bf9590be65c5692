# Calibration: margins over mismatch samples

## Failure

In the mismatch run of make corners (five samples at tt, doc/corners.md), the calibrated offset did not hold the margins. mds_carrier of samples 1 to 4 gave no pulse in 20 windows at -70 dBm (carrier margins -0.70, -0.88, -0.65 and -0.14 nat; sample 4 with small-signal start-up code 9 and calibrated code 12), while sample 5 gave a carrier margin of 2.27 nat (codes 16 and 20) and a noise margin of -0.21 nat, with one pulse from noise alone in 20 windows. mds_noise of samples 1 and 3 gave noise margins of 2.78 and 2.55 nat (small-signal code 5, calibrated codes 9 and 8), far above the 0.51 to 0.73 nat of the three corners without mismatch, which points to a log gain well below the nominal 3.86 nat. The nominal tt run gives 1.05 and 0.67 nat. The carrier runs of samples 1 to 3 timed out at signoff's 40 minutes, starved of the cores while CI ran, and were run again (doc/corners.md). So mismatch moves the log gain at the operating code both ways, by more than a nat.

## Cause

The transients and the trim searches simulated different dies. ngspice draws each mismatched device's deviation in the order in which the netlist's devices are instantiated. The trim search and the calibration run rx_analog alone, while the receiver transients ran spice/rx.spice, where rx_wake's gate-level cells came before rx_analog, so the analog devices of a sample received other draws than in the searches. A test deck with two extra dummy devices ahead of the receiver moved the conductance at code 12 of one sample from -125 to -54 uS; the same devices placed after it changed nothing. The operating code that the search found was therefore right for one die and applied to another, which moved the log gain by more than a nat either way.

## Fix

spice/rx.spice instantiates rx_analog ahead of rx_wake, so that a mismatch sample gives the receiver transients the die that the searches saw. The transient benches also place the carrier at the frequency at which the trapezoidal tank answers as at 433 MHz (doc/failures/bench-trapezoidal-detuning.md); that change came into the same run.

## Result

The mismatch run of make corners on commit b1f0a28 (doc/corners.md, five samples at tt, extracted core): carrier margins at -70 dBm of 1.38 to 1.61 nat with 20 pulses in 20 windows in every sample, noise margins of 0.70 to 1.03 nat with no noise pulse, calibrated start-up codes 8 to 20. Both rows are at least 0.3 nat on every sample, and the pending row is removed.

## Run

python3 tools/corners.py mismatch (signoff sim of mds_carrier, mds_noise and startup at tt with five samples, the startup bench searching its samples), then python3 tools/corners.py doc.
