# rx_env and rx_slice: slicing level spread under mismatch

## Failure

Over ten mismatch samples at tt (seeds 1 to 10), the slicing level referred to the tank ranged from 0.074 V to 0.139 V around a nominal 0.100 V, a sigma of 21% of the mean, against a goal of about 15%. No sample pulsed in the common-mode or supply steps, but in the sample with the lowest level (seed 3) the first-stage split fell to 4 mV of its 21 mV rest value during the supply step.

## Cause

The envelope at the slicing level is only 5 mV at env, because the detector's square law works on 80 mV of differential swing. The sum of the detector and replica threshold mismatch (about 1.5 mV sigma with the half-size replica), the slicer pair (1.1 mV, pfet_01v8_lvt at 10.9 mV um) and the two tails (0.5 mV) is about 2 mV, which is 40% of the envelope and 20% of the tank amplitude, since the envelope goes as the square of the amplitude.

## Fix

The offset is stored on capacitors once every quench period while the extinction switch holds the tank quiet. rx_slice has two resistor-loaded stages ahead of the storage: the pfet_01v8_lvt first stage (gain 5 to 7) and a degenerated second pair (gain near 2.4), whose loads were lowered after a crossing put the first pair in triode (doc/failures/chain-slicer-headroom-passives.md). In settle, when quench_b and extinct are both high, a nand of the two closes transmission gates that hold the comparator's gates at level_det and level_ref, and the 0.5 pF storage capacitors between the second stage and the comparator take up the offset of detector, replica and both stages. The gates open when extinct falls at the window edge, 250 ns after the tail's common-mode step, so the stored sample never ends on that step. The designed offset is the step between the two storage levels (10 uA through xrlevel_offset) and sits after the capacitors, so it is present from the first instant of the window and is never stored away. The comparator's own offset is not stored and is divided by the gain ahead of it, about 13. xmoffset is gone. Power-down and wake-up are covered in the notes on wake-up pulses and storage settling.

| Figure | tt | ss_cold | ff_hot |
|---|---|---|---|
| slicing level (V), first loads of 61 kohm | 0.0989 | 0.0883 | 0.1194 |
| slicing level (V), loads of 46 and 50 kohm | 0.0999 | 0.0895 | 0.1177 |
| delay after the crossing (ns) | 30.2 | 33.1 | 27.0 |
| chain current (uA) | 272.8 | 259.5 | 285.5 |
| power-down current of the chain (nA) | 0.10 | 0.05 | 3.2 |

Over ten mismatch samples at tt (seeds 1 to 10) the slicing level lay between 0.0980 and 0.1010 V with the first loads, and lies between 0.0984 and 0.1028 V (-1.6% to +2.8% of 0.1 V) with the lower ones. The corners spread it more than the old current offset did (0.092 to 0.112 V): the second stage's gain still holds a third of 1/gm, so the gm/ID of ss_cold and ff_hot reaches the slicing level twice. ff_hot lies 0.007 V below the top of its row. The other rows of the table were measured with the first loads.

## Run

benches/chain_level.sp at tt with ten mismatch samples (signoff sim signoff/rx.toml chain_level --corner tt, slicing_level_v) and at ss_cold and ff_hot without samples. benches/env_cm_step.sp drives the sequencer's phases and adds a run with the common-mode step on the window edge, where the storage is released.
