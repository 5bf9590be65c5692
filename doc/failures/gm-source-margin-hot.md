# rx_gm: pmos source near triode at ff_hot

## Failure

The pfet_01v8_lvt source xm3 of rx_gm kept only 0.055 V of saturation margin at ff_hot, against 0.1 V for every device that is not a switch.

## Cause

At ff_hot the tank's common mode sits one low pmos threshold below vdd, so only 0.42 V is left across xm3, while its vdsat rose to 0.36 V with the lower threshold of the fast, hot corner. The level across the device is fixed by the oscillator's pmos pair, so the margin has to come from a lower vdsat.

## Fix

xm3 and its units (xmpd, xmpc, xmpr and the half-size dummy xdp) went from 6.7 um fingers at L=2 to 8.8 um fingers at L=1.5, which keeps the mirror ratio and brings xm3 to gm/ID 7. Its margin is now 0.29 V at tt, 0.43 V at ss_cold and 0.13 V at ff_hot. Wider fingers alone (11 um at L=2) reached only 0.117 V. The noise figure is 7.98 dB at tt and 8.98 dB at ff_hot, and the tank still trims to within 0.44%.

## Run

make op (benches/op.py) at the three corners, then the noise and tank benches at tt and ff_hot with signoff sim.
