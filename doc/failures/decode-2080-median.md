# Decoder: the median of three erased the 20/80 variant's own edges

## Failure

In the 20/80 coding the decoder bench lost bits when carrier edges fell inside windows.

## Cause

A 0 carries only two windows of carrier (windows 8 and 9), and an edge inside a window can leave a single pulse of it. Two 1 bits are parted by two empty windows, which an edge inside a window can narrow to one. A median of three removes both, so the 20/80 marker and the 0 bits vanished with it.

## Fix

In the 20/80 coding rx_decode finds runs and edges on the flags as captured. A 1 needs at least 3 of windows 1 to 6 to pulse beside a pulsed neighbour, so isolated noise pulses add nothing, and a 0 is confirmed by windows 8 and 9 and the next bit's window 0. The marker is a run of 7 to 12 pulsed windows ending in carrier-off.
