Design review
=============

The plan of the receiver was reviewed before design by reviewers who had no part in it, working concrete cases by hand (findings R1 to R13). A second reading of the plan and the specification gave six more cases (D1 to D6). The first cut on transistors and the revised plan were then read again (F1 to F3 from the netlists and waveforms of the first cut, S1 to S5 from the revised plan). Each finding is kept below with the case that fails, its severity, the fix taken, the test or run that covers it in this project and its result at the time of the run named in doc/runs.md. A row of the project's own configuration is named as ``row name``; every such row is in signoff/rx.toml.

Findings of the first review
----------------------------

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 25 17 15

   * - ID
     - Failing case
     - Severity
     - Fix
     - Test or run
     - Result
   * - R1
     - A pair at 0.3 mA needs gm/ID near 4.5, and at ss_cold its Vgs and Vsg exceed 1.62 V, so the tail and quench switch sit in triode.
     - serious
     - Stack checked at ss_cold before sizing (doc/failures/osc-stack.md): the nfet_01v8 and pfet_01v8 pair needed the whole 1.62 V, so the pair uses the low-Vt devices, the nmos half at gm/ID 18 with a split, degenerated tail. The quench switch drops under 5 mV.
     - ``startup_code`` and ``startup_headroom`` at ss_cold; make op (doc/operating_point.md)
     - tail legs keep their margin at ss_cold; see the operating-point table
   * - R2
     - A square-law pair at 14% excess settles near 1.05 Vov, below a 0.2 V slicing level, so no carrier ever pulses.
     - serious
     - Slicing level 0.1 V. The nmos pair is degenerated (1 kohm between split tails) and the pmos pair runs at gm/ID 7, so the settled amplitude is 0.23 to 0.26 V (doc/failures/osc-amplitude.md).
     - ``settled_amplitude`` (startup bench, window held open) at every corner; ``mds_carrier_pulses``
     - met at every corner
   * - R3
     - A 3.5% regeneration step moves the end-of-window amplitude by 7 dB, so one offset fails the carrier at one end of a code and fires on noise at the other.
     - serious
     - 6-bit trim of 2 uA legs into the centre tap of the degeneration, 0.19 to 0.29 nat a code, monotonic under mismatch. Every bench calibrates its own start-up code, adds the offset of doc/calibration.md and fails rather than clip.
     - ``mds_carrier_pulses``, ``mds_noise_pulses``, ``startup_headroom_mismatch``, ``operating_log_gain``
     - see the README's table
   * - R4
     - Switching the tail steps the tank's common mode by up to 0.8 V, which the followers pass; with a fixed reference noise alone pulses every period.
     - serious
     - The tail comes on one clk period before the window. The followers are AC-coupled, and a replica detector at the followers' common mode is the slicer's reference.
     - ``cm_step_pulses`` (benches/env_cm_step.sp, rx_buf, rx_env and rx_slice with a 0.5 V common-mode step and a 0.36 V supply step, no carrier); ``mds_noise_pulses`` at ss_cold and ff_hot
     - no pulse at any corner
   * - R5
     - Levels and polarity do not close: nmos followers near 0.3 V, no room for an nmos detector, and an inverting stage makes data low during the envelope.
     - serious
     - Levels checked at ss_cold first (doc/failures/chain-levels.md): AC-coupled pfet_01v8_lvt followers, an nfet_01v8 detector, a pfet_01v8_lvt slicer pair; data is high while the envelope is above the slicing level.
     - make op at ss_cold; ``decode_bit_errors``
     - see the README's table
   * - R6
     - With a 12 mV seed and the filter lag, a log gain of 3.5 puts the filtered crossing in the last 20 to 30 ns of the window.
     - serious
     - Log gain set by the offset rule, filter 19 to 23 ns, slicing level 0.1 V, 4 pF input coupling.
     - ``mds_carrier_pulses`` at every corner; ``operating_log_gain``
     - see the README's table; the trigger-time plot of the datasheet is not built
   * - R7
     - In power-down the tank floats to vdd and the slicer's unmirrored stage draws 0.2 mA at ff_hot.
     - serious
     - Footers and pulls in every block on bias_en and bias_enb, follower and detector outputs to vss, data held low, long-channel pmos switches against leakage.
     - ``power_down_current`` at ff_hot
     - see the README's table
   * - R8
     - d_cosim draws no current, so the sleep bench would miss 0.4 to 0.6 uA of logic.
     - serious
     - clk gated by en in sky130_fd_sc_hd__dlclkp_1; the sleep bench runs the Yosys netlist of rx_wake on the kit's transistors.
     - ``power_down_current`` at ff_hot with the gate-level logic
     - the logic draws about 40 nA at ff_hot
   * - R9
     - One 40-minute model bench would pass signoff's time limit, and a model fault would add 40 minutes to CI.
     - serious
     - Carrier and noise-only runs are separate benches; each transient run stays under 15 CPU minutes.
     - the README's CPU table
     - see the README; the model bench is not built
   * - R10
     - A tuning residue within 1.5% still detunes the carrier by more than the regenerative bandwidth.
     - serious
     - Bank step about 1% in frequency; benches run at the trimmed code with the carrier at 433 MHz.
     - ``tank_frequency_trimmed``; ``mds_carrier_pulses`` at every corner
     - residue under 0.15% at every corner
   * - R11
     - A 0 to 0.6 pF bank leaves ff_hot at the top of its range.
     - minor
     - Bank of 0 to 0.72 pF, fixed MIM sized so that tt lands on code 7.
     - ``tank_frequency_trimmed`` and ``tank_frequency_untrimmed``
     - codes 2, 7 and 13 at ss_cold, tt and ff_hot
   * - R12
     - Read literally, calibration with the quench running finds a code six above start-up.
     - minor
     - Calibration holds quench and extinct released by stopping clk inside the window (D3).
     - ``calibration_hold``
     - met
   * - R13
     - With wake-up two quench periods long, half-bit edges fall on window starts.
     - minor
     - Benches place carrier edges midway between windows, from the sequencer's fixed edge count, and check the windows against the simulated extinct signal.
     - decode and typ benches
     - met

