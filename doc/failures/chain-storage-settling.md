# rx_slice: first stored sample not settled after wake-up

## Failure

The storage nodes are parked about 1.6 V apart in power-down, and the first settle after wake-up must bring them to the storage levels. In a first version the detector-side node fell by only 3 mV/ns, and the split at the comparator was 566 mV instead of about 45 mV when the window opened. Later, with 1.8 pF storage capacitors behind the second pair, the split was 413 mV instead of about 110 mV.

## Cause

Two time constants were too long, and at ss_cold the switches themselves were nearly off. The storage levels first hung on a 61 kohm copy of the first-stage load, so the parked charge could only leave through that resistor and the level node rose by 0.2 V instead of holding. With the levels fixed, the step on the comparator side of each capacitor pulled the second-stage output (amp_det) down to -0.3 V, and that node recovers only through its 63 kohm load, 113 ns with 1.8 pF, so a tenth of the step was left at the window edge. At ss_cold, nfet_01v8 and pfet_01v8 transmission gates passing 0.75 V from a 1.62 V supply both sat near threshold, and the parked node crept down at 2 mV/ns (173 mV left at the window edge against about 100 mV).

## Fix

level_ref is the drain of a diode-connected nfet_01v8_lvt at 10 uA (about 7 kohm), and level_det sits the designed-offset resistor above it. The storage capacitors are 0.5 pF, twice the comparator's gate, which gives 32 ns with the load and leaves under 1 mV of the parked step after 250 ns of settle. The storage gates are nfet_01v8_lvt and pfet_01v8_lvt, lengthened to 0.5 and 1 um against leakage with the node parked at vdd.

## Run

benches/chain_wake.sp at tt with the storage and second-stage nodes written out (window_split_mv 566 and 413 before the fixes, 85 after), and at ss_cold (173 with standard-Vt gates, 105 with low-Vt gates, against a rest split of about 100).
