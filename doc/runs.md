# Runs

Every figure of the README and the datasheet comes from a run named here. All runs are simulations of the netlists that signoff/rx.toml names: rx_core as its extracted layout with the fingers merged, the other analog blocks as schematics, the logic through d_cosim (Verilator) or as its gate-level netlist on kit cells.

## Results

The README's results table is spec/table.md of `signoff run signoff/rx.toml` from `bash .ci/run` on a clean clone of commit 8429a9f on 2026-12-23 (SIGNOFF OPEN; signoff/core.toml gave SIGNOFF PASS; the four planted faults caught), with an empty HOME, on a machine of 8 cores.

## CPU time of the benches

CPU time of each bench at tt without mismatch samples, one ngspice thread each, user and system seconds of `signoff sim` measured with `python3 tools/bench_times.py --jobs 4` in the clean clone of commit 8429a9f after its CI run.

| Bench | CPU at tt (s) | Content |
|---|---|---|
| tank | 7 | .ac over the 16 tune codes |
| startup | 69 | trim search, calibration search, settled amplitude (each of the 10 mismatch samples adds about 15 s) |
| noise | 14 | trim search and .noise |
| isolation | 15 | trim search and .ac from the tank to rf_in |
| drift | 132 | trim and calibration searches at three temperatures, held codes at two more |
| mds_carrier | 357 | trims, calibration, .noise, 22.75 us transient with carrier and noise, at -70 dBm |
| mds_noise | 365 | the same with noise alone |
| decode | 360 | the same with pattern 10 at -60 dBm from enable |
| typ | 357 | pattern 01 at -70 dBm from enable |
| supply | 150 | wake-up and 6 quench periods |
| sleep | 96 | 2 us power-down with the gate-level sequencer |
| chain_level | 77 | slicing level of rx_buf, rx_env and rx_slice, growth, quiet chain, power-down |
| chain_wake | 5 | the chain and its bias from enable to the first window |
| env_cm_step | 10 | common-mode and supply steps, and the step on the window edge, no carrier |
| wake_phases | 14 | sequencer phases and the calibration hold |
| model | 708 | trims, calibration, .noise, chain and held-window runs for the fit, then two 22.75 us transients in parallel at the model's MDS less and plus 2 dB |
| logic_bench | 11 | Verilator bench of rx_wake against its phase table |
| logic_reset | 1 | Icarus reset test |
| logic_flow | 63 | rx_wake through the kit's OpenROAD flow, slow and fast corners |

