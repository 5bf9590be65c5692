# rx_osc: settled amplitude below twice the slicing level

## Failure

With an undegenerated pair (nmos at gm/ID 16, pmos at gm/ID 12) the amplitude that the oscillation settles to at the operating code (about 4 nepers over the window) was 0.133 V differential peak at tt, against the 0.2 V that a slicing level of 0.1 V needs. Four codes above start-up it was 0.064 V, so the product's calibration, which waits for data to rise, would find a code far above the small-signal start-up code.

## Cause

The tail current at start-up was only about 85 uA, because the pair's gm per current was high. The current-limited amplitude is near (4/pi) I R, about 0.2 V, and a weak-inversion pair compresses well before that. With 14% of excess conductance the oscillation settles at about 0.7 times I/Gm.

## Fix

The nmos pair has a split tail with 1 kohm of res_high_po between its sources, and the pmos pair runs in strong inversion (gm/ID 7). Start-up then needs 100 to 160 uA, and the settled amplitude at the operating code is 0.23 to 0.26 V at every corner and both crossings. The regeneration legs feed the centre tap of the degeneration resistor, where the differential signal cancels.

## Run

A transient of the tank and rx_osc with the window held open, at tt and ss_cold, outside the benches; now the startup bench prints settled_amplitude_v at every corner.
