# make typ: the user's first command simulated the schematic core

## Failure

From a clean clone of commit 7a60e7b, `make typ` stopped in its trim search with "the susceptance crosses zero going up 0 times, not once", before any transient. CI judged the typ row through `signoff run signoff/rx.toml`, on the extracted core, and never ran the make target, so the failure went unseen.

## Cause

make typ ran benches/decode.py by hand. Outside signoff, harness/rxbench.py builds its decks from the schematics of spice/, so the core was spice/rx_core.spice and not the extraction. The core's fixed MIM had been sized for the extracted layout, whose wiring adds capacitance that the schematic does not carry, and without it the schematic tank's resonance at some tune codes lay outside the 350 to 520 MHz sweep of the .ac run. The run was repeated on a worktree of 7a60e7b with the first step of that target (rxbench.Bench.trims at tt), which raised the same error.

## Fix

make typ runs the same netlist as CI. It writes build/typ/rx_typ.toml, a copy of signoff/rx.toml with one bench (benches/packet.py with PATTERN and PIN_DBM), and runs it with `signoff sim` at tt, so that rx_core is its merged extraction as in every row. The target checks PATTERN, PIN_DBM and the length of the packet before it builds or simulates anything. .ci/run runs `make typ` once, as the README types it.
