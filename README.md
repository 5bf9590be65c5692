# caesura-regen-rx

caesura-regen-rx is a 433 MHz super-regenerative OOK receiver macro in SKY130 for an implantable nerve stimulator. From a 1.8 V supply it turns a Manchester-coded carrier at -70 dBm from a 50 ohm antenna into one data pulse per 1 us quench period, decides the bits on chip with clock recovery locked to the quench, and draws under 1 uA in power-down. Its regeneration gain is either calibrated once and held (the calibrated mode, in which the specification is signed off) or held by a loop in the logic at a noise pulse rate of about 1.5% (the tracking mode, for -85 dBm). A quenched, complementary cross-coupled LC oscillator regenerates on an off-chip tank once every quench period, and the time its envelope takes to reach the slicing level reveals the carrier.

```
                 lc_p  lc_n  (off-chip 56 nH, Q 12)
                   |     |
 rf_in --[rx_gm]-->+-----+--[rx_buf]--buf--[rx_env]--env/env_ref--[rx_slice]--+--> data
        cascode   |rx_osc|  source      square-law      CS pair, comparator,   |
        gm        |pair, tail, 6 coarse and 2 fine legs, two inverters         |
                  |4-bit tune bank, extinction switch                          |
                   ^  quench_b, extinct, code[7:0]  ^ bias_en                  v
 clk, en --[rx_logic: rx_wake sequencer | rx_decode: capture, phase, decision | rx_track: loop]--> bit, bit_valid, locked
 coding, track_en, gain[5:0] ------------------------------------------------^                 --> code[7:0], clip
 ibias ---[rx_bias: 10 uA copies to every block]
```

## Results