Cases of the second review
--------------------------

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 25 17 15

   * - ID
     - Failing case
     - Severity
     - Fix
     - Test or run
     - Result
   * - D1
     - The product calibrates to the first code at which data rises in a held window, the benches to the first code with negative small-signal conductance. Near start-up the settled amplitude is small, so the two differ by a few codes, and the same offset adds a nat of gain in the product.
     - serious
     - The start-up code is defined once, as the product's calibration finds it: the first code at which data is high in a window held open. Every bench that needs an operating code finds it itself by short held-window transients of rx_analog, bracketed one to eight codes above its own small-signal code (harness/rxbench.py, Bench.calibrate). It lies 3 to 4 codes above the small-signal code. The datasheet offset is stated from it (doc/calibration.md).
     - startup bench (calibrated_code, calibrated_above_first); ``operating_log_gain``, ``carrier_margin`` and ``noise_margin`` at every corner
     - fixed; see the README's table
   * - D2
     - A code held from 27 C loses or gains about a nat at 37 C, because gm at a fixed tail current falls with temperature.
     - serious
     - Not fixed. Three tail compensations in rx_bias were simulated and none was kept (doc/failures/bias-tail-temperature.md): the best halved the drift at tt but spent the regeneration trim at ss_cold under mismatch. The datasheet states the temperature step after which the system must recalibrate (doc/calibration.md). No bench moves the supply with the codes held.
     - ``held_code_drift_hot`` and ``held_code_drift_cold`` (benches/drift.py)
     - still open, listed with three attempts and their best figures
   * - D3
     - Calibration needs quench and extinct released for 20 us per code, and no port or state holds them.
     - serious
     - Calibration sequence: raise en, give 11 rising clk edges (the 11th opens the first window), stop clk low. Both outputs stay released while clk is stopped.
     - ``calibration_hold`` and ``wake_edges`` (benches/wake_phases.sp)
     - met
   * - D4
     - Detector, replica and slicer offsets of about 3 mV move the slicing level by a third of a nat or make data stick high.
     - serious
     - The offset of detector, replica and slicer is stored on capacitors in every settle phase, ending at the window edge, with the designed offset applied after the storage (doc/failures/chain-slicing-mismatch.md). No port was added.
     - ``slicing_level_mismatch`` and ``slicing_level_matched`` (10 samples, within 5% of 0.1 V)
     - fixed: 0.098 to 0.101 V over 10 samples at tt
   * - D5
     - A fixed code offset adds a fixed current, so the log gain it gives falls with temperature.
     - serious
     - The operating offset is a share of 0.19 of the tail current at the calibrated start-up code, round(0.19 (44 + c)) codes (doc/calibration.md). The spread after recalibration fell from 3.47 to 5.79 nat to 3.23 to 4.64 nat; slow and hot and fast and cold still leave the band, because the gain per unit of tail current moves with process, supply and temperature (doc/failures/calibration-gain-spread.md).
     - ``operating_log_gain``, ``operating_log_gain_cold`` and ``operating_log_gain_hot`` (benches/drift.py)
     - ``operating_log_gain`` met; the cold and hot rows still open, listed
   * - D6
     - The model bench simulates the core at the model's MDS and 2 dB either side, so three passing levels pass a model that is 10 dB wrong.
     - serious
     - The model bench (benches/model_mds.py) runs the receiver at the model's MDS less and plus 2 dB and takes the core's MDS only where a level with a missed pulse lies below the lowest level with 20 pulses; otherwise it widens in 2 dB steps, up to 8 dB, and fails beyond. core_mds is unit-tested with levels that do not bracket the MDS on either side.
     - ``model_mds_agreement`` (model bench at tt); tests/test_model.py
     - fixed: 10 pulses at -81.6 dBm, 20 at -77.6 dBm, error -2.05 dB (doc/model.md)

