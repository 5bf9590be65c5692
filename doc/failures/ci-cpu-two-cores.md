# CI: repeated runs kept the CPU near its budget on two cores

## Failure

The clean-clone CI of commit 165bddf took 10363 CPU s and 5246 s of wall time under `taskset -c 0,1 bash .ci/run`, against a budget of 10000 CPU s and 100 minutes. The loop bench was about to gain about 100 CPU s a corner, and make typ, whose bench has a wall-clock time-out, had to leave the two cores that signoff's benches share and run after make test, which adds its own time to the wall time. Several benches had time-outs under three times their CPU (the loop bench 30 minutes for about 1100 CPU s a corner), so a bench that shared its core could be stopped though it was sound.

## Cause

Much of the CPU repeated work that another run of the same bench, or another step of the same run, had done:

- decode_model fitted the model at tt again (trims, calibration, .noise, the chain and the window runs, about 130 CPU s), only to draw pulse streams from it, while the model bench fitted the same model at the same corner.
- The calibration search bisected the bracket of one to eight codes above the small-signal start-up code from its middle, so it spent four held windows at tt and three at ss_cold and ff_hot, about 15 CPU s each, although the calibrated code lies one or two codes above (one at tt and ff_cold, two at the six other corners of make corners on commit ed6f10d). The receiver benches, the startup and drift benches and the loop's fits calibrate about 50 times in CI.
- Every trim search swept the 64 gain codes over 341 points from 350 to 520 MHz, though the gain codes move the resonance by less than 2 MHz (432.6 to 434.4 MHz at tt). The search runs about 55 times in CI.
- chain_level ran its slow ramp and its growth run at 40 ps. The deck runs 16 times in CI (three corners, ten mismatch samples at tt and the three runs of the planted fault on the buffer's coupling capacitors).

## Fix

| Change | Measured | CPU in CI |
|---|---|---|
| the model bench runs the decoder's streams on its own fit, beside its two receiver runs; decoder_ber_level reads model.decoder_level_excess_db | model at tt 1030 CPU s with the decoder on one core, 0.80 dB against 0.79 before | about 130 s less |
| calibration tries one and two codes above first, then bisects the rest (measure.first_high_code) | model at tt calibrated in two held windows (12 high, 11 low) | about 800 s less |
| the gain sweep keeps the points of the whole sweep within 20 MHz of the tuned resonance and 433 MHz (measure.sweep_span), 82 points | noise and startup at tt, the same figures and the same admittances to the last digit, 85 against 95 CPU s | about 290 s less |
| chain_level's ramp and growth run at 0.1 ns | tt with its 10 samples in 424 against 835 CPU s, every slicing level within 0.23 mV | about 590 s less |

make typ now runs after make test, and the time-outs of the loop and model benches are 55 minutes. The CPU of each bench and the estimate of the whole CI are in doc/runs.md.

## Run

The runs above were made with `signoff sim` on one core of an 8-core machine on which other simulations ran on the other cores, so their CPU may read somewhat higher than on an idle machine. No clean-clone CI of these commits had run when this was written.