These rows are the table of `signoff run signoff/rx.toml` in CI, at tt (1.8 V, 27 C), ss_cold (1.62 V, 0 C, res and cap high) and ff_hot (1.98 V, 70 C, res and cap low). In every row rx_core (rx_gm and rx_osc) is its extracted layout, Magic's extraction with the fingers of each transistor merged, and rx_buf, rx_env, rx_slice, rx_bias and the logic's drive cells are schematics. signoff labels a row "on the schematic" whenever a bench holds any schematic block. Worst is the worst value over the corners (or samples) of the row. The noise figure, and the noise that every transient bench adds at the 50 ohm source, are estimates from .noise, because ngspice has no periodic noise analysis and its devices are silent in transient. The logic rows name the wake-up logic, as the specification's rows do; the flow's rows and the reset test judge rx_logic (rx_wake, rx_decode and rx_track), and logic_bench_failures judges rx_wake alone. The rows of the tracking mode marked model plant run rx_logic on Verilator against the plant of the model fitted at the corner from block runs on the extracted core; its packet at -85 dBm runs on transistors. Every other row runs in the calibrated mode. The run that made the table (commit, machine, CPU time) is named in doc/runs.md.

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| MDS: pulses in 20 quench periods, carrier at -70 dBm from 50 ohm with the input-referred noise | at least 20 | 20 | pulses | tt pin_dbm=-70 | 20 | 20 | met on the schematic |
| MDS: pulses in 20 quench periods with the noise seed alone | at most 0 | 0 | pulses | tt | 0 | 0 | met on the schematic |
| front-end noise figure at 433 MHz, tank and pair included (estimate from .noise) | at most 12 | 9.1308 | dB | ff_hot | 7.6835 | 9.1308 | met on the schematic |
| pattern 10 at -60 dBm from enable: bit errors (whole circuit on transistors) | at most 0 | 0 | bits | tt | 0 | 0 | met on the schematic |
| pattern 10 at -60 dBm: first correct pulse after enable | at most 10 | 2.7832 | us | ff_hot | 2.7647 | 2.7832 | met on the schematic |
| pattern 01 at -70 dBm at typical, from enable: bit errors (whole circuit on transistors) | at most 0 | 0 | bits | tt | 0 | 0 | met on the schematic |
| tank frequency error from 433 MHz after trim | at least -1.5, at most 1.5 | -0.38293 | % | ff_hot | -0.38293 | 0.15996 | met on the schematic |
| tank frequency error from 433 MHz at the middle tuning code, before trim (reported) | no limit | 0.15996 | % | tt | -4.0706 | 4.6148 | measured on the schematic (stretch) |
| average active supply current | at most 2.2 | 1.0869 | mA | tt | 1.0869 | 1.0869 | met on the schematic |
| power-down supply current | at most 1 | 0.20187 | uA | ff_hot | 0.20187 | 0.20187 | met on the schematic |
| lowest regeneration code at which the pair overcomes the tank loss | at least 1 | 11 | code | tt | 11 | 19 | met on the schematic |
| regeneration codes left above the calibrated operating code | at least 0 | 34 | codes | ff_hot | 34 | 44 | met on the schematic |
| lowest regeneration code at which the pair overcomes the tank loss, 10 mismatch samples | at least 1 | 5 | code | tt sample 4 | 5 | 19 | met on the schematic |
| regeneration codes left above the calibrated operating code, 10 mismatch samples | at least 0 | 26 | codes | tt sample 9 | 26 | 43 | met on the schematic |
| model MDS less the extracted core's MDS at typical | at least -3, at most 3 | -1.9924 | dB | tt | -1.9924 | -1.9924 | met on the schematic |
| MDS stretch: pulses in 20 quench periods with the carrier at -80 dBm | at least 20 | 20 | pulses | tt pin_dbm=-80 | 20 | 20 | met on the schematic (stretch) |
| reverse isolation from tank to antenna (stretch) | at least 40 | 73.112 | dB | ss_cold | 73.112 | 74.329 | met on the schematic (stretch) |
| self-checking bench of the wake-up logic against its model | at most 0 | 0 |  | tt | 0 | 0 | met |
| outputs left unknown after reset, in Icarus | at most 0 | 0 |  | tt | 0 | 0 | met |
| routing violations of the wake-up logic in the kit's OpenROAD flow | at most 0 | 0 |  | tt | 0 | 0 | met |
| setup slack at the slow corner with a 5% derate | at least 0 | 0.7656 | ns | tt | 0.7656 | 0.7656 | met |
| hold slack at the slow corner with a 5% derate | at least 0 | 0.6064 | ns | tt | 0.6064 | 0.6064 | met |
| setup slack at the fast corner with a 5% derate | at least 0 | 3.8146 | ns | tt | 3.8146 | 3.8146 | met |
| hold slack at the fast corner with a 5% derate | at least 0 | 0.1109 | ns | tt | 0.1109 | 0.1109 | met |
| tracking mode, idle channel: noise pulse rate at the settled code, last 5e5 of 1e6 windows from the calibrated operating code (model plant, rx_logic on Verilator) | at least 0.002, at most 0.05 | 0.016145 |  | tt | 0.016145 | 0.016954 | met on the schematic |
| tracking mode: change of the small-signal log gain at the settled code when the temperature rises 10 K, starting from the code settled before (model plant) | at least -0.3, at most 0.3 | 0.10369 | nat | tt | -0.018465 | 0.10369 | met on the schematic |
| tracking mode: change of the small-signal log gain at the settled code when the temperature falls 10 K, starting from the code settled before (model plant) | at least -0.3, at most 0.3 | -0.039619 | nat | tt | -0.039619 | -0.019834 | met on the schematic |
| tracking mode: time from the first window at the calibrated operating code until the code stays within one step of its settled median for 10 ms (model plant) | at most 5 | 0.904 | ms | ss_cold | 0.592 | 0.904 | met on the schematic |
| tracking mode: the same settling time for a part calibrated 10 K colder, from its own operating code (model plant) | at most 5 | 1.616 | ms | tt | 0.624 | 1.616 | met on the schematic |
| tracking mode: the same settling time for a part calibrated 10 K warmer, from its own operating code (model plant) | at most 5 | 0.592 | ms | tt | 0.112 | 0.592 | met on the schematic |
| tracking mode: the same settling time on a wake-up 10 K colder, from the written-back code of the code settled at this corner's temperature (model plant) | at most 5 | 1.289 | ms | ff_hot | 0.69 | 1.289 | met on the schematic |
| tracking mode: the same settling time on a wake-up 10 K warmer, from the written-back code of the code settled at this corner's temperature (model plant) | at most 5 | 1.4 | ms | ss_cold | 0.528 | 1.4 | met on the schematic |
| tracking mode: bit error rate of the decoder's own decisions at -85 dBm over at least 1e5 payload bits, Manchester packets 2% fast and 2% slow in turn, of a 4-bit preamble and 64 bits, every bit of a packet not acquired an error (model plant) | at most 0.001 | 0.024835 |  | ff_hot | 0.00032253 | 0.024835 | missed on the schematic |
| tracking mode: bit error rate of the decoder's own decisions at -70 dBm over at least 1e5 payload bits, Manchester packets 2% fast and 2% slow in turn, every bit of a packet not acquired an error (model plant) | at most 1e-05 | 6.2715e-05 |  | ss_cold | 8.9593e-06 | 6.2715e-05 | missed on the schematic |
| tracking mode on transistors: payload bit errors of the packet of the preamble 10 and the payload 01 at -85 dBm from enable, the loop starting from the written-back code of its settled code, decoded on chip | at most 0 | 0 | bits | tt | 0 | 0 | met on the schematic |
| payload bit errors decoded on chip by rx_decode, preamble 10 and payload 01 at -70 dBm from enable (whole circuit on transistors) | at most 0 | 0 | bits | tt | 0 | 0 | met on the schematic |
| time from the packet's first window to locked, in bits: within the two bits of the preamble | at most 2 | 1.6501 | bits | ss_cold | 1.6501 | 1.6501 | met on the schematic |
| data pulses from a 0.5 V common-mode step on the tank and a 1.62 to 1.98 V supply step, no carrier (rx_buf, rx_env, rx_slice) | at most 0 | 0 | pulses | tt | 0 | 0 | met on the schematic |
| data pulses when the tank's common-mode step falls on the window edge, where the offset storage is released (rx_buf, rx_env, rx_slice) | at most 0 | 0 | pulses | tt | 0 | 0 | met on the schematic |
| tank amplitude (differential peak) at which data rises, slow ramp; the bounds are 0.22 nat either side of 0.1 V | at least 0.08, at most 0.125 | 0.11828 | V | ff_hot | 0.089595 | 0.11828 | met on the schematic |
| slicing level over 10 mismatch samples, detector, replica and slicer offsets together | at least 0.08, at most 0.125 | 0.098585 | V | tt sample 10 | 0.098585 | 0.10299 | met on the schematic |
| slicing level over 10 mismatch samples with the offset stored in settle: within 5% of the nominal 0.1 V | at least 0.095, at most 0.105 | 0.10299 | V | tt sample 3 | 0.098585 | 0.10299 | met on the schematic |
| data pulses of the detection chain with the tank quiet | at most 0 | 0 | pulses | tt | 0 | 0 | met on the schematic |
| data edges of the detection chain and its bias from enable to the first window, no carrier | at most 0 | 0 | edges | tt | 0 | 0 | met on the schematic |
| data edges from enable to the first window, pattern 10 at -60 dBm (whole circuit on transistors) | at most 0 | 0 | edges | tt | 0 | 0 | met on the schematic |
| quench and extinct stay released while clk is stopped low in the window, 21 us (calibration) | at least 1 | 1 |  | tt | 1 | 1 | met on the schematic |
| rising clk edges from en to the first settle phase | at least 10, at most 10 | 10 | edges | tt | 10 | 10 | met on the schematic |
| small-signal log gain over the window at the start-up code plus the datasheet offset | at least 3.5, at most 4.3 | 4.0686 | nat | ff_hot | 3.8452 | 4.0686 | met on the schematic |
| settled differential amplitude at the operating code, window held open: at least twice the slicing level | at least 0.2 | 0.22023 | V | ss_cold | 0.22023 | 0.2469 | met on the schematic |
| change of the log gain at the operating code when the temperature rises 10 K with the codes held | at least -0.3, at most 0.3 | -1.0097 | nat | ff_hot | -1.0097 | -0.58598 | missed on the schematic |
| change of the log gain at the operating code when the temperature falls 10 K with the codes held | at least -0.3, at most 0.3 | 0.98672 | nat | ff_hot | 0.61101 | 0.98672 | missed on the schematic |
| log gain at the start-up code plus the offset after calibration at 0 C, at the corner's process and supply | at least 3.5, at most 4.3 | 4.3619 | nat | ff_hot | 3.8452 | 4.3619 | missed on the schematic |
| log gain at the start-up code plus the offset after calibration at 70 C, at the corner's process and supply | at least 3.5, at most 4.3 | 3.5256 | nat | ss_cold | 3.5256 | 4.0686 | met on the schematic |
| how early the tank's envelope reaches the slicing level with the carrier at -70 dBm, worst of 20 windows: growth rate times the time left to the window's end | at least 0.3 | 1.3176 | nat | ff_hot pin_dbm=-70 | 1.3176 | 1.4748 | met on the schematic |
| how far the largest noise-only envelope of 20 windows stays below the slicing level: ln of the level over that envelope | at least 0.3 | 0.53921 | nat | ff_hot | 0.53921 | 0.68248 | met on the schematic |
| self-checking bench of the decoder and clock recovery against its packet model, both codings | at most 0 | 0 |  | tt | 0 | 0 | met |
| the decoder bench's streams of the loop bench's plant, Manchester packets 2% off at a noise rate of 3%, each decided bit for bit as sent | at most 0 | 11 |  | tt | 11 | 11 | missed |
| self-checking bench of the regeneration loop against its reference model, both codings | at most 0 | 0 |  | tt | 0 | 0 | met |
| in Manchester the decoder reaches a bit error rate of 1e-3 within 1 dB of the level at which the model's own decision does | at most 1 | 0.80432 | dB | tt | 0.80432 | 0.80432 | met on the schematic |

