# rx_gm: replica cascode in triode at ff with high resistors

## Failure

With the drain of xm1 set to 0.45 V, the replica cascode xmr2 lost saturation at ff, 70 C, 1.98 V with res and cap high (margin -0.5 mV), and the pmos leg of the cascode bias (xmpc) had 0.06 V of margin at ss_hot.

## Cause

The drain of xmr2 is the replica gate, at the vgs of xm1 (0.60 V at ff_hot), while its source follows the 10 uA drop on xrshift, which is 14% high with res high.

## Fix

xrshift is 35 kohm, for 0.35 V on the drain of xm1. xmr2 now has 0.06 V of margin at that crossing and at least 0.18 V elsewhere, and xmpc at least 0.10 V. The lower drain voltage costs 2% of gm at ff_hot.

## Run

benches/gm_levels.sp (margin_mr2_v, margin_mpc_v) at the five corners and both passive crossings.
