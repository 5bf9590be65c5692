# CI: the two-core run did not fit the session on a slower host

## Failure

The clean-clone CI of commit 89cad5d under `taskset -c 0,1 bash .ci/run`, started beside make corners on the other six cores of an 8-core machine, had finished signoff/core.toml and only the mds_carrier and mds_noise benches of signoff/rx.toml after 62 minutes. At that pace the run would have taken about four and a half hours against the 100 minutes of the budget, so it was stopped, with make corners, and CI ran once more on all 8 cores from a clean clone of commit f4c0aae, with the time-outs raised to three times each bench's CPU on this host: exit 0 in 6625 s and 38770 CPU s (doc/runs.md).

## Cause

The host ran the receiver's transients about 2.6 times slower per time point than the machine of the earlier runs, with nothing changed in the decks:

| Run | This host | Earlier runs (doc/failures/ci-cpu-tracking-mode.md) |
|---|---|---|
| mds_carrier's transient at tt, the first 2 us alone on one core (KLU) | 20212 time points in 84 CPU s, 4.2 ms a point (61 s of it device loading) | 40417 points of typ's first 4 us in 64 CPU s, 1.6 ms a point |
| a held window of rx_analog (held12.sp of mds_carrier at tt) | 22.8 CPU s beside 14 other simulations, 24.7 s with make corners stopped | 14.1 CPU s |
| mds_carrier's 22.75 us transient at tt in the two-core CI | 1330 s | about 250 s (327 CPU s for the whole bench at commit 3cea547) |

Stopping make corners's six simulations did not speed the held window up (24.7 against 22.8 CPU s), so the time was the host's own and not shared memory bandwidth. The same host took 777 CPU s for the loop bench's fits at tt (`signoff sim signoff/rx.toml loop --corner tt`), and the whole CI on this host took 38770 CPU s, 3.9 times the 10000 CPU s of its budget.

## Status

Not fixed. The budget of 10000 CPU s and 100 minutes on two cores was set from the earlier machine and was not shown on this one; make corners did not run to its end either: after 67 minutes on six cores its first part, the decode, typ and packet transients at eight corners, had not finished, and the runs of the loop bench over seeds, crossings and mismatch had not begun, so doc/corners.md still holds the tables of its earlier runs. What would cut CI's CPU further is the cost of each simulated microsecond (about 60% of it is device loading of the BSIM4 instances) and the loop bench's transistor packet of 43.75 us, the longest single run.
