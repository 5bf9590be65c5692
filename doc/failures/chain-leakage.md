# rx_slice and rx_env: short pmos leak in power-down

## Failure

In power-down at ff_hot rx_slice drew 54 nA, and rx_env drew 81 nA with either buf input at vdd, both above the 50 nA allowed to a block.

## Cause

pfet_01v8 at l = 0.15 leaks 29 nA per um at ff and 70 C with vgs = 0 (1.2 nA per um at 0.18 um, below 0.01 nA per um from 0.25 um). The 2 um pmos of the data inverter and the 4 um header of the detector were both 0.15 um long.

## Fix

Every pfet that is off in power-down is at least 0.25 um long. rx_buf, rx_env and rx_slice now draw 0.06, 0.01 and 0.04 nA at ff_hot with their inputs at vss, mid supply or vdd.

## Run

An operating point of 1 um devices at several lengths at ff_hot, and a 300 ns transient of each block alone with bias_en low and its inputs at 0, vdd/2 and vdd. benches/chain_level.sp prints the power-down current of the chain (pd_high_na, pd_low_na).