Rows not met, and parts of the specification not built yet, are listed with their figures and reasons in signoff/pending, which CI prints. The stretch row at -80 dBm is judged at tt alone and fails at slow transistors, 1.62 V and 70 C; at tt it is met at the calibrated offset since the transient benches place the carrier where the trapezoidal tank answers as at 433 MHz (doc/failures/bench-trapezoidal-detuning.md), and before that the carrier sat 0.6% off the integrated tank and gave 3 pulses in 20 windows. Stretch rows gate nothing.

## Use

```
make typ                           # the whole receiver at tt, preamble 10 and pattern 01 at -70 dBm, prints the bits sent, decided from the pulses and decoded on chip
make typ PATTERN=10 PIN_DBM=-65    # another pattern (at most 3 bits) and level
make test                          # unit tests, then signoff run on every configuration in signoff/
make layout                        # draws rx_core, extracts it, signoff run signoff/core.toml
make corners                       # the receiver over corners and crossings, mismatch at tt, packets decoded on chip, the noise margin over five noise records, the tracking mode at the crossings, over mismatch and with noise alone, into doc/corners.md
make crossings                     # each block's shortest bench at the crossings, into doc/corners.md
make model                         # the model of errors and noise fitted at tt, its MDS, doc/model_ber.png and doc/model_pulse_probability.png
make loop_ber                      # the loop bench at tt, ss_cold and ff_hot, then doc/loop_ber.png, bit error rate in both modes
make op                            # operating point of every device, into doc/operating_point.md
make gm                            # the rx_gm decks on its schematic at tt, ss_cold and ff_hot, into build/blocks/
make plots                         # the datasheet's curves on the extracted core at tt, ss_cold and ff_hot, into doc/
make datasheet                     # the datasheet from doc/datasheet.rst, build/datasheet/caesura-regen-rx.pdf
```

