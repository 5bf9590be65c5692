# rx_slice: power-down path through the comparator pair

## Failure

In power-down at ff_hot rx_slice drew 23.7 nA, against 0.04 nA before the offset storage was added.

## Cause

stage2 was pulled to vdd in power-down to keep xmgain3 on. With the reference-side storage node parked at vss, xmin2_ref conducted from stage2 into tail2 and held tail2 at vdd, so xmin2_det (pfet_01v8_lvt, 40 um) sat at zero Vgs with the full supply across it, into the cleared mirror node.

## Fix

xmpreset2 is an nfet_01v8_lvt follower from vdd, gated by bias_enb. stage2 then sits a threshold below vdd (1.25 V at ss_cold, 1.68 V at ff_hot), which still holds xmgain3 on, and xmin2_det is reverse-biased by about 0.3 V. rx_slice draws 3.2 nA at ff_hot in power-down, most of it in the low-Vt storage gates with the parked node at vdd.

## Run

Operating point of rx_slice alone in power-down at ff_hot and ss_cold with the device currents printed, and benches/chain_level.sp (pd_high_na, pd_low_na) at the three corners.
