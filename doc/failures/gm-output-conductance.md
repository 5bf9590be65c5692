# rx_gm: output conductance at lc_p

## Failure

The first cut loaded the tank with 252 uS at lc_p at 433 MHz (11% of the 1.8 kohm tank loss) and sank 39 to 61 uA more than it sourced.

## Cause

Three effects added up.

- xm3 (lvt, l=1) carried 0.2 V of source degeneration behind a header drop of about 50 mV, which left it 0.1 V above vdsat with gm/gds near 14. Its gate capacitance also bypassed the degeneration at 433 MHz. The same small margin lowered its current against the diode, which caused the imbalance.
- xm1 and xm2 at l=0.15 have gm/gds near 13 and 21, so the cascode was weak.
- The overlap of xm2 pulled the cascode gate along with lc_p against its 1 pF decoupling, which adds about 50 uS above 30 MHz.

## Fix

xm3 is now l=2 at gm/ID 6 with no degeneration and a wider header, xm2 is l=0.25, and the drain of xm1 is held at 0.35 V. The nmos dummy on lc_n has its gate on vcas, so its overlap cancels the pull on vcas for the differential signal. The differential load on the tank is now 17 to 19 uS (3.0% to 3.5% of the tank loss) and the imbalance 4 to 27 uA.

## Run

benches/gm_block.sp (gout_us, gdiff_us, tank_load_pct, imbalance_ua) at all corners. The split between the nmos and pmos sides was found by replacing each in turn with an ideal current source.
