# Decoder: windows 1 to 4 against 6 to 9 under a 2% rate offset

## Failure

With the transmitter 2% slow or fast, 3% noise pulses and the decision of windows 1 to 4 against 6 to 9, the decoder bench's noisy packets failed 7 times in 101 seeds.

## Cause

A 2% offset moves the bit edge by one window every five bits, and the clock recovery corrects it only once the edge has moved, so between corrections the phase sits up to about 1.2 windows off. Windows 4 and 6 then fall in the other half of the bit, where a single noise pulse or the carrier's edge makes a tie or a wrong bit.

## Fix

rx_decode compares windows 1 to 3 with 6 to 8, which stay inside their halves while the phase is a window off. The same seeds then failed 2 packets in 101, and over 301 other seeds (1806 noisy packets) 5 packets had a bit error or erasure. The committed seed of testbench/rx_decode_bench.sv passes. The decoder against the model's streams (1% offset, no noise pulses at tt) stays within 0.79 dB of the model's own five-against-five decision. The plan's windows 1 to 4 against 6 to 9 remain the reference of the model's decision in benches/decode_model.py.
