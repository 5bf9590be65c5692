# rx_slice: slow comparator output

## Failure

In the growth run at tt, data rose about 25 ns after the first-stage output crossed zero, so the delay from the slicing-level crossing to the data edge was over 40 ns.

## Cause

The comparator output (stage2) carried 122 fF of gate from xmgain3 (w=8, l=2) and was slewed by only 5 uA of its 10 uA tail.

## Fix

xmgain3 is 2 by 0.5 um (7 fF) and the comparator tail is 20 uA. The comparator now follows the first stage within about 4 ns, and the remaining delay is the lag of the 20 ns envelope filter.

## Run

A growth run of the chain at tt with the stage outputs written out, outside the benches.
