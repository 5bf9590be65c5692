# Runs

Every figure of the README and the datasheet comes from a run named here. All runs are simulations of the netlists that signoff/rx.toml names: rx_core as its extracted layout with the fingers merged, the other analog blocks as schematics, the logic through d_cosim (Verilator) or as its gate-level netlist on kit cells.

## Results

On 2026-12-24 and 25 the runs of the tracking mode made sound ran on a host of 8 cores (AMD EPYC at 2.0 GHz, Debian 13) that ran the receiver's transients about 2.6 times slower per time point than the machine of the CPU table below (doc/failures/ci-two-core-slow-host.md). The clean-clone CI of commit 89cad5d under `taskset -c 0,1 bash .ci/run` (empty HOME, ../shared beside the clone), started beside make corners on the other six cores, had finished signoff/core.toml (SIGNOFF PASS) and only the mds_carrier and mds_noise benches of signoff/rx.toml after 62 minutes, and was stopped together with make corners, which had not finished its first part after 67 minutes. The two-core figures of the budget (100 minutes, 10000 CPU s) were therefore not measured on this host. The time-outs were then raised to three times each bench's CPU on this host (commit f4c0aae), and `bash .ci/run` ran once on a clean clone of f4c0aae on all 8 cores (empty HOME, ../shared beside the clone, nothing else running): exit 0 in 6625 s of wall time (1:50:24 by GNU time) and 38770 CPU s (38429 user, 342 system), SIGNOFF PASS for core and SIGNOFF OPEN for rx with 50 of 56 spec items met and the six open ones on signoff/pending (held_code_drift_hot, held_code_drift_cold, operating_log_gain_cold, loop_ber, loop_ber_strong, decoder_stream_failures), the five planted faults of rx and the one of core caught, and make typ decoding ?0|01 for 10|01 at -70 dBm. The README's results table is that run's spec/table.md. signoff's spec check took 5028 s; the loop bench took 3337, 3584 and 3486 CPU s at tt, ss_cold and ff_hot (fits 1147, 1390 and 1551 CPU s), against about 1460 CPU s a corner on the machine of commit 6083f1a. These figures are over the budget of 10000 CPU s, and the CPU table below was not measured again on this host; at the ratio of the transients' cost per time point, the 38770 CPU s stand for about 15000 on the earlier machine, where the two-core run of 165bddf took 10363 CPU s.

