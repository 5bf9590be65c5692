# make typ: a five-bit packet stopped with "timestep too small"

## Failure

On a clean clone of commit c10cdc1, `make typ PATTERN=110 PIN_DBM=-65` (the preamble 10 and three payload bits, 53.75 us) stopped at tt with "doAnalyses: TRAN: Timestep too small; time = 5.2375e-05, timestep = 1.25e-22: trouble with node vgain5#branch", 1.4 us before the end of the run, and make typ exited with an error. The same target with the default packet (1001 at -70 dBm, 43.75 us) decoded ?001 on the same clone and in every CI run.

## Cause

Not found yet. vgain5 is the ideal source that holds gain[5] of the bench, so the node names only the branch where ngspice's step control gave up; the run was not repeated and no probe was taken.

## Status

Open. The README's example of another pattern uses two payload bits at -65 dBm (`make typ PATTERN=10 PIN_DBM=-65`), which ran on a clean clone of commit c1daa6b and decoded ?010 for 1010, and it names this failure. make typ still accepts five bits with the preamble.
