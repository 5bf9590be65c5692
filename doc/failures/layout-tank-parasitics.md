# rx_core layout: tank below its band after extraction

## Failure

On the first extraction of the drawn rx_core the tank resonated at 398.8 MHz at tune code 7 and tt, 7.9% low, and no tune code reached 433 MHz (the highest was 415.9 MHz at code 0).

## Cause

The extracted wiring adds about 0.4 pF across the tank: 164 fF directly from lc_p to lc_n, and around 100 fF from each node to each of vss and vdd and to the source and gate nets of xm3, whose drain strap crosses its source fingers. The lc_p and lc_n straps, tracks and bands run side by side or over each other in several places. The schematic carried 15 fF of estimated wire on each node.

## Fix

The met5 straps stop at the last channel that carries an lc track, the drain and source straps of the transistors are at most 1 um wide, and the fixed MIM went from 20.6 um to 17.8 um a side. tt is at code 7 again (+0.69%), and every corner trims to within 0.23%.

## Run

The tank bench of signoff/rx.toml at tt, ss_cold and ff_hot on the extracted core (signoff sim), and signoff run signoff/core.toml.
