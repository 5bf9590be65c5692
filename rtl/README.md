# rx_wake sequencer

rx_wake wakes the receiver and derives the quench from the 4 MHz clock. It enables the bias, holds the tank's extinction switch closed while the bias settles, and then repeats a four-clock quench period of settle, window and extinction for as long as en stays high. The clock is gated by en in the kit clock-gate cell sky130_fd_sc_hd__dlclkp_1, which is instantiated in the RTL, so nothing behind the gate toggles in power-down.

## Ports

| Port | Direction | Function |
|---|---|---|
| clk | input | 4 MHz clock |
| en | input | asynchronous enable, high to receive |
| bias_en | output | bias enable |
| quench | output | high holds the oscillator's tail off |
| extinct | output | high closes the extinction switch across the tank |

The analog subcircuit `rx_wake` adds the complements bias_enb, quench_b and extinct_b and the supplies vdd and vss.

## Phases

| Phase | bias_en | quench | extinct | Length |
|---|---|---|---|---|
| power-down (en low) | 0 | 1 | 1 | any, clk may run |
| wake-up | 1 | 1 | 1 | 8 clk periods (2 us) |
| settle | 1 | 0 | 1 | 1 clk period (250 ns) |
| window | 1 | 0 | 0 | 1 clk period (250 ns) |
| extinction | 1 | 1 | 1 | 2 clk periods (500 ns) |

Every output changes on a rising clk edge, so stopping clk in any phase holds that phase. The calibration stops clk inside the window, which keeps quench and extinct released for as long as clk stays stopped.

## Enable timing

en low clears every register asynchronously and also forces the outputs to the power-down levels through one gate each, so the power-down row holds from time zero even in a simulation that never sees a falling edge of en. When en rises, the clock gate passes the next rising clk edge, and a two-stage synchroniser releases the sequence.

| Event | Rising clk edges after en |
|---|---|
| bias_en rises | 2nd |
| first settle phase (quench falls) | 10th |
| first window (extinct falls) | 11th |

These counts hold when en rises at least 0.5 ns before a rising clk edge, which then counts as the first. The clock-gate latch sets an aperture of about 0.1 ns before the edge at tt and ss_cold. Inside it, the edge is either passed whole or skipped, and the sequence starts one edge later. With en stepped through the aperture in 20 to 50 ps steps at tt, the gated clock either passed the whole edge or stayed below 2 mV, with no runt pulse.

## Build

flow/rx_wake.mk is included by the project's Makefile and needs yosys, verilator and ngspice.

| Target | Result |
|---|---|
| rx_wake_cosim | `$(RX_WAKE_COSIM_LIB)`, the Verilator model for d_cosim, and `$(RX_WAKE_COSIM_MODEL)`, its `.model rx_wake_logic` card with the library's absolute path |
| rx_wake_gates | `$(RX_WAKE_NETLIST)`, the Yosys netlist on the tt Liberty, and `$(RX_WAKE_GATES)`, the same netlist as the SPICE subcircuit `rx_wake` on kit cells |
| rx_wake | both of the above |
| rx_wake_phases | benches/wake_phases.sp on the d_cosim model at `$(RX_WAKE_PHASES_CORNER)` |
| rx_wake_sleep | benches/wake_sleep.sp on the gate-level netlist at `$(RX_WAKE_SLEEP_CORNER)` |
| rx_wake_clean | removes `$(RX_WAKE_BUILD)` |
| logic_bench | the Verilator testbench against the phase table; fails on any failure |
| logic_reset | the Icarus reset test; fails on any unknown output |
| logic_flow | the OpenROAD flow and the timing at each corner (build/logic_flow) |

All outputs lie under `$(RX_WAKE_BUILD)` (default build/rx_wake). The d_cosim model takes one input vector {en, clk} and one output vector {bias_en, quench, extinct} through rtl/rx_wake_cosim.sv, because vlnggen reorders scalar ports. Its bridges have 100 ps edges and the model a 0.3 ns output delay, the clk-to-q of dfrtp_1 at tt.