make typ simulates the netlist that CI signs off: it writes build/typ/rx_typ.toml, a copy of signoff/rx.toml with one bench (benches/packet.py), and runs it with `signoff sim` at tt, so that rx_core is its extraction. It prints the bits sent, the bits that the decision rule gives from the data pulses and the bits that rx_decode decided on chip (a ? where it decided none, as for the first preamble bit, which gives the phase), each with the preamble apart from the payload (10|01), then the payload as sent and as decided on chip on lines of their own, and the pulse of each window, with a space after the preamble's windows. PATTERN must be of 0 and 1 and PIN_DBM a number, and the packet must fit one transient run of 15 CPU minutes (five bits with the preamble), or nothing is simulated. A five-bit packet (PATTERN=110 at -65 dBm) stopped at tt with ngspice's "timestep too small" 1.4 us before its end, on a clean clone of commit c10cdc1 (doc/failures/typ-five-bit-timestep.md); the four-bit packet of the default ran without error.

The targets build what they need from source: the d_cosim library of rx_logic (ngspice vlnggen), its gate-level netlist (Yosys), the kit's standard cells with the parallel fingers of each cell as one device with the multiplier m (layout/merge_fingers.py --cells, the same circuit; rtl/README.md), and the layout of rx_core with its extraction (gdstk, Magic through `signoff extract`, then layout/merge_fingers.py, which joins the fingers of each extracted transistor so that the transients run at the schematic's speed). make corners and make crossings are not part of CI. `make op` writes the operating-point table, `make gmid` the gm/ID tables of doc/gmid/ and doc/gmid.png, from which the blocks are sized. The tables cover nfet_01v8 and pfet_01v8 and also their low-Vt variants, which the oscillator pair, the extinction switch, the followers, the slicer pair and the bias reference use, because with nfet_01v8 and pfet_01v8 alone those stacks do not fit in 1.62 V at 0 C (doc/failures/osc-stack.md, doc/failures/chain-levels.md). `signoff sim signoff/rx.toml BENCH --corner tt` runs one bench at one corner.

