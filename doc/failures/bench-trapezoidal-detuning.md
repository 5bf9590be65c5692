# Benches: the tank rings low in transient

## Failure

The receiver transients ran the carrier at 433 MHz against a tank that the trim search had set to 433.05 MHz by .ac at tt, yet in transient the same tank rang at 430.46 MHz, 0.60% low. That is more than the regenerative bandwidth of about 0.5%, so every carrier run saw a detuned carrier and a weaker seed than the circuit would.

## Cause

ngspice integrates by the trapezoidal rule, here at a fixed maximum step of 0.1 ns (23 steps a carrier period), and the noise source's breakpoints hold the step there. The rule maps an analog frequency w to (2 / h) atan(w h / 2), so a resonance at 433 MHz rings at 430.36 MHz, while a source is sampled exactly. The circuit is right and the .ac trims are right; the transient alone moves the tank.

## Fix

The transient benches drive the carrier, and take the noise samples' interpolation loss, at measure.trapezoidal_frequency(433 MHz, 0.1 ns) = 430.36 MHz, where the integrated tank answers as the real one does at 433 MHz. A step of 25 ps instead would have brought the error to 0.03% at four times the CPU of every transient.

## Run

A held-window transient of rx_analog at tt, two codes below start-up, with the tank rung by a 0.7 ns kick and the ringing's zero crossings counted from 200 to 650 ns after release: 430.457 MHz at a 0.1 ns step and 432.932 MHz at 25 ps, against 433.046 MHz by .ac at the same code. Unit tests of trapezoidal_frequency in tests/test_measure.py, one against a trapezoidal LC integrated step by step.
