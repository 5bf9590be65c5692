================
caesura-regen-rx
================

--------------------------------------------------------------
433 MHz super-regenerative OOK receiver macro in SKY130
--------------------------------------------------------------

.. include:: plots_run.rst

Design
======

caesura-regen-rx receives a Manchester-coded OOK carrier at 433 MHz for an implantable nerve stimulator. From a 1.8 V supply it turns a carrier at -70 dBm from a 50 ohm antenna into one data pulse per 1 us quench period, ten quench periods to a bit at 100 kbps, and it draws under 1 uA in power-down.

A cascode transconductor injects the antenna current into an off-chip LC tank, across which a complementary cross-coupled pair regenerates once in every quench period. The oscillation grows from the carrier when one is present and from noise otherwise, so whether the tank's envelope reaches the slicing level (0.1 V differential peak) before the end of the 250 ns window reveals the carrier. AC-coupled source followers isolate the tank, a square-law detector with a half-size replica recovers the envelope against the followers' common mode, and a resistor-loaded slicer with offset storage and two inverters turns it into data. The sequencer rx_wake wakes the receiver and derives the quench from the 4 MHz clock, and the decoder rx_decode turns the data pulses into bits with clock recovery locked to the quench (see Decoder).

The regeneration gain over the window is exponential in the net negative conductance of the tank, which at the operating point is only a few tenths of the tank loss. The regeneration trim gain[5:0] is therefore calibrated on each part, and the receiver runs at an operating code derived from the calibrated one (see Calibration).

.. include:: ../build/datasheet/tables/block_diagram.txt
   :literal:

.. csv-table:: Blocks
   :file: ../build/datasheet/tables/blocks.csv
   :header-rows: 1
   :widths: 12 28 60

Origin of the figures
---------------------

Every figure in this datasheet is marked with its origin.

.. list-table::
   :header-rows: 1
   :widths: 18 82

   * - Mark
     - Meaning
   * - extracted
     - rx_core (rx_gm and rx_osc) is simulated as Magic's extraction of its layout with the fingers of each transistor merged (layout/merge_fingers.py). rx_buf, rx_env, rx_slice, rx_bias and the logic's drive cells are schematics. This is the netlist of every bench of signoff/rx.toml, which signoff itself labels "on the schematic" because the benches hold schematic blocks.
   * - schematic
     - every block is simulated as its schematic, with estimated wire loads.
   * - model
     - the Python model of errors and noise (make model), whose regeneration gain and seed noise are taken from the block benches.
   * - .noise estimate
     - ngspice has no periodic noise analysis and its devices are silent in transient. The noise figure, and the noise that every transient bench adds at the 50 ohm source as seeded Gaussian samples, are estimates from a .noise run at the same corner with the pair one code below the small-signal start-up code.

Operating conditions
--------------------

.. list-table::
   :header-rows: 1
   :widths: 40 30 30

   * - Condition
     - Value
     - Note
   * - supply vdd
     - 1.62 to 1.98 V
     - 1.8 V typical
   * - temperature
     - 0 to 70 C
     - 27 C typical
   * - corners simulated
     - tt, ss_cold, ff_hot
     - tt at 1.8 V and 27 C, ss_cold at 1.62 V and 0 C with res and cap high, ff_hot at 1.98 V and 70 C with res and cap low
   * - bias current at ibias
     - 10 uA, sunk by the system
     - switched off with en
   * - clk
     - 4 MHz
     - may run in power-down
   * - antenna source
     - 50 ohm
     - power is the available power in dBm
   * - tank inductor (off-chip)
     - 56 nH differential, Q of 12
     - 12.7 ohm and 0.2 pF of pad on each side (spice/tank_inductor.spice)
   * - load on data
     - 20 fF
     -

Ports and pins
==============

.. list-table:: Ports of rx
   :header-rows: 1
   :widths: 18 12 70

   * - Port
     - Direction
     - Function
   * - rf_in
     - input
     - antenna, from a 50 ohm source
   * - lc_p, lc_n
     - inout
     - terminals of the off-chip tank inductor
   * - ibias
     - input
     - 10 uA reference current, sunk by the system
   * - clk
     - input
     - 4 MHz clock, divided by four for the quench
   * - en
     - input
     - asynchronous enable, high to receive
   * - coding
     - input
     - 0 for Manchester, 1 for the 20/80 variant; static while en is high
   * - tune[3:0]
     - input
     - static tuning trim of the tank's MIM bank
   * - gain[5:0]
     - input
     - static regeneration trim, legs of 3.8 uA on a base tail of 76 uA
   * - data
     - output
     - high while the detected envelope is above the slicing level, one pulse per quench period with the carrier present
   * - bit
     - output
     - the bit last decided by rx_decode
   * - bit_valid
     - output
     - high for one clk period after each decided bit
   * - locked
     - output
     - high while rx_decode holds the bit phase
   * - vdd, vss
     - supply
     - 1.62 to 1.98 V