Cases of the review of the first cut
------------------------------------

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 25 17 15

   * - ID
     - Failing case
     - Severity
     - Fix
     - Test or run
     - Result
   * - F1
     - When bias_en rises, env less env_ref spikes and data pulses twice for about 8 ns, 0.54 and 0.55 us after en, long before the first window.
     - serious
     - Two causes (doc/failures/chain-wake-pulses.md): stage2 of rx_slice was cleared low in power-down, so stage3 rose before the comparator settled, and the replica lags the followers' 1 V step. stage2 is now held high in power-down and the storage is parked at no carrier, so data stays low until the first window. The env lead itself remains and no longer reaches data.
     - ``decode_wake_edges`` (benches/decode.py, whole receiver) and ``chain_wake_edges`` (benches/chain_wake.sp) at every corner
     - fixed: no data edge before the first window
   * - F2
     - The fixed offset gave 4.87 nat at tt, and noise-only windows with other seeds reached 0.129 V against the 0.1 V slicing level; at ff_hot the carrier side held less than 1.15 nat.
     - serious
     - The offset is a share of the tail current (D5), set by the margins on both sides, which the mds benches print in nat from their own runs.
     - ``carrier_margin`` and ``noise_margin``, at least 0.3 nat at every corner; make corners over 5 mismatch samples (doc/corners.md)
     - met at the three corners; over five mismatch samples at tt met after the die order was mended (B1): carrier margins 1.37 to 1.64 nat, noise margins 0.69 to 1.02 nat in make corners from a clean clone of commit c8297c8 (doc/corners.md)
   * - F3
     - The pfet source of rx_gm had 0.055 V of saturation margin at ff_hot.
     - minor
     - xm3 and its mirror units now have 8.8 um fingers at L = 1.5 um (doc/failures/gm-source-margin-hot.md).
     - make op (doc/operating_point.md) at the three corners and the crossings ss_hot and ff_cold
     - fixed: 0.13 V at ff_hot; no device that is not a switch is under 0.1 V
   * - S1
     - The calibrated start-up code moves with the slicing level, so a level anywhere in its row still moves the log gain out of band.
     - serious
     - Offset storage in settle (D4).
     - ``slicing_level_matched``, within 5% of 0.1 V over 10 samples; calibrated code over mismatch samples in make corners
     - slicing level fixed (0.098 to 0.103 V); calibrated codes 8 to 20 over five mismatch samples, with both margins at least 0.70 nat (doc/corners.md)
   * - S2
     - A 3 us held-window search in every bench would put CI over 12,000 CPU seconds.
     - serious
     - The search uses 0.9 us runs of rx_analog without noise, three or four by bisection in a bracket of eight codes, about 30 CPU seconds at one corner; mismatch samples of startup skip it in CI.
     - the README's CPU table
     - see the README
   * - S3
     - Series resistance in the tank wiring is not extracted; each ohm costs about 10 codes at ff_hot.
     - serious
     - lc_p and lc_n run on met5 straps over the tank capacitors, and layout/rx_core.py prints the loop resistance from its geometry.
     - the script's printed loop resistance; a startup-code run at ff_hot with it in series with the tank (doc/layout.md)
     - 0.132 ohm against 0.3; one code at ff_hot
   * - S4
     - Offset storage in the extinction phase would end on the tail's common-mode step and let the designed offset rebuild during it.
     - serious (for that option)
     - Storage in settle, released at the window edge; the designed offset sits after the storage.
     - ``cm_step_release_pulses`` (benches/env_cm_step.sp with the step on the window edge) at every corner
     - met, no pulse
   * - S5
     - Once the start-up code is the held-window code, one code below it is above small-signal start-up, so the .noise estimate would not be taken just below start-up.
     - minor
     - The .noise estimate is taken one code below the small-signal code from .ac (Trims.noise_code in harness/rxbench.py).
     - noise bench; doc/calibration.md lists both codes
     - fixed

