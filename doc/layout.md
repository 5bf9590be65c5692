# Layout of rx_core

rx_core (rx_gm and rx_osc) is drawn by layout/rx_core.py into build/layout/rx_core.gds. The script reads spice/rx_core.spice and the two blocks below it, draws every kit device with the PDK's Magic device generators (`sky130::sky130_fd_pr__<device>_draw`, run in `magic -dnull -noconsole` with sky130A.magicrc), and places and wires them with gdstk. `make layout` runs the script and then `signoff run signoff/core.toml`, which checks DRC (the kit's KLayout deck and Magic), LVS (Magic and netgen), extraction and the core's own row.

![rx_core](rx_core_layout.png)

The figure is made by layout/plot.py from build/layout/rx_core.gds of this revision, the layout that signoff checked and extracted.

## Floorplan

The tank capacitors sit at the bottom in two columns, one on each side of the tank's axis. The left column holds the capacitors whose top plate is lc_p (xcf_p and the four xc_p of the bank), the right column their mirror images on lc_n. Over each column runs a met5 strap, lc_p on the left and lc_n on the right, 2 um apart and as wide as the widest capacitor plus 9 um. The top plates reach the straps through via4 on met4 tabs just above each plate. The bottom plate of each fixed capacitor reaches the other strap through a met3 band across the axis and a met4 pad under that strap, xcf_p in its upper half and xcf_n in its lower half, so that the two bands do not cross. The bank's bottom plates leave on met3 to the outside, the lower capacitors farther out.

Above the tank are three rows of transistors and one of resistors and capacitors.

| Row | Devices |
|---|---|
| 1 | pmos and nmos halves of the pair, extinction switch, the four tuning switches with their pulls |
| 2 | pmos of rx_gm: header, xm3, the dummy xdp, the mirror units and the power-down pulls |
| 3 | nmos of rx_gm, the tail mirror, base tail, quench switch, gain legs and their switches |
| 4 | degeneration resistors side by side, release resistors, the bias resistors of rx_gm, xcfilter, xcvcas and the four units of xcin |