The README's results table is now spec/table.md of the clean-clone CI of commit 6083f1a on 2026-12-24 (empty HOME, ../shared beside the clone, 8 cores): exit 0, SIGNOFF PASS for core, SIGNOFF OPEN for rx with every open row on signoff/pending, in 2916 s of wall time and 18950 CPU s, over the aims of 40 minutes and 15000 CPU s. The tracking mode's loop bench added about 1650 CPU s a corner; the first clean-clone CI of the tracking mode (commit 427de9d) took 3273 s and 20489 CPU s, over the 15000 CPU s of the budget, and the cause of the rise in the other benches was not yet found. The CPU table below was not measured again. Commit a2124a5 then cut the CPU of the transients by about a quarter (KLU for the receiver's runs, one inverter for each static logic output, the chain's fit at the receiver's step) and moved the loop's and the packet's rows ahead of the other project rows (doc/failures/ci-cpu-tracking-mode.md); single benches timed on this machine are in that note, and no clean-clone CI of it had finished when this was written. Earlier runs follow.

The README's results table is spec/table.md of `signoff run signoff/rx.toml` from `bash .ci/run` on a clean clone of commit 3cea547 on 2026-12-24, with an empty HOME, on a machine of 8 cores (Debian 13) with nothing else running. signoff/rx.toml gave SIGNOFF OPEN, 39 of 43 spec items met and the four open ones on signoff/pending; signoff/core.toml gave SIGNOFF PASS; the five planted faults were caught (four in rx, one in core). make typ, run by .ci/run beside `make test`, exited 0 and printed the bits below. The whole run took 1713 s of wall time and 10159 CPU s (GNU time, user and system), against the aims of 30 minutes (40 at most) and 12000 CPU s.

```
coding    manchester, -70 dBm at tt
sent      1001 (preamble 10)
pulses    1001 (the decision rule on the data pulses)
on chip   ?001 (rx_decode; ? for no bit)
windows   |||||..........|||||.....||||||||||.....
```

The clean-clone CI of commit 6e0e28f, whose only change to a bench since 3cea547 is the second trailing period of the 20/80 packet, which no configuration of signoff/ runs, also exited 0 in 1749 s and 10303 CPU s on the same machine, with the same verdicts, the same faults caught, the same bits from make typ and a results table identical row for row.

The README's table was then made again by the clean-clone CI of commit c10cdc1 with ../shared beside the clone, so that signoff's lock check compared signoff/rx.limits.toml with the locked copy (passed for both configurations): exit 0 in 1861 s and 10119 CPU s, SIGNOFF PASS for core and SIGNOFF OPEN for rx with 39 of 43 rows, the five faults caught, make typ decoding ?001 for 1001, and a results table identical row for row to the README's. The commits between 6e0e28f and c10cdc1 route the decode bench's carrier flags and decode_model's Verilator build through the shared helpers, with the same flags and binary.

The first preamble bit gives the decoder its phase, so it is never decided on chip (rtl/README.md, Output timing).

Earlier runs: the clean-clone CI of commit 8429a9f took 999 s and 6575 CPU s on a machine of the same kind, and that of 5b7e5b8 1290 s and 8619 CPU s, both before rx_decode. The long transients became about 2.8 times cheaper when the drivers of rx_wake went from 298 devices to 30 on the merged cells (doc/failures/bench-driver-fingers.md).

## CPU time of the benches

CPU time of each bench at tt without mismatch samples, one ngspice thread each, user and system seconds of `signoff sim` measured with `python3 tools/bench_times.py --jobs 4` in the clean clone of commit 3cea547 after its CI run. For the whole of it, `python3 tools/corners.py decoder --jobs 3` ran beside it in the working tree, so that up to 7 simulations shared the 8 cores, and the figures may read somewhat higher than on an idle machine.

| Bench | CPU at tt (s) | Content |
|---|---|---|
| tank | 8 | .ac over the 16 tune codes |
| startup | 69 | trim search, calibration search, settled amplitude (each of the 10 mismatch samples adds about 15 s) |
| noise | 15 | trim search and .noise |
| isolation | 15 | trim search and .ac from the tank to rf_in |
| mds_carrier | 327 | trims, calibration, .noise, 22.75 us transient with carrier and noise, at -70 dBm |
| mds_noise | 338 | the same with noise alone |
| decode | 329 | the same with pattern 10 at -60 dBm from enable |
| typ | 319 | pattern 01 at -70 dBm from enable |
| supply | 139 | wake-up and 6 quench periods |
| sleep | 116 | 2 us power-down with rx_logic as its gate-level netlist on kit cells (at tt here; the row runs at ff_hot) |
| packet | 607 | trims, calibration, .noise, 43.75 us transient from enable, preamble 10 and payload 01 at -70 dBm, decoded on chip |
| model | 723 | trims, calibration, .noise, chain and held-window runs for the fit, then two 22.75 us transients in parallel at the model's MDS less and plus 2 dB |
| env_cm_step | 10 | common-mode and supply steps, and the step on the window edge, no carrier |
| chain_level | 75 | slicing level of rx_buf, rx_env and rx_slice, growth, quiet chain, power-down |
| chain_wake | 5 | the chain and its bias from enable to the first window |
| wake_phases | 15 | sequencer phases and the calibration hold |
| logic_bench | 12 | Verilator bench of rx_wake against its phase table |
| logic_reset | 3 | Icarus reset test of rx_logic with a packet |
| logic_flow | 133 | rx_logic through the kit's OpenROAD flow, slow and fast corners |
| decoder_bench | 35 | Verilator bench of rx_logic against its packet model, 62 cases |
| decode_model | 195 | trims, calibration and block runs for the model's fit, then rx_logic on Verilator on 14 streams of 100032 payload bits |
| drift | 126 | trim and calibration searches at three temperatures, held codes at two more |

Every bench stays under the 900 CPU s allowed for one transient run, trims and calibration included. The model bench runs its two transients in parallel after a fit of about 130 CPU s, so each took about 300 CPU s. The packet bench is the longest single transient, 43.75 us at about 13 CPU s a simulated microsecond, so make typ accepts at most five bits with the preamble.

## Make targets outside CI

`python3 tools/corners.py decoder` (part of make corners) ran the 20/80 packet and the Manchester packet at -10 dBm at tt, ss_cold and ff_hot in the working tree of commit 3cea547 with benches/packet.py's second trailing period for the 20/80 coding, on 6 of the 8 cores, in 1103 s of wall time (doc/corners.md). Its first run, without that period, is recorded in doc/failures/bench-packet-2080-trailing.md. The other parts of make corners and make crossings were not run again: make corners took 1628 s and 9177 CPU s on 8 cores from a clean clone of commit c8297c8, and make crossings, last run before the drivers' cells were merged, took 735 s, both before rx_decode existed, and their sections of doc/corners.md are those runs.

