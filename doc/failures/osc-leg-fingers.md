# rx_osc: legs of several finger widths break the binary ratio

## Failure

With the unit raised to 3.5 uA and the legs scaled from the former trim (xmg0 one finger of 3.5 um, xmg1 one of 7 um, xmg2 to xmg5 fingers of 14 um), the tail current of the schematic at tt stepped by 1.83 uA from 8-bit code 7 to 8 and by 1.96 uA from 15 to 16, while a fine code moved it by 0.69 to 0.75 uA. Every change of gain1 or above was about 2.5 fine steps, 0.26 nat of log gain at tt, which is as coarse as the code step that the fine legs are meant to split.

## Cause

The kit's nfet_01v8 carries less current a micron in narrow fingers at the same length and bias. xmg0 gave 3.13 uA (0.89 uA/um), xmg1 7.09 uA (1.01 uA/um) and xmg2 14.28 uA (1.02 uA/um), so xmg1 was 2.26 times xmg0 instead of 2. The fine legs, stacks of xmg0's finger, followed xmg0, and the error appeared at each carry into gain1 and above. The former trim had the same spread (xmg0 of 2 um gave 0.85 uA/um, xmg3 of 8 um fingers 1.0 uA/um), which no bench saw because the code then had no fine bits.

## Fix

Every gain leg and every unit of the fine stacks is made of one finger, 3.8 um wide and 2 um long (xmg1 to xmg5 with 2 to 32 fingers), drawn in a row of its own. At tt the gain legs then give 3.47 uA a unit for xmg0 and 3.28 uA a unit for xmg5, the fine legs 0.76 and 1.58 uA, and each carry into a gain bit moves the current by 1.0 to 1.1 uA against 0.78 uA for the mean fine step. The stacks carry 88 to 92% of a quarter and a half of xmg0, so the 8-bit code is monotonic with a step about 1.4 times the mean at each carry.

## Run

The tail current (supply current with the quench released less that with the tail off, as the startup bench takes it) of rx_analog on its schematic at tt, for the 8-bit codes 0 to 4, 7, 8, 15, 16, 31, 32, 63, 64, 127, 128, 228 and 255, by a deck of Bench.analog_fixture with the fine and gain sources altered.