Cases of the review of the plan beyond the specification
--------------------------------------------------------

The receiver as signed off was read on a clean clone (N1 to N4), and the plan for the decoder, the regeneration loop and the drawn macro was read by a reviewer who had no part in it, working cases by hand (V1 to V9). The cases of the decoder are below; those of the regeneration loop (N2, N3, V2, V4 and V6 to V9) follow in the next table. The decoder departs from the plan in its Manchester decision (windows 1 to 3 against 6 to 8 instead of 1 to 4 against 6 to 9) and in moving the phase only after two bits in a row put the edge on the same side, each for a case that its bench failed (doc/failures/decode-drift-windows.md, doc/failures/decode-median-decision.md).

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 25 17 15

   * - ID
     - Failing case
     - Severity
     - Fix
     - Test or run
     - Result
   * - N1
     - make typ, the user's first command, crashed from a clean clone: it ran benches/decode.py on the schematic core, whose tank no longer reached the .ac sweep once the fixed MIM was sized for the extraction.
     - serious
     - make typ runs the netlist that CI signs off, through `signoff sim` on a copy of signoff/rx.toml with the packet bench, PATTERN and PIN_DBM passed in and checked before anything is simulated (doc/failures/typ-schematic-tank.md).
     - .ci/run runs ``make typ`` once as the README types it
     - fixed: in the clean-clone CI of commit 3cea547 make typ printed the bits 1001 sent and ?001 decoded on chip, the first preamble bit giving the phase (doc/runs.md)
   * - N4
     - At -10 dBm the carrier drives the closed extinction switch above the slicing level, so data rises about 665 ns into the extinction before each carrier onset.
     - minor
     - rx_decode's capture gate closes on the clk edge 250 ns after the window, before that rise (rtl/README.md, Window capture).
     - decoder_bench, case strong carrier (data high from 665 ns after each window to the next window with carrier); packet_strong at -10 dBm in make corners (doc/corners.md)
     - decoder_bench: 334 late rises, no failure; packet_strong at -10 dBm: data rose in 2 carrier-free periods at tt and ss_cold (0 at ff_hot), and the payload decoded on chip without error at all three corners (make corners on commit 3cea547 with the bench's trailing periods mended, doc/corners.md)
   * - V1
     - A Manchester packet that begins with 0 gives its first pulses at mid-bit, so a decoder that takes them as a bit boundary decides 00 as 11.
     - serious
     - Packets begin with the preamble 10; the phase comes from a run of 8 to 12 equal windows, centred on a bit boundary, and in the 20/80 variant from the carrier-off edge after 7 to 12 pulsed windows.
     - decoder_bench, every first bit and every phase of 0 to 9 windows in both codings; ``packet_payload_errors`` and ``packet_lock`` at every corner
     - met: no failure in 62 cases; payload decoded on chip and locked 1.65 bits after the packet's start at tt, ss_cold and ff_hot
   * - V3
     - The 20/80 decision of windows 2 to 6 against window 9 alone ties on one noise pulse and misses on a missed window 9.
     - serious
     - A 1 when at least 3 of windows 1 to 6 pulse beside a pulsed neighbour; windows 8, 9 and the next bit's window 0 confirm a 0 (doc/failures/decode-2080-median.md).
     - the model bench's decoder in the 20/80 coding against the model's pulse streams; decoder_bench with 3% noise; packet_2080 in make corners
     - 4.5e-4 at -79.72 dBm and no error from -78.72 dBm (doc/model.md); decoder_bench met; packet_2080 (preamble 11, payload 01, -70 dBm) decoded on chip without error and locked 0.95 bits after the packet's start at tt, ss_cold and ff_hot, after its second trailing period was added (doc/failures/bench-packet-2080-trailing.md)
   * - V5
     - A transistor packet bench that waits for idle windows before its packet takes 58.75 us, over the 15-minute rule, and the seed decides whether it locks.
     - serious
     - The wake-up counts as idle and the packet begins in the first window, with one quench period after it for the last decision: 43.75 us.
     - the CPU table of doc/runs.md
     - 607 CPU s at tt for the packet bench, trims included (doc/runs.md)

Cases of the regeneration loop
------------------------------

The tracking mode adds the fine legs of rx_osc, a raised top of the trim and the loop rx_track. The loop departs from the plan in three places, each for a case that its bench failed: an approach of blocks of 32 and 128 counted windows runs before the blocks of 256 after every wake-up and fast step (doc/failures/loop-settling.md), idle counting is held off around clusters of pulses as well as while activity is unlocked (doc/failures/loop-weak-packets.md), and the fast attack judges blocks of 16 windows with a grace of 48 windows after activity starts (rtl/README.md). The trim's unit became 3.8 uA on a base of 20 units instead of 2 uA on 44, which moved the calibrated rule to c + round(0.19 (23 + c)) (doc/failures/osc-trim-top.md). The loop's figures come from the loop bench on the model's plant; the packet in the tracking mode runs on transistors.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 25 17 15

   * - ID
     - Failing case
     - Severity
     - Fix
     - Test or run
     - Result
   * - N2
     - The noise margin at ff_hot is 0.52 nat on the benches' own noise record but 0.35 nat on another, against the row's 0.3, so a row judged on one record holds by the record.
     - minor
     - make corners runs mds_noise on four more noise records (seeds 1001 to 1004) at tt, ss_cold and ff_hot and commits the spread.
     - make corners, section "Noise margin over noise records" of doc/corners.md
     - not run yet: the seeds part of make corners was added but not run at this stop. In CI the benches' own record gives 0.65, 0.68 and 0.54 nat at tt, ss_cold and ff_hot; a trial of record 1001 at tt on the former trim gave 0.86 nat
   * - N3
     - At ff, 1.62 V and 70 C the calibrated code was 44 and the operating code 61 of 63, two codes of trim left before mismatch.
     - serious
     - The unit of the trim is 3.8 uA on a base of 20 units (about 3.2 times the current of code 0 at code 57), with the calibrated rule kept at the same share of the tail current (doc/failures/osc-trim-top.md).
     - startup at the five crossings and the three corners with 10 mismatch samples each (signoff sim, outside CI)
     - fixed: at least 13 codes above the operating code over the samples, at ff_hot_low (sample 9, operating code 50); nominal ff_hot_low 24 codes; the lowest start-up code over every sample 2 (ff_cold)
   * - V2
     - In the tracking mode idle windows pulse at 1 to 3%, so acquisition on a run of empty windows fails often, and a step of up to 0.49 nat leaves the loop a quarter of its time at a code giving 12.6%.
     - serious
     - Activity starts on 4 of 5 pulsed windows (rx_decode); rx_osc has fine legs of a quarter and a half of the unit, a step of 0.08 to 0.12 nat at the start-up code.
     - decoder_bench with noise at 3%; the loop bench's settled noise rate and bit error rate
     - met at every corner in the clean-clone CI of commit 6083f1a: settled noise rate 1.58%, 1.72% and 1.65% at tt, ss_cold and ff_hot (``loop_noise_rate``), a fine step of 0.09, 0.09 and 0.08 nat at the settled code; decoder_bench met with noise at 3%; ``loop_ber`` met at tt (8.1e-5) and ss_cold (9.0e-6) and missed at ff_hot (1.23e-2, signoff/pending after three recorded attempts, doc/failures/loop-ber-ff-hot.md)
   * - V4
     - A gain far too high is absorbing when only isolated pulses are counted while unlocked, and a range held near the pin code cannot follow 70 K.
     - serious
     - Fast attack in blocks of 16 windows outside a lock; the whole 8-bit range with clip; the system writes code[7:2] back into gain[5:0].
     - the loop bench from the operating code of a part calibrated 10 K colder and 10 K warmer; track_bench's fast-attack and clip cases
     - met: settling from the operating code of a part calibrated 10 K colder 1.62, 0.62 and 1.84 ms, 10 K warmer 0.59, 0.59 and 0.50 ms (rows ``loop_settling_from_cold`` and ``loop_settling_from_hot``, limit 5 ms); no run clipped; track_bench met over 25 cases
   * - V6
     - The model's growth was fitted after a full regeneration, while noise windows mostly follow empty ones, where the rate was expected 9% higher.
     - minor
     - The plant fits the growth after an empty and after a pulsed window and draws each window conditioned on the one before (model/plant.py).
     - the loop bench's growth figures; the packet in the tracking mode on transistors
     - measured: the two growth rates agree within 0.4% at every corner and temperature (14.135 and 14.139 /us at tt on the former trim), both 7 to 11% below the .ac rate, so the slower growth follows every quench; the plant keeps both conditions (doc/model.md)
   * - V7
     - 1e5 windows resolve a bit error rate only down to about 3e-4.
     - minor
     - The loop bench counts at least 1e5 payload bits at the level judged.
     - loop bench, ``loop_ber``
     - 110848 payload bits at -85 dBm at each corner and coding
   * - V8
     - A weak packet that never locks gives isolated carrier pulses that the loop counts as noise, so it lowers the gain under the signal.
     - minor
     - Counting stops while activity is unlocked, and idle counting is held off around clusters of two pulses within three windows until 24 empty windows (doc/failures/loop-weak-packets.md).
     - loop bench with packets at -88 dBm in both codings, code change printed
     - fixed: the code moved 0, 0 and -1 fine steps at tt, ss_cold and ff_hot under Manchester packets at -88 dBm and +1, 0 and 0 in the 20/80 coding, against -14 to -15 steps with the plan's counting on the former trim
   * - V9
     - Each wake-up needs several updates before the gain settles, longer than a short command.
     - minor
     - The system writes code[7:2] back into gain[5:0] before en falls; the approach after wake-up settles within about 2 ms.
     - loop bench: the runs at -85 and -88 dBm and the packet on transistors start from the written-back code; datasheet, Tracking mode
     - met: the packet of the preamble 10 and the payload 01 at -85 dBm, woken at the written-back codes 22, 24 and 33, decoded on chip without error at tt, ss_cold and ff_hot (``loop_chip_payload_errors``); settling from the calibrated operating code 0.87, 0.90 and 0.59 ms

Cases of the tracking mode made sound
-------------------------------------

The decoder and the tracking mode as built were read on a clean clone of commit 165bddf, and the loop bench's own fits from that CI were run again at other rate offsets and levels (the fourth table of the plan's review, T1 to T7). T1 to T4 and T6 were worked here; T5 and T7 are the next work. The figures of the loop's plant below come from `signoff sim signoff/rx.toml loop` at tt, ss_cold and ff_hot on commit dff84e9 and from runs of the bench's own functions on the fits that it stored (doc/failures/decoder-2pct-slips.md). The clean-clone CI of commit f4c0aae on 8 cores gave the same loop figures at the three corners, error for error (doc/runs.md).

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 25 17 15

   * - ID
     - Failing case
     - Severity
     - Fix
     - Test or run
     - Result
   * - T1
     - rx_track loaded {gain, 00} on the one clk edge on which en's asynchronous release also lands, so a recovery failure there could leave bits of the code at 0 for the whole wake-up.
     - serious
     - rx_track loads {gain, 00} on every edge until a start flag that two flops synchronise to clk after en (rtl/README.md, Output timing: the register holds the code from the 2nd rising clk edge after en).
     - track_bench and decoder_bench: a case that forces the code register to 0 just after the first clk edge and checks code[7:0] = {gain, 00} before the first window; logic_reset; logic_flow
     - met: `signoff sim signoff/rx.toml track_bench decoder_bench logic_reset` on commit f4c0aae, track_bench 27 cases without failure, decoder_bench 79 cases without failure outside its streams, logic_reset without unknowns; the flow's report of en's path was not read again
   * - T2
     - A part that settled at T and wakes 10 K colder from its written-back code starts 6 to 10 fine steps high; clusters of pulses stopped idle counting, and no row timed its descent.
     - serious
     - Idle counting is no longer held off by clusters while more than 20 of the last 256 idle windows pulsed (8%); rows loop_settling_written_cold and loop_settling_written_hot at every corner; a track_bench case of a code far too high at 30% noise.
     - loop bench rows (model plant); make corners, spread over 5 seeds (``loop.py --written-seeds``)
     - met on the fits of commit dff84e9: from the written-back code 10 K colder 0.69, 0.88 and 1.29 ms at tt, ss_cold and ff_hot, 10 K warmer 1.13, 1.40 and 0.53 ms (limit 5 ms), from runs of the bench's own functions on its stored fits; the spread over 5 seeds in make corners did not run (doc/failures/ci-two-core-slow-host.md); track_bench's case of a code far too high at 30% noise met
   * - T3
     - The bit error rate was judged at a 1% bit-rate offset, while the datasheet promises 2%.
     - serious
     - The loop bench sends its packets 2% fast and 2% slow in turn; loop_ber, its curve and the level of 1e-3 (figure ber_level_dbm) are taken there.
     - loop bench, ``loop_ber`` and ``ber_level_dbm``
     - judged at 2%: 36, 37 and 2772 errors in 111616 bits at -85 dBm at tt, ss_cold and ff_hot (3.2e-4, 3.3e-4, 2.48e-2); loop_ber stays in signoff/pending at ff_hot (doc/failures/loop-ber-ff-hot.md)
   * - T4
     - At 2% the decoder makes errors at a strong carrier that do not depend on its level.
     - serious
     - Not fixed after three recorded attempts (doc/failures/decoder-2pct-slips.md): the phase moved at once on an edge two windows off; a lean cleared by a contrary reading; with it, a later marker moving a lock only on a run of 9 to 11. Each decided more of the decoder bench's streams right but none lowered the errors on the model's plant. The failing packets are 16 streams of the decoder bench, counted apart (row decoder_stream_failures).
     - loop bench row ``loop_ber_strong`` at every corner; decoder_bench's streams
     - open: 1, 7 and 3 errors in 111616 bits at -70 dBm at tt, ss_cold and ff_hot (met at tt only); 11 stream failures; both rows in signoff/pending with their best figures
   * - T6
     - CI took 11578 CPU s on 8 cores and 87 minutes under taskset -c 0,1, with make typ under a wall-clock time-out beside the parallel test.
     - serious
     - make typ runs after make test; the model bench runs the decoder's streams on its own fit (decode_model's second fit gone); calibration tries one and two codes above the small-signal code first; the trims' gain sweep keeps 82 points near the resonance; chain_level runs at the receiver's step; the loop and model benches' time-outs 55 minutes (doc/failures/ci-cpu-two-cores.md).
     - a clean-clone CI under ``taskset -c 0,1 bash .ci/run`` (doc/runs.md)
     - open: the clean-clone CI under ``taskset -c 0,1`` of commit 89cad5d was stopped after 62 minutes, because the host ran the transients 2.6 times slower per time point than the machine of the earlier runs and the run would have taken about four and a half hours (doc/failures/ci-two-core-slow-host.md); the time-outs were raised to three times the CPU on that host, and CI ran on its 8 cores (doc/runs.md)
   * - T5
     - In the tracking mode the bit error rate of 1e-3 falls near -83.5 dBm at ff_hot, 1.8 dB of front end short of tt.
     - serious
     - next work: hold rx_gm's transconductance at 70 C within the supply row, and decide a tie from the windows nearest the bit's centre or from the whole bit's count.
     - loop_ber at every corner at 2%
     - not started; loop_ber stays in signoff/pending
   * - T7
     - On transistors, noise alone at ss_cold's settled code pulsed in 10.8% of 120 windows against the plant's 2.0%.
     - serious
     - next work: find what the plant leaves out at ss_cold and fit it, with a transistor check long enough to resolve a factor of 2.
     - make corners, noise alone on transistors at the settled code (``loop.py --noise-check``)
     - not started; make corners prints the check over 20 windows a corner (doc/corners.md)

