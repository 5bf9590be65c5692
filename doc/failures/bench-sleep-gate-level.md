# Benches: the sleep bench on the gate-level logic top took 1017 CPU s

## Failure

Once the sleep bench simulated rx_logic (rx_wake and rx_decode, 253 cells, about 2300 transistors) instead of rx_wake alone, power_down_current at ff_hot took 1017 CPU s against 93 s, over the 900 CPU s allowed for one transient run.

## Cause

run_transient held every run to the 0.1 ns step that the carrier needs, and the sleep bench has no carrier.

## Fix

run_transient takes a maximum step, and benches/sleep.py passes 1 ns: nothing oscillates in power-down and the clk edges are breakpoints. On an earlier cut of rx_decode the current was 0.13078 uA with the 0.1 ns step (757 CPU s) and 0.13118 uA with 1 ns (91 CPU s). With the final rx_decode, `signoff sim signoff/rx.toml sleep --corner ff_hot` gave 0.13293 uA in 144 CPU s.
