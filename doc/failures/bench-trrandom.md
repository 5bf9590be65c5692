# Benches: trrandom stops the whole-receiver transient

## Failure

With the input-referred noise added by a trrandom source (Gaussian, 0.2 ns steps) in series with the 50 ohm source, every transient of the whole receiver stopped with 'timestep too small' at the first breakpoint of another source (the enable edge at 100 ns, or a clock edge), even with a noise of 1 nV. Without trrandom the same deck ran, and trrandom with a pulse source in a small test circuit ran too.

## Cause

Not found. The stop followed the breakpoint of any PWL or pulse source, also with the trrandom grid moved off those breakpoints and with gear integration.

## Fix

The noise is a seeded list of Gaussian samples every 0.1 ns, written by the bench (numpy, fixed seed) and read by an XSPICE filesource with linear interpolation. Its standard deviation is scaled for the sinc^2 shape of the interpolated samples, so that the density at 433 MHz equals the .noise estimate (tests/test_measure.py checks this on a synthetic record).

## Run

The mds_noise bench at tt, and reduced copies of its deck.