Both SPICE views drive the six outputs through spice/rx_wake_drive.spice. Each signal passes through a clkbuf_4, which puts 2 fF on the logic, and then a clkinv_16 for the complement and a clkinv_4 and clkinv_16 for the true output. The true output lags its complement by 60 to 150 ps. The cells come from build/rx_wake/sky130_fd_sc_hd_merged.spice, which make writes from the kit's sky130_fd_sc_hd.spice with layout/merge_fingers.py --cells: the parallel fingers of each cell, identical devices with no junction areas in the kit's netlist, become one device with the multiplier m. It is the same circuit (a clkbuf_4 into a clkinv_16 and a clkinv_4 with 0.3 pF gave the same edges to 1 fs and the same charge, once with the kit's file and once with the merged one), and the transients evaluate 30 devices a step for the drivers instead of 298. At tt on the extracted core, a 1.5 us segment of the receiver from enable took 16.5 CPU s against 42 s, with the same supply current to 6 nA, and three quench periods with the carrier at -70 dBm and the noise (4.75 us) took 65 CPU s against 182 s, with the data edges within 70 ps of each other (the slicing instant of a regenerative envelope moves with the solver's rounding; at a growth of about 0.016 nat/ns that is under 0.002 nat). Decks include either spice/rx_wake_cosim.spice or the gate-level file, never both, and set `ROOT` to the project's folder in the environment.

## Measured

Runs of the two benches at the specification's corners and at the crossings (ss at 70 C and 1.62 V, ff at 0 C and 1.98 V). Outputs are loaded with 300 fF (quench, extinct and complements) and 100 fF (bias_en, bias_enb).

| Figure | tt | ss_cold | ff_hot | ss 70 C | ff 0 C |
|---|---|---|---|---|---|
| wake-up (ns) | 2000.1 | 2000.1 | 2000.0 | 2000.1 | 2000.0 |
| settle (ns) | 250.0 | 250.0 | 250.0 | 250.0 | 250.0 |
| window (ns) | 250.0 | 250.0 | 250.0 | 250.0 | 250.0 |
| extinction (ns) | 500.0 | 500.0 | 500.0 | 500.0 | 500.0 |
| quench period (ns) | 1000.0 | 1000.0 | 1000.0 | 1000.0 | 1000.0 |
| clk edges from en to settle | 10 | 10 | 10 | 10 | 10 |
| quench and extinct held low, clk stopped 21 us in the window | yes | yes | yes | yes | yes |
| slowest output edge, 10 to 90 % (ns) | 0.22 | 0.34 | 0.18 | 0.33 | 0.18 |
| power-down current from vdd, gate level (nA) | 30 | 15 | 40 | 21 | 33 |
| clk pin charge at 4 MHz, as a current (nA) | 31 | 31 | 33 | 24 | 34 |

The power-down current is the average over 2 us with en low and clk running. With clk held still it falls to 4.6 nA at ff_hot, so most of it is the clock-gate cell's own clock inverter. The clk pin charge is drawn from the clock's driver, not from this block's supply.

The phase bench measures edges on the d_cosim model, whose bridge breakpoints keep the time steps short at each edge. The same deck on the gate-level netlist gives the same phases and edge counts at all five corners, but its edge figures need a maximum step of 50 ps (0.34 ns at ss_cold), because the default 5 ns step reads them up to 0.57 ns.

## Verification

### Logic testbench

benches/rx_wake_bench.sv checks the RTL on Verilator against a reference model of the phase table. The model counts the rising clk edges since en rose and derives the three outputs from that count alone, so it shares no code with the sequencer. The clock gate is the kit's Verilog model of sky130_fd_sc_hd__dlclkp_1, compiled with FUNCTIONAL. The outputs are compared 50 ps after every edge of clk or en and every 10 ns in between, the output toggles are counted against the model's to expose glitches, and gated_clk must rise exactly once for every clk edge that the model counts and never while en is low.