Each transistor comes from the generator with its own guard ring (tied to vss for nmos, to vdd for pmos through the ring's met1) and gate contacts at the top, or at both ends where the fingers are too close. Sources and drains are joined by met2 straps across the fingers, one near each end of the fingers. Every terminal rises on a met3 riser (one every 8 um on wide devices) to a met4 track of its net in the channel above its row. Tracks of one net in several channels meet on a met3 column at the right edge, and the lc tracks meet the met5 straps through via4 where they cross them. Resistors longer than 10 um are drawn as equal segments in series, joined on met1, and the 4 pF input capacitor of rx_gm as four units of 22.35 um, which the schematic lists one by one.

## Ports

Every port is labelled on metal in the top cell: lc_p and lc_n on their met5 straps at the height of the fixed capacitors' centre, every other port on its met4 track.

| Port | Layer |
|---|---|
| lc_p, lc_n | met5 |
| rf_in, ib_gm, ib_osc, quench_b, extinct, extinct_b, tune[3:0], gain[5:0], bias_en, bias_enb, vdd, vss | met4 |

## Tank loop resistance

Extraction is capacitance only, so the series resistance of the tank wiring is estimated by the script from its own geometry (squares times sheet resistance: met3 and met4 0.047, met5 0.029 ohm per square). The loop is taken from the lc_p and lc_n labels through the straps to each tank capacitor and, for the fixed capacitors, through the met3 band across the axis. The largest such path is 0.132 ohm, against 0.3 ohm allowed.

## Results

| Figure | Value |
|---|---|
| size | 297.1 x 251.1 um, 74,580 um2 |
| DRC | no error in the KLayout deck nor in Magic's full rules |
| LVS | the extracted layout matches the schematic |
| extracted wiring capacitance | 4019 fF over all nets |
| tank loop resistance | 0.132 ohm |
| fixed MIM | xcf_p and xcf_n 17.8 x 17.8 um (20.6 um on the schematic before extraction) |

The wiring adds about 0.4 pF across the tank (164 fF from lc_p to lc_n directly, most of the rest from each node to vss, vdd and the nets of xm3), which moved the resonance at tune code 7 from 431 MHz to 399 MHz at tt. The fixed MIM was then resized from 20.6 um to 17.8 um. The tank bench (signoff/rx.toml, extracted core) gives:

| Corner | Tune code | Trimmed error | Untrimmed error (code 7) | Range |
|---|---|---|---|---|
| tt | 7 | +0.69% | +0.69% | 407.8 to 458.5 MHz |
| ss_cold | 3 | -0.23% | -3.59% | 389.4 to 440.8 MHz |
| ff_hot | 13 | -0.05% | +5.49% | 425.7 to 489.8 MHz |

The step from code 7 to code 8 is 2.2% at tt, against 1% on average, because the parasitic capacitance of the bank plates weighs more on the least bits.

The core's own row (signoff/core.toml, benches/core_tank.sp) takes the resonance of the extracted rx_core with the tank model at tune code 7 and regeneration code 32: 437.2 MHz at tt, 418.5 MHz at ss_cold and 456.7 MHz at ff_hot, within the row's 405 to 465 MHz.

## Start-up with the loop resistance

The small-signal start-up code at ff_hot was taken from the noise bench (it finds the code by .ac of the whole receiver on the extracted core) once with the tank model as it is and once with the 0.132 ohm of the loop added to the inductor's 12.7 ohm. The copy of the tank model and the runs, from the project's root after `make layout`:

    sed 's/^r1 mid lc_n 12.7$/r1 mid lc_n 12.832/' spice/tank_inductor.spice > build/layout/tank_inductor_wired.spice
    signoff sim signoff/rx.toml noise --corner ff_hot --samples 0
    RX_TANK=build/layout/tank_inductor_wired.spice signoff sim signoff/rx.toml noise --corner ff_hot --samples 0

| Tank | Start-up code at ff_hot | Noise figure |
|---|---|---|
| spice/tank_inductor.spice | 23 | 9.05 dB |
| with 0.132 ohm more in series | 24 | 9.05 dB |

One code for 0.13 ohm agrees with the estimate of about 10 codes per ohm. The startup bench itself could not be run on the extracted core, because it reads the tail current of xosc.xmq by its device name, which the flat extracted netlist does not keep. At tt the extracted core starts up at code 9 with a noise figure of 8.11 dB.

## Simulation time

The extracted rx_core holds every finger of a multi-finger transistor as a device of its own (461 transistors against 64 on the schematic) and 593 wiring capacitors. The mds_noise bench at tt on the extracted core took 1786 s of user and 7 s of system CPU (29.8 minutes), against 725 s on the schematic, and still saw no pulse from noise alone (tune code 7, operating code 27, start-up code 9). This is over the 15 CPU minutes allowed for one transient run. The run:

    /usr/bin/time -v signoff sim signoff/rx.toml mds_noise --corner tt --samples 0

## Matching plan not drawn

This first cut places the devices in plain rows and leaves out part of the matching plan.

- The pair halves are drawn as separate multi-finger devices side by side, not interdigitated in common centroid, and have no dummies at the ends.
- The base tail and gain legs are separate devices in row 3 beside their mirror diode xmd, not one array of 2/2 units around it.
- Every device has its own generator guard ring. There is no common guard ring around the pair or around the transconductor.
- The two degeneration resistors are drawn side by side, and the bank and fixed MIM are mirrored about the tank's axis, as planned.
- The tracks of each channel run to the right edge, which leaves the layout about twice as large as it needs to be.

## Planted fault

tests/faults/fixed_cap_via3.patch leaves out the via3 array between the fixed capacitors' bottom-plate bands and their met4 pads, so that the bottom plates of xcf_p and xcf_n float. LVS of signoff/core.toml fails on it (the [[fault]] entry of that file).
