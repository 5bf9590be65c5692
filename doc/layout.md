# Layout of rx_core

rx_core (rx_gm and rx_osc) is drawn by layout/rx_core.py into build/layout/rx_core.gds. The script reads spice/rx_core.spice and the two blocks below it, draws every kit device with the PDK's Magic device generators (`sky130::sky130_fd_pr__<device>_draw`, run in `magic -dnull -noconsole` with sky130A.magicrc), and places and wires them with gdstk. `make layout` runs the script and then `signoff run signoff/core.toml`, which checks DRC (the kit's KLayout deck and Magic), LVS (Magic and netgen), extraction and the core's own row.

![rx_core](rx_core_layout.png)

The figure is made by layout/plot.py from build/layout/rx_core.gds of this revision, the layout that signoff checked and extracted.

## Floorplan

The tank capacitors sit at the bottom in two columns, one on each side of the tank's axis. The left column holds the capacitors whose top plate is lc_p (xcf_p and the four xc_p of the bank), the right column their mirror images on lc_n. Over each column runs a met5 strap, lc_p on the left and lc_n on the right, 2 um apart and as wide as the widest capacitor plus 9 um. The top plates reach the straps through via4 on met4 tabs just above each plate. The bottom plate of each fixed capacitor reaches the other strap through a met3 band across the axis and a met4 pad under that strap, xcf_p in its upper half and xcf_n in its lower half, so that the two bands do not cross. The bank's bottom plates leave on met3 to the outside, the lower capacitors farther out.

The rows above the tank are listed from the bottom up.

| Row | Devices |
|---|---|
| 1 | pmos half of the pair (xmp_p, xmp_n) |
| 2 | nmos half of the pair (xmn_p, xmn_n) |
| 3 | extinction switch, the four tuning switches with their pulls |
| 4 | pmos of rx_gm: header, xm3, the mirror units and the power-down pulls |
| 5 | nmos of rx_gm and its dummy pmos xdp |
| 6 | tail mirror, base tail, quench switch, the switches of the gain and fine legs, degeneration resistors side by side, release resistors, the bias resistors of rx_gm |
| 7 | gain legs xmg0 to xmg5 and the fine legs' stacks (xmf1a and xmf1b, xmf0a to xmf0d) |
| 8 | xcfilter, xcvcas and the four units of xcin |

Every device of row 7 is built of one finger, 3.8 um wide and 2 um long: xmg0 has one finger, xmg1 to xmg5 have 2, 4, 8, 16 and 32, and each fine leg is a stack of two (half a unit) or four (a quarter) single-finger devices in series. Narrower fingers of the kit's nfet_01v8 carry less current a micron than wide ones, so legs drawn with fingers of several widths break the binary ratio (doc/failures/osc-leg-fingers.md).

Each half of the pair is drawn as 2-finger units in the order dummy, A, B, B, A, dummy (A is the _p device, B the _n device), centred on the tank's axis. Every unit carries half of its device's fingers, and each dummy is one finger of the same size with gate, source and drain on the half's body rail (vss for nmos, vdd for pmos), so that LVS drops it. The lc_p and lc_n tracks in the channels of rows 1 and 2 are mirror images about the axis, 2 um wide and of equal length (41.6 um in row 1, 43.6 um in row 2).

Two p+ guard rings tied to vss enclose the pair (rows 1 and 2) and the transistors of rx_gm (rows 4 and 5), beside the generator's rings of the devices inside. Each ring is a 0.17 um tap line contacted to met1 along all four sides, drawn in the 1.5 um gaps between the rows and their channels, and reaches the vss track of the channel above its upper row through a via stack.

