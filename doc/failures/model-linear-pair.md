# Model: a linear pair from the window's edge

## Failure

The first fit of the model at tt treated the pair as linear up to the slicing level and let it regenerate from the extinction switch's edge. It gave an MDS of -81.6 dBm, while the receiver on the extracted core pulsed in only 3 of 20 windows at -80 dBm. Its carrier envelope at -70 dBm reached the 0.1 V slicing level 137 ns into the window, and the core's 161 to 166 ns in.

## Cause

The tank envelope of the core at -70 dBm with no noise (three windows of the receiver from enable, v(lc_p) - v(lc_n)) was compared with the model's at the same times:

| Time in window (ns) | 10 | 50 | 100 | 150 | 200 | 250 |
|---|---|---|---|---|---|---|
| core (mV) | 0.86 | 13.0 | 39.7 | 86.5 | 146 | 189 |
| linear model (mV) | 2.24 | 15.6 | 49.4 | 122 | 280 | 620 |

Two effects remain. In the first 20 ns the core lags by a nearly fixed delay: the pmos half of the extinction switch is released through 20 kohm and about 8 ns of gate time constant, so regeneration starts about 5 ns after the edge. Above about 40 mV the growth slows, because the pair's negative conductance falls with amplitude towards the settled amplitude of about 0.22 V; at 0.1 V, half of it, the growth rate is about two thirds of the small-signal rate. A cubic (van der Pol) law with the settled amplitude still put the crossing 10 ns early, since the compression of the pair starts at lower amplitude than a cubic law gives.

## Fix

The model now takes both from one block run: rx_analog at the operating code with the window held open and the carrier at -70 dBm without noise. The start of regeneration is the delay at which the linear envelope from zero matches the early envelope (1 to 10 mV), and the pair's limiting is a table of linear-equivalent against actual amplitude over the rest of the run. The detector and its filter act on the limited envelope. The model's envelope then lies within 5% of the core's at every time in the table above, and its MDS moved to -78.4 dBm.

## Run

`make model` at tt before and after the change, and three windows of the receiver from enable (rxbench.run_transient with the carrier at -70 dBm and no noise) at tt through `signoff sim` on the extracted core.
