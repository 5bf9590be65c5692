# rx_bias: copies settle over 10 us at ss_cold

## Failure

At ss_cold the decode bench missed every pulse of its first bit at -60 dBm and gave its first correct pulse 17.8 us after enable. The diode voltages in rx_gm and rx_osc were still rising 4 us after enable.

## Cause

A pfet_01v8 pass device (l=0.5) joined the reference diode to the gates of the five copies, with its gate at vss when on. At ss_cold it passes about 0.87 V with a threshold near 0.9 V, so it charged the copies' gates through many megohms.

## Fix

The copies' gates are the reference node itself. In power-down, when the system's current sink is off, one long pmos pulls that node to vdd. With this the decode bench at ss_cold gives its first correct pulse 2.75 us after enable.

## Run

signoff run signoff/rx.toml, decode at ss_cold; a transient of the receiver at ss_cold with the mirror nodes probed.
