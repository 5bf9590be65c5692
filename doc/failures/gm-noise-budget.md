# rx_gm: noise above its budget

## Failure

The noise budget of the front end gives the common-source device 55% and the pmos source 10% of an excess noise factor of 5.3 (a noise figure of 8 dB), that is 2.9 and 0.53. rx_gm reaches 4.0 at tt (xm1 3.1, xm3 0.76, xm2 0.11), 3.4 at ss_cold and 5.4 at ff_hot.

## Cause

xm1 at l=0.15 shows an effective noise factor near 1.4 in the kit models, including a flicker share of about 11% at 433 MHz, so 11 mS of gm gives more noise than the budget assumed. The pmos source must stay in saturation with about 0.6 V above lc_p, which sets its gm/ID near 6, and its degeneration is bypassed by its gate capacitance at 433 MHz.

## Fix

None within 0.6 mA. A wider xm1 (w=360) and a 4 pF coupling capacitor brought the tt figure from 4.3 to 4.0. l=0.18 and l=0.25 for xm1 were both noisier. The estimate for the whole front end at tt is an excess factor near 6 (8.4 dB) if the tank and the pair meet their shares, within the 12 dB limit.

## Run

benches/gm_block.sp (input_noise_nv, excess_noise) at all corners, with the device shares read from the noise contributions of the same run.
