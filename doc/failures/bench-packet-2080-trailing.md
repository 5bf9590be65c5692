# Benches: the 20/80 packet ended before its last bit was decided

## Failure

The first run of `python3 tools/corners.py decoder` (commit 3cea547) gave one payload error in the 20/80 packet at tt, ss_cold and ff_hot: the packet 1101 decoded on chip as 110 with no decision for the last bit. The same packet in Manchester, and the Manchester packet at -10 dBm, decoded without error at every corner.

## Cause

The bench ran one quench period past the packet, which is when rx_decode decides a Manchester bit. A 20/80 bit is decided one period later, in the period of the next bit's second window, because a 0 is confirmed by the next bit's window 0 (rtl/README.md, Output timing). The last bit's bit_valid therefore came after the run had stopped. The decoder was not at fault: in the same runs every earlier bit was decided at its place and locked rose 0.95 bits after the packet's start.

## Fix

benches/packet.py runs one trailing quench period in Manchester and two in the 20/80 variant. make corners ran the decoder runs again (doc/corners.md).
