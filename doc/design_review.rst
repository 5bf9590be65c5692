Design review
=============

The plan of the receiver was reviewed before design by reviewers who had no part in it, working concrete cases by hand (findings R1 to R13). A second reading of the plan and the specification gave six more cases (D1 to D6). Each finding is kept below with the case that fails, its severity, the fix taken, the test or run that covers it in this project and its result at the time of the run named in the README. A row of the project's own configuration is named as ``row name``; every such row is in signoff/rx.toml.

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
     - 6-bit trim of 2 uA legs into the centre tap of the degeneration, 0.19 to 0.26 nat a code, monotonic under mismatch. Every bench finds its own start-up code, adds the offset of 18 codes and fails rather than clip.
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
     - Measured, not fixed: the startup bench searches by transient for the first code at which data is high in a window held open for 3 us. It lies 3 codes above the small-signal code at tt and 4 at ff_hot. The datasheet offset must be stated from that code, and the benches must apply the distance found at their corner.
     - startup bench, held_window_codes_above_startup; signoff/pending (calibration_offset)
     - open
   * - D2
     - A code held from 27 C loses or gains about a nat at 37 C, because gm at a fixed tail current falls with temperature.
     - serious
     - Measured, not fixed: with the codes held, 10 K of warming moves the log gain at the operating code by -0.76 nat at tt, -0.65 at ss_cold and -1.17 at ff_hot, and cooling by as much the other way. The tail is a fixed copy of ibias; a tail current that tracks gm is the fix and is not built, and no bench moves the supply with the codes held.
     - ``held_code_drift_hot`` and ``held_code_drift_cold`` (benches/drift.py)
     - open, listed
   * - D3
     - Calibration needs quench and extinct released for 20 us per code, and no port or state holds them.
     - serious
     - Calibration sequence: raise en, give 11 rising clk edges (the 11th opens the first window), stop clk low. Both outputs stay released while clk is stopped.
     - ``calibration_hold`` and ``wake_edges`` (benches/wake_phases.sp)
     - met
   * - D4
     - Detector, replica and slicer offsets of about 3 mV move the slicing level by a third of a nat or make data stick high.
     - serious
     - Measured: over 10 mismatch samples the slicing level spreads from 0.074 to 0.139 V (sigma 21%), outside its budget. A signed 5-bit offset trim on the slicer is proposed and not built.
     - ``slicing_level_mismatch``
     - open, listed
   * - D5
     - A fixed code offset adds a fixed current, so the log gain it gives falls with temperature.
     - serious
     - Measured, not fixed: after a new calibration at 0 C and 70 C the offset of 18 codes gives 5.28 and 4.04 nat at the tt process, 3.47 nat at ss and 70 C (slow and hot) and 5.79 nat at ff and 0 C (fast and cold). A tail step in proportion to the start-up current is not built.
     - ``operating_log_gain``, ``operating_log_gain_cold`` and ``operating_log_gain_hot`` (benches/drift.py)
     - open, listed
   * - D6
     - The model bench simulates the core at the model's MDS and 2 dB either side, so three passing levels pass a model that is 10 dB wrong.
     - serious
     - For the model bench, not built: it must see a missed pulse at the model's MDS minus 2 dB and all 20 pulses at plus 2 dB, or extend the search, or fail.
     - listed in signoff/pending with the model
     - not built
