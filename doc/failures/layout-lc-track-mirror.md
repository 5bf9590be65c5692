# Mirrored lc tracks in every channel

Failure: with the lc_p and lc_n tracks of every channel drawn as mirror images about the tank's axis, the extracted wiring capacitance on lc_p rose from 646 fF to 694 fF and on lc_n from 584 fF to 603 fF, so the difference between the two grew from 62 fF to 91 fF, and the resonance of the core row at tt dropped by 2.3 MHz.

Cause: outside the pair's rows the two tracks of a channel reach very different lengths (in the row of the extinction and tuning switches lc_p ends at its strap while lc_n runs 80 um to the left), so mirroring extends each track over devices of rx_gm that only one side had under it.

Fix: the tracks are mirrored only in the channels of the pair's two rows, where they differed by 1 um. The difference of 62 fF comes from the rows of rx_gm under the lc_p strap and is left as it was in the placement in plain rows.

Run: `python3 layout/rx_core.py`, `signoff extract signoff/core.toml rx_core` and the capacitors on lc_p and lc_n summed from build/extracted/rx_core.spice, then `signoff run signoff/core.toml` for the core row at the three corners.
