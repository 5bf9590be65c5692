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

flow/rx_logic.mk is included by the project's Makefile and needs yosys, verilator and ngspice. The logic top rx_logic (rtl/rx_logic.sv) holds rx_wake, rx_decode and rx_track, and every view below is of that top.

| Target | Result |
|---|---|
| rx_logic_cosim | `$(RX_LOGIC_COSIM_LIB)`, the Verilator model for d_cosim, and `$(RX_LOGIC_COSIM_MODEL)`, its `.model rx_logic_logic` card with the library's absolute path |
| rx_logic_gates | `$(RX_LOGIC_NETLIST)`, the Yosys netlist on the tt Liberty, and `$(RX_LOGIC_GATES)`, the same netlist as the SPICE subcircuit `rx_logic` on kit cells |
| rx_logic | both of the above |
| rx_logic_phases | benches/wake_phases.sp on the d_cosim model at `$(RX_LOGIC_PHASES_CORNER)` |
| rx_logic_sleep | benches/wake_sleep.sp on the gate-level netlist at `$(RX_LOGIC_SLEEP_CORNER)` |
| rx_logic_clean | removes `$(RX_LOGIC_BUILD)` |
| logic_bench | the Verilator testbench of rx_wake against the phase table; fails on any failure |
| logic_reset | the Icarus reset test of rx_logic; fails on any unknown output |
| logic_flow | the OpenROAD flow of rx_logic and the timing at each corner (build/logic_flow) |

All outputs lie under `$(RX_LOGIC_BUILD)` (default build/rx_logic). The d_cosim model takes one input vector {gain[5:0], track_en, coding, data, en, clk} and one output vector {clip, code[7:0], locked, bit_valid, bit, bias_en, quench, extinct} through rtl/rx_logic_cosim.sv, because vlnggen reorders scalar ports. Its bridges have 100 ps edges and the model a 0.3 ns output delay, the clk-to-q of dfrtp_1 at tt. Both SPICE views are the subcircuit

    .subckt rx_logic clk en data coding track_en gain0 gain1 gain2 gain3 gain4 gain5 bias_en bias_enb quench quench_b
    + extinct extinct_b bit bit_valid locked code0 code1 code2 code3 code4 code5 code6 code7 clip vdd vss

