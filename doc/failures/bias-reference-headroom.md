# rx_bias: a pfet_01v8 reference leaves ibias near 0.2 V

## Failure

The first rx_bias used a pfet_01v8 diode (l=2, gm/ID 12) for the 10 uA reference. Its Vsg is 1.15 V at tt and about 1.4 V at ss_cold, so ibias would sit near 0.2 V at 1.62 V, too low for the system's current sink.

## Cause

pfet_01v8 has |Vt| near 1 V at long channel lengths.

## Fix

pfet_01v8_lvt (w=7, l=1, gm/ID 8) for the reference and its copies puts ibias near 0.9 V at ss_cold. Its output conductance gives the copies a few percent of error across the 0.4 V spread of the blocks' diode voltages.

## Run

Look-ups in doc/gmid at tt; the operating-point table (make op).