make datasheet simulates nothing. It copies the tables that it shares with other documents (the results above, the blocks, the calibration figures, the phases of rx_wake, the decoder's tables, the layout's figures and signoff/pending) out of those files, so that each table is kept in one place, and it fails when an image or table that doc/datasheet.rst names is missing, among them doc/model_ber.png and doc/model_pulse_probability.png of make model. make plots (tools/plots.py) runs the trim search, calibration and a transient from enable through the receiver benches' decks (harness/rxbench.py) on the extracted core, at most two ngspice processes at once, and writes doc/log_gain_per_code.png, doc/tank_frequency_per_tune.png and doc/supply_current_by_phase.png with their tables; it is not part of CI.

## Tools

The project needs `signoff`, the sign-off command installed on this machine (`signoff help`). It judges every row of the specification on the project's benches at each corner. Only a run whose last line is SIGNOFF PASS is signed off; SIGNOFF OPEN means that everything that failed is on the pending list. It also needs ngspice 45 (with vlnggen), Verilator, Icarus Verilog, Yosys, OpenROAD with its flow scripts, Magic (for the kit's device generators), the sky130A PDK under $PDK_ROOT, GNU make and Python 3 with NumPy, gdstk, matplotlib and rst2pdf. tools/install.sh checks for the tools and installs what is missing from Debian's packages and PyPI. NumPy, gdstk, matplotlib and rst2pdf come from PyPI, since the python3 on PATH is not Debian's.

## Blocks

| Block | File | Function |
|---|---|---|
| rx_gm | spice/rx_gm.spice | cascode transconductor, 0.64 mA, 9.5 mS or more, with a matched pmos source |
| rx_osc | spice/rx_osc.spice | cross-coupled pair on split, degenerated tails; gain[5:0] legs of 3.8 uA, fine0 and fine1 legs of a quarter and a half of one; quench switch; extinction switch; fixed MIM and tune[3:0] bank |
| rx_buf | spice/rx_buf.spice | AC-coupled pfet_01v8_lvt source followers |
| rx_env | spice/rx_env.spice | source-coupled square-law detector, 20 ns filter, replica reference |
| rx_slice | spice/rx_slice.spice | two resistor-loaded pairs, offset storage on capacitors in the settle phase with the designed offset after it, comparator, two inverters |
| rx_bias | spice/rx_bias.spice | 10 uA reference copied to every block |
| rx_core | spice/rx_core.spice, layout/rx_core.py | the drawn core, rx_gm and rx_osc (doc/layout.md) |
| rx | spice/rx.spice | the top, with rx_analog, its analog part, and rx_logic |
| rx_wake | rtl/rx_wake.sv | wake-up sequencer and quench |
| rx_decode | rtl/rx_decode.sv | window capture, marker and phase, clock recovery, Manchester and 20/80 decisions |
| rx_track | rtl/rx_track.sv | the tracking mode's loop: noise pulses counted in carrier-free windows, the 8-bit code, clip |
| rx_logic | rtl/rx_logic.sv, spice/rx_logic_cosim.spice | rx_wake, rx_decode and rx_track, co-simulated by d_cosim (Verilator), synthesized by Yosys for the sleep bench and the OpenROAD flow |
| tank | spice/tank_inductor.spice | 56 nH differential with 12.7 ohm and 0.2 pF of pad on each side |