| Case | Stimulus |
|---|---|
| power-down | clk running for 20 periods with en low |
| enable offsets | en rising 0.5, 1, 2, 5, 20, 62.5, 124.5, 125.5, 130, 200, 249 and 249.5 ns before a rising clk edge, and 0.5 ns after one |
| en falling | en falling at six points from 1 to 249 ns after the rise of en and after edges 1, 2, 3, 5, 9 to 17 and 30, in both halves of the clk period, then waking again |
| short low pulse | en low for 3 ns, 150 ns after the same edges |
| calibration | clk stopped low in the window for 21 us, then restarted into the extinction |
| clk stopped | clk stopped low for 2 us after each of edges 1 to 18 |
| stopped power-down | en falling while clk is stopped, then clk running with en low |
| long run | 200 quench periods |

bias_en must rise on the 2nd edge, the first settle on the 10th and the first window on the 11th in every wake-up. The functional latch has no aperture, so en is never moved closer than 0.5 ns to a clk edge. benches/logic_bench.py builds the model from rtl/rx_wake.sv of the tree it runs in, prints each failure and then `failures = N`.

### Reset test

benches/rx_wake_reset.sv runs on Icarus with the kit's cell models as shipped. One instance has en driven low at time zero and wakes twice, the second time after en fell in the window. A second instance has en held low by a variable initialiser, which gives no falling edge, so its registers stay unknown and only the output gates keep it at the power-down levels. Every output of both is checked from 1 ps onward, and each one that turns X or Z is counted. benches/logic_reset.py prints each and then `unknown_outputs = N`.

The registers clear on the falling edge of en in an event-driven simulator (doc/failures/wake-reset-at-start.md). A testbench that only declares en as 0 therefore sees known outputs in power-down, but unknown ones from the first gated clk edge after en rises. en must be driven, for example by an assignment at time zero.

### Physical design

flow/rx_wake_orfs.py takes rx_wake through the stock OpenROAD flow for sky130hd with flow/rx_wake_config.mk and flow/rx_wake.sdc, on one thread in build/logic_flow. It then loads the routed netlist and its extracted parasitics in OpenSTA once for each corner and reads the worst setup and hold slack from that run's report. The route violations come from the detailed router's DRC report and must agree with its metrics. Any missing or unreadable report fails the script.

| Corner | Liberty | Covers |
|---|---|---|
| slow | sky130_fd_sc_hd__ss_n40C_1v60 | ss_cold (1.62 V, 0 C) |
| fast | sky130_fd_sc_hd__ff_n40C_1v95 | ff_hot (1.98 V, 70 C) for hold |

The kit has no view at 1.62 V or 1.98 V. The slow view is the slower of the two at 1.60 V, and the fast one gave less hold slack than the other view at 1.95 V (0.10 against 0.12 ns). The clock gate is timed as a clock-gating cell, so every register behind it is clocked by clk. The timing run fails unless each register's clock pin carries exactly one clock.

The SDC sets clk at 4 MHz with 0.1 ns of uncertainty and a 5% early and late derate. en is asynchronous. Its rise releases the reset while the clock gate still holds gated_clk low, so its paths to the clock gate, the resets and the output gates are bounded by a 5 ns maximum delay and have no hold check. The outputs must settle within the clk period.

| Figure | Value |
|---|---|
| cells (fill and taps aside) | 45 |
| die | 50 x 50 um |
| route violations | 0 |
| setup slack, slow (ns) | 3.48 |
| hold slack, slow (ns) | 0.58 |
| setup slack, fast (ns) | 4.52 |
| hold slack, fast (ns) | 0.10 |

The setup slack at both corners is that of the 5 ns bound from en to bias_en; the register paths have about 247 ns. The least hold slack is the direct path from enable_seen to bias_on.

| Command | Wall time | CPU time |
|---|---|---|
| logic_bench | 11 s | 11 s |
| logic_reset | 0.9 s | 1.2 s |
| logic_flow | 53 s | 54 s |

The times are those of `signoff sim signoff/rx.toml BENCH`, most of them spent building the Verilator model and in the flow.

