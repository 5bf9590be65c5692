# rx_slice: narrow offset device does not mirror by width

## Failure

An offset device of w = 0.45, l = 1 mirrored 0.91 uA from the 10 uA diode (w = 14.5) instead of the 0.31 uA of its width ratio, and its current moved from 0.82 uA at ss_cold to 1.02 uA at ff_hot.

## Cause

pfet_01v8 carries more current per um at narrow widths, and the effect depends on the corner.

## Fix

xmoffset is 1.45 by 1.6 um. It gives 0.95 to 0.99 uA over the corners, and its area lowers its own mismatch.

## Run

Operating points of the chain with the offset device at several sizes at tt, ss_cold and ff_hot, outside the benches. benches/chain_level.sp shows the resulting slicing level (slicing_level_v).