The sequencer rx_wake has the ports below inside rx. Its outputs reach the analog blocks with their complements (bias_enb, quench_b, extinct_b) through kit drive cells.

.. csv-table:: Ports of rx_wake
   :file: ../build/datasheet/tables/wake_ports.csv
   :header-rows: 1
   :widths: 18 12 70

rx_core is the drawn part of the macro. Its pins are labelled on metal in its top cell.

.. csv-table:: Pins of rx_core
   :file: ../build/datasheet/tables/core_ports.csv
   :header-rows: 1
   :widths: 80 20

Operation
=========

When en rises, rx_wake enables the bias and holds the tank's extinction switch closed while the bias settles. It then repeats a quench period of four clk periods (settle, window, extinction) for as long as en stays high. Every output changes on a rising clk edge, so stopping clk in any phase holds that phase.

.. csv-table:: Phases
   :file: ../build/datasheet/tables/phases.csv
   :header-rows: 1
   :widths: 28 14 14 14 30

.. csv-table:: Enable timing
   :file: ../build/datasheet/tables/enable_timing.csv
   :header-rows: 1
   :widths: 60 40

These counts hold when en rises at least 0.5 ns before a rising clk edge, which then counts as the first. data stays low from enable to the first window.

.. csv-table:: rx_wake alone: phases on the d_cosim model of the RTL, power-down current on the gate-level netlist on kit cells
   :file: ../build/datasheet/tables/wake_measured.csv
   :header-rows: 1
   :widths: 40 12 12 12 12 12

Decoder
=======

rx_decode decides the bits on chip. It captures one flag a quench period while data pulses in the window or the first extinction clock, finds the bit phase from a marker in the preamble, follows a transmitter bit rate within 2% of 100 kb/s, and decides each bit from the windows of its two halves. coding selects Manchester (0) or the 20/80 variant of "Super-regenerative receiver at 433 MHz", section 3 (1). A packet begins with a preamble of at least two bits, 10 in Manchester and 11 in the 20/80 variant, and may begin in the first window after en. A carrier of -10 dBm lifts data late in the extinction, after the capture gate has closed, so it sets no flag.

.. csv-table:: Packet
   :file: ../build/datasheet/tables/packet.csv
   :header-rows: 1
   :widths: 20 40 40

.. csv-table:: Decision
   :file: ../build/datasheet/tables/decision.csv
   :header-rows: 1
   :widths: 16 52 32

.. csv-table:: Output timing
   :file: ../build/datasheet/tables/decoder_timing.csv
   :header-rows: 1
   :widths: 55 45

While en is low, bit, bit_valid and locked are 0. bit_valid rises on the rising clk edge 250 ns after the end of a window, edge 13 + 4n after en, and lasts one clk period. On transistors, the packet of the preamble 10 and the payload 01 at -70 dBm locks 1.65 bits after the packet's first window and decodes without error at tt, ss_cold and ff_hot (rows packet_payload_errors and packet_lock).

Bit error rate of the decoder against the model's own decision, on pulse streams drawn from the model fitted at tt (model):

.. csv-table:: Decoder against the model at tt
   :file: ../build/datasheet/tables/decoder_model.csv
   :header-rows: 1
   :widths: 14 14 16 18 14 24

Calibration
===========

The tuning code and the regeneration code are static inputs held by the system. The tuning code is trimmed first, to the code whose resonance lies nearest 433 MHz. The regeneration trim is then calibrated at power-up and again after every temperature change of 2.5 K, in this sequence:

#. Raise en, give 11 rising clk edges and stop clk low. This holds quench and extinct released, so the receive window stays open.
#. Step gain[5:0] up from code 0, holding each code for at least 20 us, with no carrier at rf_in, because a carrier raises the tank's amplitude in the held window and gives a lower code.
#. Take the first code at which data is high as the calibrated start-up code c.
#. Set gain[5:0] to the operating code, c + round(0.19 (23 + c)), and restart clk. round() takes the nearest integer and rounds halves up.

