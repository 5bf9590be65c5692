# Regeneration loop: slow settling after wake-up

## Failure

The loop bench (benches/loop.py with the stored fits of the earlier oscillator) settled 6.66 ms after en at tt, 8.71 ms at ss_cold and 9.48 ms at ff_hot from the calibrated operating code, against the 5 ms of the settling rows. A part calibrated 10 K colder took 9.99, 10.76 and 21.51 ms.

## Cause

The code settles 23 to 31 fine steps above the calibrated operating code, and 51 steps above it at ff_hot for a part calibrated 10 K colder. The loop moved one step for every 256 counted windows, so the climb alone took 6 to 13 ms. In a block of 256 the noise rate far below the band gives no pulse, which says nothing more than a block of 32 would.

## Fix

Every wake-up and every fast step start an approach in two stages before the blocks of 256 (rtl/README.md, Update). The coarse stage takes blocks of 32 counted windows, up a step at no pulse and down at 3 or more. The fine stage takes blocks of 128, up at one pulse or none and down at 5 or more. Each stage ends on its second block that holds the code, or after 128 and 16 blocks.

At the settled rate of about 1.5% a block of 32 is empty with probability 0.62, holds 1 or 2 pulses with 0.37 and 3 or more with 0.013. Far below the band (0.1%) it is empty with probability 0.97, so the climb runs at a step every 32 us and does not stop early. A single block cannot resolve a fine step (a rate ratio of 1.4 to 1.7), so the coarse stage ends within about three steps of the band, and the fine stage places the code there. Its block of 128 balances near 2.5%, a little above the tracking stage's median, because the blocks of 256 lower a code at 2.5% with probability 0.2 per block but raise one at 0.9% with only 0.1.

| Settling (ms) | tt before | tt after | ss_cold before | ss_cold after | ff_hot before | ff_hot after |
|---|---|---|---|---|---|---|
| from the calibrated operating code | 6.66 | 0.75 | 8.71 | 1.70 | 9.48 | 1.04 |
| part calibrated 10 K colder | 9.99 | 2.49 | 10.76 | 4.97 | 21.51 | 3.74 |
| part calibrated 10 K warmer | 3.08 | 0.59 | 5.38 | 0.59 | 5.38 | 0.71 |

The figures are from the bench's fixed seeds. A block-level simulation of the same rules on the plants' noise rates, taken 10% low as the cluster rule of doc/failures/loop-weak-packets.md counts them, 200 seeds from each of the nine starts, put the median settling time at 0.7 to 2.1 ms, and 5.6% of the seeds (11% at the worst start) above 5 ms. A loop started at its own median with blocks of 256 only gives 2 to 8% above 5 ms on the same plants, because the tracking stage still steps two codes from its median a few times in 1e6 windows and the settling time asks for 10 ms within one step. The remaining tail belongs to the tracking rule and the definition, not to the approach. The ss_cold run from a part calibrated 10 K colder climbed to two steps above its median before the fine stage brought it back, and met the row by 0.03 ms.
