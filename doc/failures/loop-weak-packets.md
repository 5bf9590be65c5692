# Regeneration loop: weak packets pulled the gain down

## Failure

With Manchester packets at -88 dBm on the channel about 85% of the time, the loop bench ended 14 to 15 fine steps below its idle median at tt, ss_cold and ff_hot and acquired 3, 37 and 1 of 1732 packets. In the 20/80 coding the same happened at -88 dBm at tt and ss_cold (14 and 15 steps down, no packet and 5 packets acquired), and at ff_hot already at -85 dBm, where the code fell 19 steps and 5 of 1732 packets were acquired.

## Cause

At the settled code a carrier window at -88 dBm pulses with probability 0.5 to 0.8. Activity needs 4 pulsed windows of 5, so many packets never start it, and unlocked activity ends on a run of 13 windows. The idle windows inside those packets were counted as noise. With a constant plant at 1.5% noise, the counted rate rose to 2.6% at a carrier pulse probability of 0.74 and to 12% at 0.5. The loop lowered the gain, which lowered the pulse probability further, until a carrier window pulsed with probability 0.04 at tt. A smaller share came from locked bits. A weak carrier lets the decoder's phase slip by two windows, which puts a carrier window into the counted half of a correctly decided bit, and gave 2.0% of pulses in the counted halves at a pulse probability of 0.5 with no noise at all.

## Fix

rx_track now keeps counting off around clusters (rtl/README.md, Counted windows). A cluster is two pulses within three windows. Its idle windows and the 16 before it are dropped, and idle counting stays off until 24 windows in a row have been empty. The delay of idle windows grew from 8 to 16 for the same reason. A hold that lasts 2047 windows, longer than two packets, is released so that a code far too high still comes down. A decided bit adds its carrier-free half only when its carrier half pulsed in full and the counted half holds at most one pulse.

At a noise rate p a pulse falls in a cluster with probability of about 4p, so the rule drops about 6% of the noise pulses at 1.5% and 2% of the windows, and the dropped bit halves remove about 2p of the pulses of locked bits. The loop therefore settles at a noise rate 8 to 14% higher, 1.64 to 1.70% against 1.49 to 1.51% before, and its median one code higher at tt and ff_hot. The pulses of a weak packet, though, are mostly removed. A Manchester half-bit holds a cluster with probability 0.5 at a pulse probability of 0.36, and a pulse then arrives every few windows, so the hold lasts to the packet's end. With the constant plant and no noise, the carrier pulses that reached the count fell from 2.9% to 0.04% of the idle windows at a pulse probability of 0.74, and from 13% to 0.2% at 0.5. With 1.5% noise as well, the counted rate is 1.63% at 0.74 and 1.59% at 0.5, against 2.6% and 12.6% before. The bit rule cut the counted windows of locked bits at 0.5 from 21000 to 3100 in that run. Noise is still counted where it must be. An isolated pulse at rate p is counted with probability of about (1 - p)^4, which keeps noise of 4 to 45% above the 3.1% at which a block of 256 lowers the code, and a hold that such noise keeps up for 2047 windows is released.

| Loop bench, code change from the idle median (packets acquired of 1732) | tt | ss_cold | ff_hot |
|---|---|---|---|
| Manchester, -88 dBm, before | -14 (3) | -15 (37) | -14 (1) |
| Manchester, -88 dBm, after | 0 (1732) | 0 (1732) | -1 (1729) |
| 20/80, -85 dBm, before | 0 (1732) | 0 (1732) | -19 (5) |
| 20/80, -85 dBm, after | 0 (1732) | +1 (1732) | 0 (1732) |
| 20/80, -88 dBm, before | -14 (0) | -15 (5) | -14 (0) |
| 20/80, -88 dBm, after | +1 (1702) | +1 (1728) | 0 (1200) |

The 20/80 rows of the earlier rules were run with harness/loop_sim.py on the same plants, seeds and start codes as the bench, which now runs both codings. A weaker carrier still reaches the count: 2.4% at a pulse probability of 0.3 and 3.6% at 0.2, with 1.5% noise. Packets at a few dB below -88 dBm can therefore still lower the gain while they last. That lies below the levels at which the decoder acquires packets, and no loop run was made there.