The offset is a fixed share of the tail current at c. The base tail is drawn as 20 legs of 3.8 uA and carries as much current as 23 legs, so code c carries 23 + c legs. An operating code above 63 means that the part is out of trim, and it must be reported, never clipped.

.. csv-table:: Offset and operating code
   :file: ../build/datasheet/tables/offset_examples.csv
   :header-rows: 1

The calibrated start-up code lies 1 to 2 codes above the small-signal start-up code (the first code whose tank conductance at resonance is negative), because data rises only once the settled amplitude passes the slicing level. The operating code is judged by two margins on the tank's differential envelope over 20 windows, each of which must be at least 0.3 nat at every corner.

.. csv-table:: Margins
   :file: ../build/datasheet/tables/margins.csv
   :header-rows: 1
   :widths: 15 85

.. include:: ../build/datasheet/tables/calibration_run.rst

.. csv-table:: Codes, log gain and margins (extracted)
   :file: ../build/datasheet/tables/calibration_figures.csv
   :header-rows: 1

.. csv-table:: After a new calibration at another temperature (extracted, drift bench of the same run)
   :file: ../build/datasheet/tables/recalibrated.csv
   :header-rows: 1

The band of 3.5 to 4.3 nat is missed at ff, 1.98 V and 0 C (4.36 nat). The margins were not measured there.

Recalibration after a temperature step
--------------------------------------

The tail is a fixed copy of the 10 uA reference, so the log gain at a held code falls as the part warms. With the codes held, a rise of 10 K moves it by -0.69 nat at tt, -0.59 nat at ss_cold and -1.01 nat at ff_hot, and a fall of 10 K by +0.71, +0.61 and +0.99 nat (extracted, drift bench). A drift of 0.3 nat is reached after 2.97 K at ff_hot, 4.24 K at tt and 4.91 K at ss_cold. The system must therefore recalibrate after a temperature change of 2.5 K.

Noise estimate
--------------

The input-referred noise at the 50 ohm source is a .noise estimate, taken one code below the small-signal start-up code, where the tank is still stable.

.. csv-table:: Codes of the .noise estimate (extracted, same run)
   :file: ../build/datasheet/tables/noise_codes.csv
   :header-rows: 1

Tracking mode
=============

In the tracking mode (track_en high, static while en is high) the logic's loop rx_track holds the regeneration gain at a noise pulse rate of about 1.5% of the carrier-free windows, about 1.3 nat above the calibrated operating point, where the receiver reaches a bit error rate of 1e-3 some 6 to 8 dB lower (model, plot below). The 8-bit code code[7:0] drives the six coarse legs (code[7:2]) and two fine legs of a quarter and a half of the unit (code[1:0]), a fine step of 0.09 to 0.11 nat at the start-up code and 0.08 to 0.09 nat where the loop settles (extracted). The loop starts from {gain[5:0], 00} when en rises and spans the whole range, with clip high while it asks to go past 0 or 255. The system reads code[7:0] and writes code[7:2] back into gain[5:0] before en falls, so that the next wake-up starts within three fine steps below the code at which the loop stopped. In the calibrated mode (track_en low) code[7:0] is {gain[5:0], 00}, the fine legs are off, and rx_track's clock is stopped. rtl/README.md gives the loop's timing and its strobes from rx_decode.

The loop counts pulses only in windows that carry no carrier:

.. csv-table:: Counted windows
   :file: ../build/datasheet/tables/loop_counted.csv
   :header-rows: 1
   :widths: 40 60

.. csv-table:: Update of the code
   :file: ../build/datasheet/tables/loop_update.csv
   :header-rows: 1

Outside a lock, a block of 16 windows with more than 8 pulses lowers the code by a step at once and starts the approach again, so that no state of high gain holds. The figures below come from the loop bench, rx_logic on Verilator against the plant of the model fitted at each corner (model), and the packet decoded on chip in the tracking mode at -85 dBm runs on transistors (row loop_chip_payload_errors). The loop bench's packets run 2% fast and 2% slow in turn, the bit-rate tolerance of rx_decode, and their bit errors are the decoder's own decisions. At 2% the decoder still makes a few errors in 1e5 bits at a strong carrier, at ss_cold and ff_hot over the 1e-5 of the project's row loop_ber_strong (doc/failures/decoder-2pct-slips.md).