Both views drive bias_en, quench and extinct and their complements through spice/rx_logic_drive.spice. Each signal passes through a clkbuf_4, which puts 2 fF on the logic, and then a clkinv_16 for the complement and a clkinv_4 and clkinv_16 for the true output. The true output lags its complement by 60 to 150 ps. bit, bit_valid, locked, clip and code0 to code7 change a few times a packet at most, and each leaves through one inv_2 driven by its complement (a digital inverter before the bridge in the d_cosim view, an inv_1 of the kit in the gate-level view); a buf_2 in their place cost the transients 24 devices more a step, 12 % of the CPU of typ at tt. The code lines drive the leg switch gates of rx_osc (code0 and code1 the fine legs, code2 to code7 gain0 to gain5 of rx_analog), up to about 20 fF each, and the macro pins. The data input carries 4 fF in the d_cosim view (the capture gate's pin and about 20 um of wire from rx_slice) and 2 fF of wire in the gate-level view, whose cells have their own pins. The cells come from build/rx_logic/sky130_fd_sc_hd_merged.spice, which make writes from the kit's sky130_fd_sc_hd.spice with layout/merge_fingers.py --cells: the parallel fingers of each cell, identical devices with no junction areas in the kit's netlist, become one device with the multiplier m. It is the same circuit (a clkbuf_4 into a clkinv_16 and a clkinv_4 with 0.3 pF gave the same edges to 1 fs and the same charge, once with the kit's file and once with the merged one), and the transients evaluated 30 devices a step for the six drivers instead of 298. At tt on the extracted core, a 1.5 us segment of the receiver from enable took 16.5 CPU s against 42 s, with the same supply current to 6 nA, and three quench periods with the carrier at -70 dBm and the noise (4.75 us) took 65 CPU s against 182 s, with the data edges within 70 ps of each other (the slicing instant of a regenerative envelope moves with the solver's rounding; at a growth of about 0.016 nat/ns that is under 0.002 nat). Those runs were made with rx_wake alone, before rx_decode joined it. Decks include either spice/rx_logic_cosim.spice or the gate-level file, never both, and set `ROOT` to the project's folder in the environment.

A packet of eight bits driven at tt through a plain deck decoded to the same bits, lock time and bit_valid times on both views, which checks the vector order of the d_cosim view and the gate-level conversion. benches/wake_phases.sp holds gain at 101101 in the calibrated mode and reads code[7:0] as 10110100 and clip as 0 (check_code), which checks the order of gain, code and clip in the vectors.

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

The power-down current is the average over 2 us with en low and clk running, for rx_wake alone. With clk held still it falls to 4.6 nA at ff_hot, so most of it is the clock-gate cell's own clock inverter. rx_logic with rx_decode and its own clock gate drew 86.9 nA at ff_hot in the same deck (make rx_logic_sleep). With rx_track and its third clock gate as well it draws 141 nA there, and its clk pin takes 70 nA. Neither was run at the other corners. The clk pin charge is drawn from the clock's driver, not from this block's supply.

The phase bench measures edges on the d_cosim model, whose bridge breakpoints keep the time steps short at each edge. The same deck on the gate-level netlist gives the same phases and edge counts at all five corners, but its edge figures need a maximum step of 50 ps (0.34 ns at ss_cold), because the default 5 ns step reads them up to 0.57 ns.

## Verification

### Logic testbench

testbench/rx_wake_bench.sv checks the RTL on Verilator against a reference model of the phase table. The model counts the rising clk edges since en rose and derives the three outputs from that count alone, so it shares no code with the sequencer. The clock gate is the kit's Verilog model of sky130_fd_sc_hd__dlclkp_1, compiled with FUNCTIONAL. The outputs are compared 50 ps after every edge of clk or en and every 10 ns in between, the output toggles are counted against the model's to expose glitches, and gated_clk must rise exactly once for every clk edge that the model counts and never while en is low.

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

testbench/rx_wake_reset.sv runs rx_logic, that is rx_wake, rx_decode and rx_track, on Icarus with the kit's cell models as shipped, in the tracking mode from gain 40. One instance has en driven low at time zero and wakes twice, the second time after en fell in the window. The first wake-up lasts 360 us and receives a Manchester packet of 8 bits from its first window, which it must lock to and decode, then data pulses every 933 ns, which drift through every phase of the quench and of the capture gate, and then a pulse in each of 120 windows, on which the fast attack lowers the code. A second instance has en held low by a variable initialiser, which gives no falling edge, so its registers stay unknown and only the output gates keep it at the power-down levels. All eight outputs of both (bias_en, quench, extinct, bit, bit_valid, locked, code and clip) are checked from 1 ps onward, and each one that turns X or Z is counted, code once for any of its bits. benches/logic_reset.py prints `decided_bits`, `locks`, `code_changes`, each unknown output and then `unknown_outputs = N`. It fails when fewer than 7 bits were decided, the decoder never locked or the code never changed, because those outputs would then not have been exercised.

The registers clear on the falling edge of en in an event-driven simulator (doc/failures/wake-reset-at-start.md). A testbench that only declares en as 0 therefore sees known outputs in power-down, but unknown ones from the first gated clk edge after en rises. en must be driven, for example by an assignment at time zero.

### Physical design

flow/rx_logic_orfs.py takes rx_logic through the stock OpenROAD flow for sky130hd with flow/rx_logic_config.mk and flow/rx_logic.sdc, on one thread in build/logic_flow. It then loads the routed netlist and its extracted parasitics in OpenSTA once for each corner and reads the worst setup and hold slack from that run's report. The route violations come from the detailed router's DRC report and must agree with its metrics. Any missing or unreadable report fails the script.

| Corner | Liberty | Covers |
|---|---|---|
| slow | sky130_fd_sc_hd__ss_n40C_1v60 | ss_cold (1.62 V, 0 C) |
| fast | sky130_fd_sc_hd__ff_n40C_1v95 | ff_hot (1.98 V, 70 C) for hold |

The kit has no view at 1.62 V or 1.98 V. The slow view is the slower of the two at 1.60 V, and the fast one gave less hold slack than the other view at 1.95 V (0.10 against 0.12 ns). The clock gate is timed as a clock-gating cell, so every register behind it is clocked by clk. The timing run fails unless each register's clock pin carries exactly one clock.

The SDC sets clk at 4 MHz with 0.1 ns of uncertainty and a 5% early and late derate. en is asynchronous. Its rise releases the reset while the clock gate still holds gated_clk low, so its paths to the clock gate, the resets and the output gates are bounded by a 5 ns maximum delay and have no hold check. The outputs must settle within the clk period. data reaches only the asynchronous set of the capture flop, whose gate opens and closes on clk edges while data is low, so it has a 5 ns maximum delay and no hold check. coding and track_en are false paths, because they are static while en is high and en low holds every register in reset. gain is a false path too: rx_track loads it on the first two clk edges after en, when it is static, and after that it reaches the code pins only in the calibrated mode, through a multiplexer.

| Figure | Value |
|---|---|
| cells (fill and taps aside) | 850 |
| registers | 134 |
| die | 140 x 140 um |
| route violations | 0 |
| setup slack, slow (ns) | 0.89 |
| hold slack, slow (ns) | 0.63 |
| setup slack, fast (ns) | 3.81 |
| hold slack, fast (ns) | 0.14 |

The setup slack at the slow corner is that of the 5 ns bound from en through the window strobe of rx_decode (quench carries en) to the enables of rx_track's registers; the register paths have about 230 ns. The least hold slack, at both corners, is the removal check of rx_decode's capture flop against capture_open, which reaches its asynchronous set through the capture gate. rx_wake and rx_decode alone had 309 cells and 42 registers on a 100 x 100 um die, with 1.64 ns of setup slack at the slow corner, and rx_wake alone 29 cells besides its 16 taps on a 50 x 50 um die.

| Command | Wall time | CPU time |
|---|---|---|
| logic_bench | 11 s | 11 s |
| logic_reset | 2.9 s | 3.5 s |
| decoder_bench | 32 s | 32 s |
| track_bench | 23 s | 20 s |
| logic_flow | 327 s | not measured |

The times are those of `signoff sim signoff/rx.toml BENCH`, most of them spent building the Verilator model and in the flow.


# rx_decode and rx_logic

rx_decode turns the slicer's data pulses into bits. It runs on the quench, captures one flag a window, finds the bit phase from a marker in the preamble, follows the transmitter's bit rate, and decides each bit from the windows of its two halves. rx_logic holds rx_wake, rx_decode and rx_track (the regeneration loop, described below), and is the logic that the macro instantiates. rx_decode takes the quench phase from rx_wake's quench output and gates clk in its own sky130_fd_sc_hd__dlclkp_1, so nothing in it toggles while en is low.

## Ports of rx_logic

| Port | Direction | Function |
|---|---|---|
| clk | input | 4 MHz clock |
| en | input | asynchronous enable, high to receive |
| data | input | slicer output, asynchronous to clk |
| coding | input | 0 Manchester, 1 the 20/80 variant, static while en is high |
| track_en | input | 1 for the tracking mode, static while en is high |
| gain[5:0] | input | regeneration code of the calibrated mode, start code of the loop |
| bias_en, quench, extinct | output | as rx_wake |
| bit_out | output | the last decided bit (the macro's pin bit) |
| bit_valid | output | high for one clk period for each decided bit |
| locked | output | the decoder holds the bit phase |
| code[7:0] | output | regeneration code in use, {gain[5:0], 2'b00} in the calibrated mode |
| clip | output | the loop's code sits at 0 or 255 and an update asked to go beyond |

rtl/rx_logic_cosim.sv gives d_cosim the input vector {gain[5:0], track_en, coding, data, en, clk} and the output vector {clip, code[7:0], locked, bit_valid, bit_out, bias_en, quench, extinct}. The SPICE subcircuit is `rx_logic clk en data coding track_en gain0 ... gain5 bias_en bias_enb quench quench_b extinct extinct_b bit bit_valid locked code0 ... code7 clip vdd vss`.

## Packet

A packet begins with a preamble of at least two bits, 10 in Manchester and 11 in the 20/80 variant, and the payload follows. It may begin in the first window after en. A bit lasts 10 quench periods (100 kb/s).

| Coding | Bit 1 | Bit 0 |
|---|---|---|
| Manchester | carrier in windows 0 to 4 | carrier in windows 5 to 9 |
| 20/80 | carrier in windows 0 to 7 | carrier in windows 8 and 9 |

## Window capture

A capture gate opens on the clk edge that opens the window and closes on the edge 250 ns after the window's end. It is a register, so it changes only on clk edges, while data is low. Data sets the capture flop, a sky130_fd_sc_hd__dfbbp_1, asynchronously while the gate is open. The flag is read on the edge that closes the gate and cleared one clk period later. A carrier of -10 dBm lifts data about 665 ns after the window's end, after the gate has closed, so it sets no flag.

## Acquisition and clock recovery

The flags are taken one window behind the newest. In Manchester, runs and edges are found after a median of three windows. The 20/80 variant takes the flags as captured, because a 0 carries only two windows of carrier, which can leave a single pulse when both carrier edges fall inside windows, and two 1 bits can be parted by a single empty window.

Activity starts when 4 of the last 5 windows pulse. It ends when the lock is lost, or while unlocked when a run exceeds 12 windows. During activity, a marker sets the phase:

| Coding | Marker | Phase it sets |
|---|---|---|
| Manchester | a run of 8 to 12 equal windows that began and ended with an edge (10 nominal, one window either way for a carrier edge inside a window and one more for a noise pulse beside the run) | the window after it is window 5 of a bit |
| 20/80 | a run of 7 to 12 pulsed windows ending in carrier-off | the window after it is window 8 of a 1 |

The phase counts 0 to 9 on the quench. It equals the window of the bit in Manchester and runs one window behind in the 20/80 variant, so that the expected edge (mid-bit in Manchester, carrier-off or carrier-on at window 8 in 20/80) sits at phase 5 or 7 with two phases on either side. A later marker replaces the lock only when fewer than two bits have been decided and the marker lies two or more windows from the expected edge.

The expected edge is a change of the captured flags that the next window confirms, in the direction that the bit's first half points to, within two windows of its place. A noise pulse beside a run moves an edge by one window, so the phase moves by one window only when two bits in a row put the edge early (or late), at most once a bit. This follows a transmitter bit rate within 2% of 100 kb/s. The lock is lost when three bits in a row have no change of the filtered flags within one window of the expected edge.

## Decision

| Coding | Rule | Erasure |
|---|---|---|
| Manchester | pulses in windows 1 to 3 against windows 6 to 8, the larger wins | a tie |
| 20/80 | 1 when at least 3 of windows 1 to 6 pulse beside a pulsed neighbour, otherwise 0 | a 0 with no pulse in windows 8, 9 and the next bit's window 0 |

The Manchester windows leave out the two windows next to each half's edges, so that they stay in their half while the phase is a window off, which a 2% rate error gives between corrections. The 20/80 count ignores isolated noise pulses. An erasure still gives a bit, whose value is 0, and sets the internal register `erased` of rx_decode, which testbenches read. It is no port, and synthesis removes it.

## Output timing

bit_valid rises on the rising clk edge that ends the first extinction clock, 250 ns after the end of the window, in the quench period of window 0 of the next bit (Manchester) or of window 1 of the next bit (20/80), both counted in the decoder's phase. Counted from en, these are edges 13 + 4n. It falls on the next rising edge. bit_out changes on the same edge as bit_valid rises and holds its value until the next decision.

| Event | When |
|---|---|
| first decided bit, Manchester | the second preamble bit, 0 |
| first decided bit, 20/80 | the first preamble bit, 1 |
| locked rises, Manchester preamble 10 from the first window | about 16.5 us after the packet starts |
| locked rises, 20/80 preamble 11 from the first window | about 9.5 us after the packet starts |
| after the packet, no noise | two erasures, then locked falls on the edge of the third decision |
| code[7:0] in the tracking mode | {gain[5:0], 2'b00} from en, then rx_track's register from the 2nd rising clk edge after en, which holds the same value until the first update (no earlier than window 48) |

In noise the lock can last several bits beyond the packet, because a noise pulse in windows 7 to 9 passes for the expected edge of a 20/80 bit 0 (and more rarely for a Manchester edge).

While en is low, every register of rx_decode is cleared asynchronously, the clock gate holds the gated clock low, and bit_out, bit_valid and locked are forced to 0 through one gate each, as in rx_wake.

## Decoder testbench

testbench/rx_decode_bench.sv checks rx_logic on Verilator against a model of the packet and of the decision rules, which shares no code with the RTL. clk runs at 4 MHz, and the first window of each wake-up is the 11th rising clk edge after en. The model places the transmitter's carrier in time at its own bit rate. A window pulses when the carrier covers more than half of it (or more than 100 or 150 ns in the cases of carrier edges inside windows). data then rises at 2 to 245 ns into the window and falls 10 to 40 ns after its end, both drawn from a fixed seed. Noise pulses take the same shape in windows without carrier.

| Case | Stimulus |
|---|---|
| start | both codings, first payload bit 0 and 1, packet start 0 to 9 windows after the first window, preamble of 2 bits and 16 payload bits (40 cases) |
| bit rate | both codings, 2% slow and 2% fast, preamble of 4 bits, 64 payload bits, start 310 and 770 ns into the quench period |
| edges inside windows | both codings, carrier edges in the middle of the window, the partial windows pulsing or not, 32 payload bits |
| noise | noise pulses in 3% of the windows, 2000 idle windows in each coding, and packets of 64 payload bits at the nominal rate and 2% slow and fast, after 17 to 40 idle windows |
| strong carrier | both codings, data also high from 665 ns after the end of each window to 1 ns before the next window with carrier |
| en falling | en falling 9 or 12 bits into a packet, data pulsing while en is low, then a new wake-up and packet, with the coding kept or changed while en is low |
| first load missed | the tracking mode from gain 45, with rx_track's code register forced to 0 just after the first clk edge after en: code[7:0] must be {gain, 2'b00} ten edges later, before the first window |
| plant streams | 16 Manchester packets of the loop bench's plant at a noise rate of 3% and a carrier probability of 1, 2% fast or slow, read from tests/cases/decoder_stream_*.txt (written by tools/decoder_streams.py): the packets that the decoder decided wrong in that run, with the clock recovery described above or with a variant that moved the phase at once on an edge two windows off |

For every packet the decided bits must equal the bits sent from some point in the preamble to the end of the payload, locked must be high at the end of the preamble and stay high to the last payload bit, and no payload bit may be an erasure. Without noise exactly two erasures follow the packet, and locked falls within the 50 idle windows after it (200 with noise). Nothing may be decided before a packet or in the idle cases. bit_valid must rise only on edges 13 + 4n after en and last exactly one clk period, and bit_out, bit_valid and locked must be 0 while en is low, including 50 ps after it falls. The model also applies the decision rules to the windows as driven at the transmitter's alignment, so a noise seed that made a payload bit undecidable would fail as a stimulus error.

A stream file holds a line that names its generator, a header with the coding, the preamble and payload lengths, the packet's start and its bit period in windows, then the bits sent and one flag a window. A stream whose file cannot be read or is garbled counts as a failure. The decided bits of a stream are checked as those of any other packet, but its failures are printed as `STREAM FAIL` and counted apart, so that streams the decoder still gets wrong stand as listed misses (row decoder_stream_failures) and do not hide a fault in the other cases.

benches/decoder_bench.py prints each failure, `cases`, `bits` (payload bits compared), `windows`, `noise_pulses`, `late_rises`, `stream_failures = N` and then `failures = N`. It fails when tests/cases does not hold the 16 streams, when fewer than 79 cases ran or, in a run without failures, fewer than 2626 payload bits were compared.

| Figure | Value |
|---|---|
| cases | 79 |
| payload bits compared | 2630 |
| windows driven | 38062 |
| noise pulses | 214 |
| late rises of a strong carrier | 334 |
| stream failures | 11 (in 10 of the 16 streams) |
| failures | 0 |

The 10 streams decided wrong are packets 111, 542, 644, 801, 961, 1195, 1215, 1542, 1623 and 1696. The variant that moved the phase at once on an edge two windows off decided 7 of them right but 6 others wrong (173, 660, 680, 1394, 1412 and 1657), and on the loop bench's plant at tt it made 123 bit errors at -85 dBm and 4 at -70 dBm in 111616 bits, against 36 and 1 with the rule above, so it was not kept. Some of the streams lose the bit grid at the preamble, when a noise pulse beside the marker's run lengthens it to 11 or 12 windows and the phase starts two windows off, and the others slip later in the payload.

Over 301 other seeds of the same bench (1806 noisy packets), 5 packets had a bit error or erasure, 2 packets with the 2-bit preamble locked only after it, and 12 seeds drew three noise pulses in a row, which made a bit undecidable by the rules themselves. Every other case passed for every seed.

# rx_track regeneration loop

In the tracking mode (track_en high) rx_track drives the 8-bit regeneration code code[7:0], whose two low bits switch the fine legs of rx_osc (a quarter and a half of the coarse unit) and whose six high bits switch the coarse legs. The loop counts pulses in windows known to be free of carrier and holds the noise pulse rate in a band of about 0.4% to 3%. After each wake-up it approaches that band in short blocks and then tracks it in long ones. In the calibrated mode (track_en low) code[7:0] is {gain[5:0], 2'b00}, clip is 0, and rx_track's own clock gate, a third sky130_fd_sc_hd__dlclkp_1 enabled by en and track_en, stays closed. rx_wake and rx_decode behave the same in both modes.

## Start and write-back

While en is low the loop's registers are cleared and code[7:0] shows {gain[5:0], 2'b00} through one multiplexer from the pins. In the tracking mode the loop loads {gain[5:0], 2'b00} on every rising clk edge after en until a start flag, en passed through two flops of the gated clock, is set. The code pins show the pins' value until then and the loop's register after, which carry the same value. A load lost on the first edge, which also ends the asynchronous reset, is therefore repeated on the second, long before the first window on the 11th. gain is read only on those two edges. The system reads code[7:0] and writes code[7:2] into gain[5:0] before en falls, which leaves the code as it is while en stays high, so the next wake-up starts within three fine steps below the code at which the loop stopped.

## Counted windows

The loop counts a window only where it is known to carry no carrier. Nothing is counted while activity has started and the decoder holds no lock, and idle windows near a cluster of pulses are not counted either, so the scattered pulses of a weak packet do not lower the gain.

| State of rx_decode | Windows counted |
|---|---|
| idle (no activity) | every window that was idle at its own update and at the 16 updates after it, with no cluster in those updates and no hold, counted 16 windows late |
| active, no lock | none |
| locked, Manchester, bit decided 1 | windows 6 to 8 of the bit, when windows 1 to 3 all pulsed and 6 to 8 hold at most one pulse |
| locked, Manchester, bit decided 0 | windows 1 to 3 of the bit, when windows 6 to 8 all pulsed and 1 to 3 hold at most one pulse |
| locked, 20/80, bit decided 0 | windows 1 to 6 of the bit, when at least two of windows 8, 9 and the next bit's 0 pulsed and 1 to 6 hold at most one pulse |
| locked, 20/80, bit decided 1 | none |

A cluster is a pulse in a window with another in one of the two windows before it. Its idle windows are dropped together with the 16 before it, and a hold then keeps idle counting off until 24 windows in a row have been empty, so a pulse during the hold extends it. A hold that lasts 2047 windows without a break, longer than two packets, is released: idle windows are then counted as if no cluster had been seen, until the hold ends. The hold is also released while the channel is busy, when more than 20 of the last block of 256 idle windows pulsed (8%, several times the band's rate of at most 3%). The busy flag is set or cleared at the end of each block of 256 idle windows and holds for the next block. Both releases keep a code far too high from being held there by the rule that protects weak packets, such as on a wake-up 10 K colder than the code written back, where a third of the windows can pulse and clusters never stop.

The delay of 16 windows drops the pulses that start a packet, since activity starts on 4 of 5 pulsed windows and a weak packet can show a few scattered pulses before that. Inside a lock the counted windows are those that the decision itself uses for the carrier-free half, one window from each edge of that half, with the window numbers of the decoder's phase. rx_track counts the flags of both halves while the bit runs, because the 20/80 decision ignores isolated pulses and the noise count must not, and adds the count of the carrier-free half when the bit is decided. A weak carrier lets the decoder's phase slip by two windows, which puts a carrier window into the counted half, so a bit adds its half only when its carrier half pulsed in full and the counted half holds at most one pulse. The bit is decided a window after its end in Manchester and two in 20/80. An erasure, the bit in which a marker set the phase, and a bit that ends in the loss of the lock add nothing.

Both rules lower the count of idle noise slightly. At a noise rate p a pulse falls in a cluster with probability of about 4p (6% at 1.5%), and a dropped bit half with two pulses removes about 2p of its pulses, so the loop settles at a noise rate 8 to 14% higher than it would without them (1.64 to 1.70% against 1.49 to 1.51% in the loop bench), a quarter of a fine step or less, which moved the settled median up one code at tt and ff_hot. For a weak packet the same rules remove most of the carrier: at a carrier pulse probability of 0.36 a Manchester half-bit holds a cluster with probability 0.5, and the hold then lasts to the packet's end.

## Update

The counted windows form blocks, whose length and thresholds depend on the stage of the loop. Every wake-up starts in the coarse approach.

| Stage | Block (counted windows) | Raised one step at | Lowered one step at | Left on |
|---|---|---|---|---|
| coarse approach | 32 | no pulse | 3 pulses or more | the second block that holds the code, or the 128th block |
| fine approach | 128 | at most one pulse | 5 pulses or more | the second block that holds the code, or the 16th block |
| tracking | 256 | no pulse | more than 8 pulses | never, until en falls or a fast step |

A decided bit adds its 3 (Manchester) or 6 (20/80) windows at once, one more or one fewer when the phase moved inside the bit, so a block ends on the first update that brings it to its length or more, its pulses include those of that bit, and the windows beyond the length start the next block.

The coarse stage climbs one step every 32 windows while the code is far below the band, 51 steps in 1.7 ms, against 13 ms at one step a block of 256. Its thresholds follow from the count of a block at the settled rate of about 1.5%: a block of 32 is empty with probability 0.62, holds 1 or 2 pulses with 0.37 and 3 or more with 0.013, so it seldom stops below the band (at 0.1% the block is empty with 0.97) and seldom lowers a code that is right. One block cannot resolve a fine step, whose rate ratio is 1.4 to 1.7, so the coarse stage ends within about three steps of the band. The fine stage's block of 128 holds 1.9 pulses on average at 1.5%, is raised with probability 0.43 and lowered with 0.04 there, and balances at about 2.5%, slightly above the tracking stage's median. Starting the tracking stage above its median is deliberate, since a block of 256 lowers a code at 2.5% with probability 0.2 per block but raises one at 0.6% with only 0.2 and one at 0.9% with 0.1.

## Fast attack

Outside a lock the loop also counts every window in blocks of 16, active or idle. A block with more than 8 pulsed windows lowers the code by one step at once and starts the coarse approach afresh, so the code falls by one step every 16 us (0.06 to 0.12 nat) for as long as pulses fill more than half of the windows, and then approaches the band in blocks of 32. The block of 16 restarts when a lock is taken and when activity starts, and the first three blocks after activity starts are not judged. A 20/80 preamble pulses in 8 windows of 10 and is locked only by its first marker, a bit or two later when a carrier pulse is missed, so without this grace 14 of 248 packets lowered the code by a step against a plant of 2% noise and 98% carrier (loop_sim, seed 7).

## Clip and saturation

The code spans 0 to 255 and saturates. clip rises on an update that asks to go below 0 or above 255 and falls on the next update that moves the code.

## Timing

Every change of code and clip is made on the rising clk edge that ends the first extinction clock, 250 ns after the window's end, the edge on which bit_valid rises (edges 13 + 4n after en). The leg switches therefore move while quench holds the tail off, and the new code holds from the next settle phase.

| Event | Windows |
|---|---|
| first update from a quiet channel, from en | 48 (32 windows counted 16 late) |
| each further update in a quiet channel, coarse approach | 32 |
| each update in a quiet channel, tracking | 256 |
| first fast step on a channel that pulses in every window | 68 (activity starts on window 3, then 48 windows not judged) |
| each further fast step | 16 |

## Outputs while en is low

| Output | Level |
|---|---|
| code[7:0] | {gain[5:0], 2'b00}, following the pins |
| clip | 0 |

The registers of rx_track are cleared asynchronously, as in rx_wake and rx_decode, its clock gate holds its gated clock low, and clip is forced to 0 by a gate with en, so both outputs are known even in a simulation that never saw en fall.

## Strobes from rx_decode

rx_decode exports the strobes that the loop needs. They are read on the edge that ends each window's capture, and rx_decode does not use them itself.

| Strobe | Meaning |
|---|---|
| window_done | the edge of the window's update |
| window_flag | the flag of the window just captured |
| idle | no activity before or after this update |
| activity_start | activity starts at this update |
| phase_held | the decoder's lock register, without the en gate of locked |
| marker_taken | a marker sets the phase at this update |
| half_flag, first_half, second_half | the flag of the window that the decoder places in its bit, and whether the decision counts it in the first or second half |
| bit_done, bit_decision, bit_erased | a bit is decided at this update, its value, and whether it is an erasure |

## Loop testbench

testbench/rx_track_bench.sv checks rx_logic on Verilator against a reference model of the loop that shares no code with the RTL. The model steps once a window from the flags as driven and the decoder's state (activity before and after the update, locked, bit_valid, bit, erased and the phase of each window), finds clusters, holds and the busy flag from the flags, and takes the counted and carrier windows of a decided bit from the decoder's phase of each window back to the bit's start, so a bit of 9 or 11 windows after a move of the phase is followed. It keeps its own stage, block length and thresholds. On every update it compares the windows and pulses that rx_track counted, code and clip. code must equal {gain, 2'b00} and clip 0 whenever en or track_en is low, 50 ps after en falls and at once after en rises. After a difference the model takes the loop's code, so that one fault is reported once.

| Case | Stimulus |
|---|---|
| thresholds | both approach stages held by isolated pulses, then idle windows with 0, 1, 8 and 9 pulses in every 256, six blocks each: up six steps, held, held, down six steps |
| fast attack | 20/80, 16-window patterns of 9, 11 and 16 pulses whose runs make no marker, 160 windows: six steps each; 8 pulses of 16, alternating: none |
| clip | from gain 63 up to 255 and clip, then a pulsing pattern moves it down and clears clip; from gain 1 down to 0 and clip, then quiet windows move it up |
| active, not locked | 20/80, 4 pulses in 5 windows start activity, then one pulse in 5 windows for 600 windows: no window counted |
| packets | both codings, six packets of a 4-bit preamble and 64 payload bits at the nominal rate with 60 to 200 idle windows of 2% noise between them, and noise in 8% of the middle windows of each carrier-free half |
| write-back | gain set to code[7:2] while en is high (the code holds), then a wake-up from it, eight coarse steps in 300 quiet windows |
| calibrated | track_en low with a pulsing pattern: the loop's registers stay cleared |
| en falling | en falling inside a block and inside a fast attack, then a new wake-up counts from a fresh coarse block |
| approach stages | raised, lowered and held blocks in the coarse and the fine stage, each left on its second held block, then a tracking block |
| approach by count | 128 empty coarse blocks, then fine blocks of 128 |
| fast step | a fast attack from the tracking stage, then the coarse approach climbs again |
| pairs | ten pulses in 256 idle windows as pairs two windows apart (not counted, the code rises) and three apart (counted, it falls) |
| dense hold | one pair and then a pulse every 20 windows (5%, below the busy rate) hold counting off for 2047 windows, then the hold is released and the code falls |
| weak evidence | Manchester bits that miss their first decision window of carrier, and 20/80 zeros with isolated pulses in windows 2 and 4: decided, not counted |
| first load missed | the code register forced to another value just after the first clk edge after en: code[7:0] must be {gain, 2'b00} at the first window |
| code far too high | from gain 50, noise in 30% of 3000 windows: the channel is busy, the hold is released and the code must fall by at least 12 steps |

benches/track_bench.py prints each failure, `cases`, `updates`, `fast_steps`, `clips`, `counted_windows`, `bits_counted`, `bits_dropped`, `stage_changes` and then `failures = N`. It fails when fewer than 27 cases ran, or, in a run without failures, fewer than 60 updates were made or 400 bits counted.

| Figure | Value |
|---|---|
| cases | 27 |
| updates | 669 |
| fast steps | 34 |
| clipping updates | 45 |
| counted windows | 36827 |
| bits counted | 819 |
| bits dropped | 117 |
| stage changes | 22 |
| failures | 0 |

## Plant harness

harness/loop_sim.py runs rx_logic on Verilator in testbench/rx_logic_loop.sv against a plant given as a table of pulse probabilities by code: for a window without carrier and for one with carrier, each after an empty and after a pulsed window. Each window draws its pulse from the table at the code in use when it opens, with the previous window's outcome as the condition, from a fixed seed. Packets follow the conventions of harness/bitstream.py: each window samples the transmitter at its middle, every packet starts at a random phase after a gap drawn uniformly, and the bit rate is off by rate_offset with the sign alternating. data rises 2 to 245 ns into a pulsed window and falls 10 to 40 ns after it. Payload bits are aligned with the decisions by bitstream.align, one window after each bit's end, and every bit of a packet that is not acquired is an error.

| Call | Result |
|---|---|
| `build(folder)` | the Verilator binary of the harness and rtl/ |
| `run(binary, folder, plant, gain=, windows=, seed=, track_en=1, traffic=None)` | a `Run`: start and final code, every change of code with its first window, idle windows and pulses outside packets, windows and pulses counted by rx_track, windows with clip high, packets sent and acquired, payload bits and bit errors |

run() raises on a missing binary, a table that does not have 256 rows of probabilities, a harness that fails, and any line of its output that it cannot read. One million windows take 3 to 7 s, with the alignment of the decided bits.
