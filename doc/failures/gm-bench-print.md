# rx_gm bench: vectors of an earlier plot print nothing

## Failure

The first gm_block bench computed the output conductance in one ac run and printed it together with a vector of the next ac run. ngspice printed neither and reported no error, so the figures were simply missing from the log.

## Cause

`print` looks up its vectors in the current plot only. A `let` result lives in the plot that was current when it was made.

## Fix

Each figure is printed right after the analysis that produces it.

## Run

benches/gm_block.sp at tt on the first cut.
