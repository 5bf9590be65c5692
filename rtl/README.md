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

All outputs lie under `$(RX_WAKE_BUILD)` (default build/rx_wake). The d_cosim model takes one input vector {en, clk} and one output vector {bias_en, quench, extinct} through rtl/rx_wake_cosim.sv, because vlnggen reorders scalar ports. Its bridges have 100 ps edges and the model a 0.3 ns output delay, the clk-to-q of dfrtp_1 at tt.

Both SPICE views drive the six outputs through spice/rx_wake_drive.spice. Each signal passes through a clkbuf_4, which puts 2 fF on the logic, and then a clkinv_16 for the complement and a clkinv_4 and clkinv_16 for the true output. The true output lags its complement by 60 to 150 ps. Decks include either spice/rx_wake_cosim.spice or the gate-level file, never both, and set `ROOT` to the project's folder in the environment.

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
