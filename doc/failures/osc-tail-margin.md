# rx_osc: tail legs under 0.1 V of margin at ss_cold

## Failure

The operating-point table (make op) showed 0.074 V of saturation margin on the largest regeneration leg at ss_cold and code 32, against the 0.1 V that the stack must leave.

## Cause

The leg's switch (w=6.7) dropped about 20 mV at 64 uA, and the legs (w=1 for 2 uA at l=2) needed about 0.12 V of Vdsat, on a tail node of 0.25 V.

## Fix

Leg switches three times wider, tail units of w=2 for the same 2 uA, and an nmos pair of w=28 for a lower Vgs. The margins at ss_cold are now 0.155 V on the base legs and 0.134 V on the largest leg.

## Run

make op (doc/operating_point.md).
