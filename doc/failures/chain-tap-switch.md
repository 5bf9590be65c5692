# rx_env: nmos switch in the common-mode tap is off at ss_cold

## Failure

The replica gates of rx_env sat at 1.15 V while the follower outputs were at 1.27 V at ss_cold, so env and env_ref differed by 0.10 V with no carrier and data would have fired every window.

## Cause

The tap was switched for power-down by an nfet_01v8 with its gate on bias_en. With 1.62 V on the gate and 1.27 V on the channel it has 0.35 V of Vgs, below its threshold.

## Fix

Each tap resistor is switched by a transmission gate (xmtap_nmos and xmtap_pmos). The pmos carries the tap at ss_cold, the nmos at ff_hot. Their width is set in the note on the replica lag.

## Run

Operating point of the chain at ss_cold (env = 0.513 V, env_ref = 0.410 V before the fix, equal to 1 uV after it).