The ports, phases, decoder and calibration sequence of the logic are in rtl/README.md, the calibration of the regeneration trim with its offset formula and the temperature step after which it must be repeated in doc/calibration.md, the layout of rx_core in doc/layout.md, the operating point of every device at three corners and two crossings in doc/operating_point.md (make op), the receiver over corners, crossings and mismatch in doc/corners.md, the model of errors and noise with its fit at tt and the decoder against it in doc/model.md, the design review's findings with the runs that cover them in doc/design_review.rst, and the runs behind the figures, with the CPU time of each bench, in doc/runs.md. Each design failure met on the way has a note in doc/failures/.

## Benches

The decks (.sp) and the command benches that signoff/rx.toml, signoff/core.toml and the make targets run are in benches/. The SystemVerilog testbenches of the logic are in testbench/, and the modules that the benches share are the package harness/:

| Module | Contents |
|---|---|
| harness/rxbench.py | the receiver's decks: corner, netlist, trim search, calibration, noise estimate and transient runs |
| harness/ngspice.py | ngspice runs, the kit's corner header, tables and measures read back |
| harness/measure.py | resonance, trim codes, noise figure, envelope margins, pulse counting and bit decoding |
| harness/wake_edges.py | edges of data between enable and the first window |
| harness/logic_sim.py | builds and runs of the logic testbenches on Verilator and Icarus, and the counts in their logs |
| harness/bitstream.py | pulse streams of packets drawn from the model, decided bits aligned with the bits sent |
| harness/loop_sim.py | the regeneration loop of rx_logic on Verilator against a plant of pulse probabilities |

Each bench puts the project's root on its module path itself, so that it finds harness/ under signoff and by hand (`python3 benches/tank.py`) without an installed package.

Every bench of signoff/rx.toml finds its own trims and noise: the tune code nearest 433 MHz and the small-signal start-up code (the lowest regeneration code whose tank conductance at resonance is negative, by .ac), then the calibrated start-up code c as the product finds it (the first code at which data is high in a window held open, by short transients of rx_analog bracketed one to eight codes above the small-signal code), and the operating code c + round(0.19 (23 + c)), failing rather than clipping when that passes code 63. The transient benches add the input-referred noise of the front end at the 50 ohm source, from a .noise run at the same corner with the pair one code below the small-signal start-up code, as seeded Gaussian samples every 0.1 ns. mds_carrier and mds_noise print the margin of the tank's envelope to the slicing level in nat from their own runs. Measurements (resonance, trim search, noise figure, pulse counting, bit decoding) are in harness/measure.py, with unit tests in tests/.

The tracking mode is judged by the loop bench (benches/loop.py) at each corner. It fits the model at the corner and at 10 K colder and warmer from block runs, with the growth fitted after an empty and after a pulsed window (model/plant.py, doc/model.md), and runs rx_logic on Verilator against that plant (harness/loop_sim.py), each window's pulse drawn from the plant at the loop's code and conditioned on the window before. It prints the settled noise pulse rate over 1e6 idle windows, the settled log gain and its change with 10 K, the settling time from the calibrated operating code, from that of a part calibrated 10 K away and from the code written back at the corner's temperature on a wake-up 10 K colder or warmer, and the bit error rate of the decoder's own decisions over 1e5 payload bits at -85 and -70 dBm, with packets 2% fast and 2% slow in turn. From the rates at -88, -85 and -82 dBm it prints the level at which the bit error rate falls through 1e-3 (ber_level_dbm, no limit), and it prints the code's change under packets at -88 dBm. `make corners` runs the settling from the written-back code over 5 seeds (loop.py --written-seeds 5) into doc/corners.md. The same bench then runs the receiver on transistors in the tracking mode, woken with the written-back code of its settled code, on the preamble 10 and the payload 01 at -85 dBm, decoded on chip. track_bench checks rx_track against a reference model of the loop's rules on Verilator.

The packet bench (benches/packet.py) runs the receiver from enable with rx_logic co-simulated, on the preamble 10 and the payload 01 at -70 dBm from the first window, and reads bit and bit_valid: each rise of bit_valid gives the bit whose last capture closed at most one bit earlier, so that a missing, doubled or slipped bit counts as an error. It also decodes the pulses by the decision rule alone, for comparison. decoder_bench runs rx_logic on Verilator against a model of the packet and the decision rules (rtl/README.md), and the model bench runs it on pulse streams drawn from the model that it fits at tt, against the model's own decision (doc/model.md).
