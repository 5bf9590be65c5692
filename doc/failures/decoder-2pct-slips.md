# Decoder: bit errors at a strong carrier and a 2% bit-rate offset

## Failure

With the loop bench's packets 2% fast and 2% slow in turn, the decoder makes bit errors that do not depend on the carrier's level. On the fits of the clean-clone CI of commit 165bddf the same 23 errors in 111616 payload bits came at -79, -75, -70 and -60 dBm at ff_hot, 2 at tt and 8 at ss_cold at -70 dBm, with every packet acquired (6 at ff_hot at 1%). The row loop_ber_strong asks for at most 1e-5 at -70 dBm and 2%. Given 16 of the failing packets as streams (tests/cases/decoder_stream_*.txt, written by tools/decoder_streams.py from a plant run at a noise rate of 3% and a carrier probability of 1), the decoder bench decides 10 of them wrong (11 stream failures, row decoder_stream_failures).

## Cause

The decisions of the failing streams were read window by window against the bits sent, with a monitor of rx_decode's phase, lean, marker and edge readings added to a copy of the decoder bench outside the project. The plant draws a noise pulse after a pulsed window more often than after an empty one, so at a strong carrier the window after each carrier-off edge pulses at several times the idle rate. Three mechanisms follow.

1. Such a pulse makes the median filter hold the level one window longer, so an edge reads one or two windows late. At 2% the phase is a window off between corrections anyway, and two such readings can set the lean the wrong way; the rule then replaced an early lean with a late one at once, and the next late reading retarded the phase when it should have advanced. Stream 1623 is of this kind.
2. Such a pulse beside the preamble's run of 10 lengthens it to 12 (stream 111: windows 46 to 58 read as one run after the gap at 57 was filled), which still passes for a marker; while fewer than two bits are decided a later marker two windows from the expected edge replaces the lock, and the grid starts two windows off. Streams 111 and 1195 are of this kind.
3. The decoder locks on noise and the preamble's first carrier together, decides two bits on a wrong grid, loses the lock and takes it again from a later marker after the preamble, so the payload is decided right but late and the packet counts as not acquired at its preamble (streams 542, 644, 961, 1542 and 1696 begin so).

## Attempts

Each attempt ran the decoder bench and the loop bench's runs at -85, -82 and -70 dBm in Manchester at 2% (benches/loop.py's run_loop, settled_median and traffic_windows with its seeds, from a script outside the project) on the fits that `signoff sim signoff/rx.toml loop` stored at tt, ss_cold and ff_hot from commit dff84e9. Bit errors in 111616 payload bits, every one of the 1744 packets acquired in every run:

| Decoder | stream failures | -70 dBm tt, ss_cold, ff_hot | -82 dBm | -85 dBm |
|---|---|---|---|---|
| as built (kept) | 11 | 1, 7, 3 | 7, 7, 4 | 36, 37, 2772 |
| 1. the phase moved at once on an edge two windows off | 10 of the 16 right but 6 others wrong | tt: 4 (earlier fits) | | tt: 123 (earlier fits) |
| 2. a reading against the lean clears it rather than replacing it | 8 | 3, 3, 11 | 3, 3, 6 | 19, 28, 3375 |
| 3. as 2, and a later marker moves a lock only with a run of 9 to 11 | 6 | 3, 2, 8 | 4, 8, 11 | 30, 49, 3031 |
| 3 without 2 | not run | 7, 2, 2 | 7, 4, 3 | 54, 19, 3248 |

Attempt 1 ran on the plant of the earlier fits at tt only (123 errors at -85 dBm and 4 at -70 dBm against 36 and 1 for the decoder as built on the same fits). Attempts 2 and 3 decide more of the streams right, which are cut from a plant of constant noise, but on the plant of the model they trade errors between corners and levels without lowering them: 17 and 13 errors at -70 dBm over the three corners against 11 for the decoder as built, and more at -85 dBm at ff_hot, where loop_ber is open. None was kept.

## Status

The decoder as built stays. At -70 dBm and 2% it meets loop_ber_strong at tt (1 error in 111616 bits, 9.0e-6) and misses it at ss_cold (6.3e-5) and ff_hot (2.7e-5); those two and decoder_stream_failures stand in signoff/pending after the three attempts above. The errors that remain are a few a corner and come from acquisition in the preamble (cause 3) as much as from tracking; what was not tried is a preamble longer than the 4 bits of the loop bench's packets, a marker confirmed by the run that follows it, and a filter that weighs a pulse after a carrier-off edge by the plant's conditioned rate.
