# rx_slice: first stored sample not settled after wake-up

## Failure

In the first settle after wake-up, the parked detector-side storage node fell from 2.28 V by only 3 mV/ns, and the split at the second stage was still 566 mV instead of about 45 mV when the window opened.

## Cause

The storage levels hung on a 61 kohm copy of the first-stage load. The parked charge could only leave through that resistor, and the level node rose by 0.2 V instead of holding.

## Fix

level_ref is the drain of a diode-connected nfet_01v8_lvt at 10 uA (about 7 kohm), and level_det sits the designed-offset resistor above it. The parked nodes now settle within about 100 ns of the 250 ns settle phase.

## Run

benches/chain_wake.sp at tt with the storage nodes written out (window_split_mv).