Cases found by the benches
--------------------------

Two faults of the benches themselves came to light in the mismatch runs and in the model's comparison with the core. They are kept here with the run that shows each.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 25 17 15

   * - ID
     - Failing case
     - Severity
     - Fix
     - Test or run
     - Result
   * - B1
     - ngspice draws a mismatched device's deviation in the order of instantiation. The trim searches ran rx_analog alone, the receiver transients spice/rx.spice with rx_wake's cells first, so a mismatch sample was calibrated on one die and run on another, and four of five samples missed the carrier while one pulsed on noise.
     - serious
     - rx_analog is instantiated ahead of rx_wake in spice/rx.spice (doc/failures/calibration-mismatch-margins.md).
     - make corners, mismatch at tt over five samples
     - fixed: carrier margins 1.37 to 1.64 nat, noise margins 0.69 to 1.02 nat (make corners, commit c8297c8)
   * - B2
     - The trapezoidal rule at the 0.1 ns step rings the tank 0.60% low (430.46 against 433.05 MHz by .ac at tt), more than the regenerative bandwidth, so every carrier run saw a detuned carrier.
     - serious
     - The transient benches drive the carrier at measure.trapezoidal_frequency(433 MHz, 0.1 ns), where the integrated tank answers as the real one at 433 MHz (doc/failures/bench-trapezoidal-detuning.md).
     - unit tests of trapezoidal_frequency; mds_carrier and mds_stretch at tt
     - fixed: see the README's table