Each transistor, and each unit of the pair, comes from the generator with its own guard ring (tied to vss for nmos, to vdd for pmos through the ring's met1) and gate contacts at the top, or at both ends where the fingers are too close. Sources and drains are joined by met2 straps across the fingers, one near each end of the fingers. Every terminal rises on a met3 riser (one every 8 um on wide devices) to a met4 track of its net in the channel above its row. Tracks of one net in several channels meet on a met3 column at the right edge, and the lc tracks meet the met5 straps through via4 where they cross them. Resistors longer than 10 um are drawn as equal segments in series, joined on met1, and the 4 pF input capacitor of rx_gm as four units of 22.35 um, which the schematic lists one by one.

## Ports

Every port is labelled on metal in the top cell: lc_p and lc_n on their met5 straps at the height of the fixed capacitors' centre, every other port on its met4 track.

| Port | Layer |
|---|---|
| lc_p, lc_n | met5 |
| rf_in, ib_gm, ib_osc, quench_b, extinct, extinct_b, tune[3:0], fine0, fine1, gain[5:0], bias_en, bias_enb, vdd, vss | met4 |

## Tank loop resistance

Extraction is capacitance only, so the series resistance of the tank wiring is estimated by the script from its own geometry (squares times sheet resistance: met3 and met4 0.047, met5 0.029 ohm per square). The loop is taken from the lc_p and lc_n labels through the straps to each tank capacitor and, for the fixed capacitors, through the met3 band across the axis. The largest such path is 0.132 ohm, against 0.3 ohm allowed.

## Results

| Figure | Value |
|---|---|
| size | 229.3 x 328.9 um, 75,408 um2 |
| DRC | no error in the KLayout deck nor in Magic's full rules |
| LVS | the extracted layout matches the schematic |
| extracted wiring capacitance | 4225 fF over all nets |
| tank loop resistance | 0.132 ohm |
| fixed MIM | xcf_p and xcf_n 17.8 x 17.8 um (20.6 um on the schematic before extraction) |
| wiring on lc_p and lc_n | 646 fF and 584 fF, of which 161 fF between the two |

The wiring adds about 0.4 pF across the tank (161 fF from lc_p to lc_n directly, most of the rest from each node to vss, vdd and the nets of xm3), which moved the resonance at tune code 7 from 431 MHz to 399 MHz at tt when the tank was first extracted. The fixed MIM was then resized from 20.6 um to 17.8 um. The interdigitated pair adds 25 fF between lc_p and lc_n against a placement in plain rows, and lc_p carries 62 fF more than lc_n, as it did in plain rows, mostly from the nets of rx_gm under its strap. The tank bench (signoff/rx.toml, extracted core merged by layout/merge_fingers.py) gives:

| Corner | Tune code | Trimmed error | Untrimmed error (code 7) | Range |
|---|---|---|---|---|
| tt | 7 | +0.16% | +0.16% | 405.9 to 456.1 MHz |
| ss_cold | 2 | -0.15% | -4.07% | 387.6 to 438.6 MHz |
| ff_hot | 12 | -0.38% | +4.61% | 425.3 to 474.4 MHz |

The same bench on the placement in plain rows gives +0.80% at code 7 at tt and code 13 at ff_hot, so the fixed MIM keeps its size. The step from code 7 to code 8 is 2.2% at tt, against 1% on average, because the parasitic capacitance of the bank plates weighs more on the least bits.

The core's own row (signoff/core.toml, benches/core_tank.sp) takes the resonance of the extracted rx_core with the tank model at tune code 7 and regeneration code 32, fine legs off: 434.4 MHz at tt, 416.0 MHz at ss_cold and 453.9 MHz at ff_hot, within the row's 405 to 465 MHz.

## Start-up with the loop resistance

The small-signal start-up code at ff_hot was taken from the noise bench (it finds the code by .ac of the whole receiver on the extracted core) once with the tank model as it is and once with the 0.132 ohm of the loop added to the inductor's 12.7 ohm. The copy of the tank model and the runs, from the project's root after `make layout`:

    sed 's/^r1 mid lc_n 12.7$/r1 mid lc_n 12.832/' spice/tank_inductor.spice > build/layout/tank_inductor_wired.spice
    signoff sim signoff/rx.toml noise --corner ff_hot --samples 0
    RX_TANK=build/layout/tank_inductor_wired.spice signoff sim signoff/rx.toml noise --corner ff_hot --samples 0

| Tank | Start-up code at ff_hot | Noise figure |
|---|---|---|
| spice/tank_inductor.spice | 19 | 9.13 dB |
| with 0.132 ohm more in series | 19 | 9.13 dB |

With the former trim of 2 uA legs the same runs gave codes 26 and 27, one code for 0.13 ohm, which agrees with the estimate of about 10 codes of 2 uA per ohm. A code of 3.8 uA is about twice as large, so 0.13 ohm now stays within the code. At tt the noise bench finds start-up at code 11 with a noise figure of 8.15 dB. With the former trim, the placement in plain rows started up at code 10 at tt and 24 at ff_hot on the same bench, against 12 and 26 for the layout of that trim. The interdigitated pair alone gave 11 at tt and the pair with the guard rings 10, so the two codes came with the rearranged rows, whose wiring was not examined further.

The startup bench on the extracted core (`signoff sim signoff/rx.toml startup --corner CORNER --samples 0`) meets its four rows at the three corners.

| Corner | First code | Calibrated code | Headroom | Operating gain | Settled amplitude |
|---|---|---|---|---|---|
| tt | 11 | 12 | 44 codes | 3.90 nat | 0.225 V |
| ss_cold | 11 | 13 | 43 codes | 3.85 nat | 0.220 V |
| ff_hot | 19 | 21 | 34 codes | 4.07 nat | 0.247 V |

## Simulation time

The extracted rx_core holds every finger of a multi-finger transistor as a device of its own (519 transistors, including the four dummies of the pair, against 72 on the schematic) and 674 wiring capacitors. On the placement in plain rows (421 transistors) the mds_noise bench at tt took 1786 s of user and 7 s of system CPU, against 725 s on the schematic, over the 15 CPU minutes allowed for one transient run.

The receiver's benches therefore simulate Magic's extraction with the fingers of each transistor merged (layout/merge_fingers.py, `extracted` in signoff/rx.toml). Fingers with the same model, length, gate, bulk and pair of source and drain nets become one device with the summed width and nf fingers, and each net keeps the junction area and perimeter of every finger side that it touches. Every wiring capacitor is kept. On the placement in plain rows the supply bench at tt took 305 CPU s on the merged netlist against 741 s on the unmerged one, and the tank bench moved from +0.69% to +0.80% at tt. signoff/core.toml still checks and simulates Magic's own extraction. The runs:

    /usr/bin/time -f "%U %S" signoff sim signoff/rx.toml supply --corner tt --samples 0

## Matching plan not drawn

The pair and the two guard rings are drawn as planned, with these limits.

- Each unit of the pair is a generator device with its own guard ring and diffusion, so the units sit 5.5 um apart (6.5 um for the pmos) instead of sharing diffusion, and the common rings are drawn beside the units' own rings, not in their place.
- The rows of rx_gm are not symmetric about the tank's axis, which leaves lc_p with 62 fF more wiring capacitance than lc_n.
- The tracks of each channel still run to a column at the right edge. With the rows rebalanced (xdp in the nmos row of rx_gm, the resistors beside the tail, the legs and the capacitors in rows of their own) the layout takes 75,408 um2.
- The gain and fine legs share one finger in a row of their own, but xmd and the base tail keep their wide fingers in row 6, so the legs are not one array of units around xmd.

With the former trim of 2 uA legs, a unit array was drawn (112 units in four rows of 28, every device with an even count of units on the array's centre) and passed DRC, LVS and the core row, but it lowered the settled amplitude of the startup bench at ss_cold from 0.212 V to 0.199 V, under the specification's 0.2 V, so it is not part of this layout. The units are single fingers 2 um wide, while the schematic draws the base tail in 11 um fingers, the larger legs in 8 um fingers and xmd in 5 um fingers, and the kit's models are binned by finger width. With the finger counts of the extracted array set back to the schematic's, the amplitude was 0.205 V, so about half of the loss comes from the finger width and the rest from the array's wiring. The legs of the present trim list one finger per unit, and the base tail and xmd can follow once the amplitude at ss_cold is checked again (doc/failures/layout-tail-unit-width.md).

| Extracted core | Start-up code at tt (noise bench) | Settled amplitude at ss_cold (startup bench) |
|---|---|---|
| placement in plain rows | 10 | 0.209 V |
| this layout | 12 | 0.212 V |
| unit array | 12 | 0.199 V |
| unit array, extracted nf set back to the schematic's | 9 | 0.205 V |

## Planted fault

tests/faults/fixed_cap_via3.patch leaves out the via3 array between the fixed capacitors' bottom-plate bands and their met4 pads, so that the bottom plates of xcf_p and xcf_n float. LVS of signoff/core.toml fails on it (the [[fault]] entry of that file).
