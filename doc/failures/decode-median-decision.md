# Decoder: decisions on median-filtered flags lost about 1 dB

## Failure

The first cuts of rx_decode decided each Manchester bit on the flags after the median of three windows that also finds edges and runs. Against the model's pulse streams at tt (benches/decode_model.py), the decoder reached a bit error rate of 1e-3 1.81 dB, and after a first mend 1.02 dB, above the level at which the model's own five-against-five decision does, against the row's 1 dB.

## Cause

A median of three turns a single missed carrier pulse next to an empty window into a missed pair, so the counts of the two halves lose margin exactly where missed pulses decide the error rate (the noise pulse probability at tt is 8e-17, so every error came from missed carrier pulses). On the same streams the rule of windows 1 to 4 against 6 to 9 on the raw flags at the known phase gave 414 errors at the model's level and none 1 dB above it. The rest of the loss was locks lost mid-packet, when missed pulses moved the filtered edge and the phase followed them.

## Fix

The decision counts the flags as captured, aligned with the filtered phase (recent[0] in rtl/rx_decode.sv). The median is kept for edges and runs in Manchester. The phase moves only when two bits in a row put their edge early, or two late. decoder_ber_level then gave 0.79 dB (decoder at -79.88 dBm, model at -80.68 dBm) with 100032 payload bits at each level.
