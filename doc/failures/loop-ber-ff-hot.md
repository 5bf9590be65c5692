# Regeneration loop: bit errors at -85 dBm at ff_hot

## Failure

The row loop_ber asks for a bit error rate of at most 1e-3 from the decoder's own decisions at -85 dBm in the tracking mode. The loop bench met it at tt (8.1e-5) and ss_cold (9.0e-6) and missed it at ff_hot in the clean-clone CI of commit 6083f1a, with 1.23e-2: 1360 errors in 110848 payload bits, every one of the 1732 packets acquired.

## Cause

The errors are the front end's, not the acquisition's. Of the 1360, 955 are bits for which the decoder gave no decision (its halves too alike to decide) and 402 wrong decisions; they are spread over the packets (203 packets with one error, 80 with two, none with more than 19) and over the positions in the payload. At ff_hot the transconductance from the source to the tank is 4.50 mS against 4.91 mS at tt and the input noise density 2.59 nV/rtHz against 2.29, so a carrier stands 1.8 dB lower against the noise that it races (20 log of 0.917 times 0.885). The model's own decision at the settled noise rate of about 1.6% reaches 1e-3 only at -85.8 dBm at ff_hot, and the decoder, which erases what it cannot decide, needs about 0.8 dB more.

## Attempts

1. The loop as the plan gives it (blocks of 256 counted windows, down above 8 pulses, up at none) on the plant of the former 2 uA trim: 1.5e-2 at ff_hot.
2. The approach stages and the cluster hold (doc/failures/loop-settling.md, doc/failures/loop-weak-packets.md), former trim: 8.8e-3; on the plant of the drawn 3.8 uA trim (CI of 6083f1a): 1.23e-2.
3. A higher settled noise rate, so that a higher gain lifts the carrier's pulse probability. The tracking stage was changed to raise the code at one pulse or none in a block of 256 (settled rate 2.05%), and then at two or fewer while lowering it above 12 (3.3%, with the block's count held at 15 in place of 9). Each ran with the loop bench's own functions (benches/loop.py run_loop, settled_median, settled_rate) on the fits that the CI of 6083f1a stored at tt, ss_cold and ff_hot, from a script outside the project, with the bench's seeds; the unchanged rule on the same fits gave the CI's figures exactly (8.1e-5, 9.0e-6 and 1.23e-2).

| Tracking stage | settled rate (tt, ss_cold, ff_hot) | -85 dBm tt | -85 dBm ss_cold | -85 dBm ff_hot | -85 dBm 20/80 ff_hot | -88 dBm code change |
|---|---|---|---|---|---|---|
| up at 0, down above 8 (kept) | 1.58%, 1.72%, 1.65% | 8.1e-5 | 9.0e-6 | 1.23e-2 | 1.69e-2 | 0, 0, -1 |
| up at 1 or 0, down above 8 | 2.05%, 2.08%, 2.07% | 2.5e-4 | 7.2e-5 | 8.4e-3 | 1.32e-2 | -1, 0, 0 |
| up at 2 or fewer, down above 12 | 3.28%, 3.28%, 3.26% | 3.4e-4 | 2.3e-4 | 5.3e-3 | 5.4e-3 | 0, 0, 0 |

Doubling the noise rate moved the settled code by one fine step at most (135 to 136 at ff_hot): the noise rate is steep in the code, so the gain barely rises, while the extra noise pulses add errors at tt and ss_cold. Reaching 1e-3 at ff_hot would need a noise rate far above the 5% of the row loop_noise_rate. None of the changes was kept.

## Status

loop_ber stays in signoff/pending at ff_hot after three recorded attempts, with 1.23e-2 for the design as it stands (5.3e-3 the best of the attempts). What would move it is the front end's signal-to-noise ratio at ff_hot (rx_gm's transconductance and noise at 70 C and 1.98 V), or a decoder that gives its best guess where it now erases a bit; neither was tried.
