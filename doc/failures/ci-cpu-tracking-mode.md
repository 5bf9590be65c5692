# CI: the tracking mode's circuit and logic made every receiver transient dearer

## Failure

The clean-clone CI of commit 6083f1a took 2916 s and 18950 CPU s on 8 cores, over the aims of 40 minutes and 15000 CPU s. The loop bench accounts for about 4400 CPU s of it (three corners, about 1460 CPU s each); the other benches had risen from 10159 CPU s for the whole CI of commit 3cea547 to about 14500 CPU s.

## Cause

Three changes, timed with `signoff sim signoff/rx.toml typ --corner tt` (one 22.75 us receiver transient with its trims), side by side on an idle machine in three working trees:

| Tree | Circuit | CPU s |
|---|---|---|
| the plant's branch | former trim, rx_logic without the loop | 388 |
| the legs' branch | fine legs and raised trim, rx_logic without the loop | 427 |
| main at 00ed396 | both, rx_logic with rx_track and nine more output drivers | 483 |

The three runs took the same 230600 time points, so the cost was per step. The trim added 8 merged transistors and 109 capacitors to the extracted core (112 devices, 674 capacitors); the new outputs of rx_logic (code0 to code7 and clip) each went through a buf_2, 36 more BSIM4 instances evaluated every step for lines that change a few times a packet. The gate-level sleep bench grew most: with rx_track the synthesised rx_logic holds 608 cells (98 flip-flops), and the bench took 733 s at ff_hot in CI against 116 s before. In CI the 8 parallel runs also share the memory bandwidth: typ took 569 s there against 483 s alone. signoff starts benches in the order of their first rows, so the loop and packet benches, whose rows were the last of signoff/rx.toml, started after 1338 s and 1416 s and ended the run.

## Fix

- ngspice's KLU solver in place of its default for the receiver's transients with the logic (harness/rxbench.py, TRAN_SOLVER). On 4 us of typ at tt the same 40417 time points, the data within 2 nV, the supply within 1.5 uA, in 64 CPU s against 78; the gate-level sleep at ff_hot in 233 s against 484. The smaller decks were slower with KLU (a held window of rx_analog in 14.9 against 14.1 CPU s, chain_level 98 against 90) and keep the default; ngspice refuses .noise with KLU.
- One inv_2 on the complement of each static output of rx_logic in place of a buf_2 (spice/rx_logic_drive.spice; a digital inverter before the bridge in the d_cosim view, a kit inv_1 in the gate-level view): 58 against 66 CPU s on the same 4 us.
- The model's chain fit (model/blocks.py chain) at the receiver's largest step of 0.1 ns in place of the deck's 40 ps (slicing level 100.15 against 99.92 mV at tt; the whole deck in 36 against 91 CPU s), and the carrier-free part of benches/chain_level.sp at 0.1 ns (the deck in 78 against 92 CPU s, the same pulses and currents).
- The loop's and the packet's rows first among the project rows of signoff/rx.toml, so that signoff starts those benches right after the locked rows' benches.

## Run

typ at tt after the fix took 354 CPU s against 483 with the same figures (bit errors 0, first pulse 7.8314 us); sleep at ff_hot 0.1988 uA (0.1906 before, the 12 inverters of the gate-level view added) in 253 CPU s; supply at tt 1.0869 mA; packet at ss_cold payload errors 0 and lock 1.65 bits in 638 CPU s; decode at ff_hot 0 bit errors in 346 CPU s; wake_phases at tt met. These ran six at a time on the 8 cores. The CI that follows the fix is named in doc/runs.md.