.. csv-table:: The loop at three corners (model plant)
   :file: ../build/datasheet/tables/loop_results.csv
   :header-rows: 1

.. figure:: loop_ber.png
   :width: 75%

   Bit error rate against input power in the calibrated mode and in the tracking mode, from the model fitted at tt, ss_cold and ff_hot (model, on the former trim of 2 uA legs; doc/model.md names the run).

Electrical characteristics
==========================

.. include:: ../build/datasheet/tables/results_run.rst

.. csv-table:: Results of signoff/rx.toml
   :file: ../build/datasheet/tables/results.csv
   :header-rows: 1
   :widths: 28 11 9 7 13 9 10 13

Rows that are not met, and parts of the specification that are not built yet, are kept in signoff/pending with their best figures.

.. csv-table:: signoff/pending
   :file: ../build/datasheet/tables/pending.csv
   :header-rows: 1
   :widths: 28 72

.. raw:: pdf

   PageBreak

Curves
======

Bit error rate and pulse probability
------------------------------------

.. figure:: model_ber.png
   :width: 11.5cm

   Model. Bit error rate against the available input power from 50 ohm, written by make model.

.. figure:: model_pulse_probability.png
   :width: 11.5cm

   Model. Probability of a data pulse in one quench period against the available input power from 50 ohm, written by make model.

.. raw:: pdf

   PageBreak

Regeneration trim
-----------------

.. figure:: log_gain_per_code.png
   :width: 11.5cm

   Extracted. Small-signal log gain over the 250 ns window per regeneration code, -G/(2C) times the window from the tank's admittance at resonance (.ac of rx_analog, Bench.trims in harness/rxbench.py), at the tuning code of each corner. The dots are the operating codes after calibration at the corner. Made by |plots run| at |plots corners|.

.. csv-table:: Codes found by the same run (extracted)
   :file: trim_codes.csv
   :header-rows: 1

.. raw:: pdf

   PageBreak

Tank frequency
--------------

.. figure:: tank_frequency_per_tune.png
   :width: 11.5cm

   Extracted. Resonance of the tank per tuning code at regeneration code 32, from the .ac of rx_analog (Bench.admittances in harness/rxbench.py, as benches/tank.py runs it). The squares are the trimmed codes. Made by |plots run| at |plots corners|.

Supply current
--------------

.. figure:: supply_current_by_phase.png
   :width: 11.5cm

   Extracted. Supply current from vdd of the receiver from enable, with the carrier at -70 dBm at the operating code, over wake-up and three quench periods at tt (harness/rxbench.py run_transient, the supply bench's transient). The logic is the d_cosim model, which draws no current, and before bias_en rises the analog blocks are still powered down. Made by |plots run|.

.. csv-table:: Average supply current by phase at |supply corners| (extracted, same run)
   :file: supply_current_by_phase.csv
   :header-rows: 1

Each phase is averaged over its span in the last of the three quench periods, wake-up over its eight clk periods after bias_en rises, and the average over the first two quench periods. The power-down current in the results table comes from the sleep bench, which simulates the logic as its gate-level netlist on kit cells and holds tune[3:0] and gain[5:0] at code 0 with clk running; the codes that a part holds in power-down draw more.

.. raw:: pdf

   PageBreak

Layout
======

rx_core (rx_gm and rx_osc) is drawn by layout/rx_core.py with the PDK's Magic device generators, placed and wired with gdstk, and checked by signoff/core.toml (DRC, LVS, extraction and the core's tank row). The tank capacitors sit at the bottom in two mirrored columns under met5 straps for lc_p and lc_n, with the oscillator pair, the switches, rx_gm and the tail devices in rows above them. Each half of the pair is interdigitated with dummies at its ends, and p+ guard rings enclose the pair and rx_gm.

.. figure:: rx_core_layout.png
   :width: 11.5cm

   Layout of rx_core, drawn by layout/plot.py from build/layout/rx_core.gds, the layout that signoff checked and extracted.

.. csv-table:: Layout figures
   :file: ../build/datasheet/tables/layout_results.csv
   :header-rows: 1
   :widths: 35 65

.. csv-table:: Tank on the extracted core (tank bench)
   :file: ../build/datasheet/tables/layout_tank.csv
   :header-rows: 1
