# rx_wake outputs unknown after a start with en low

## What failed

The first RTL kept quench and extinct in flip-flops with an asynchronous set and cleared the rest on en low. An Icarus run of rx_wake with the kit's functional cell models, en held low from time zero and clk running, showed bias_en, quench and extinct unknown once en rose, and the sequence never started cleanly. Verilator starts every variable at 0, so the d_cosim model would have begun with quench and extinct low during power-down.

## Cause

An `always_ff @(posedge clk or negedge en)` block only acts on a falling edge of en. A simulation that starts with en already low sees no such edge, so the registers keep their initial values, unknown in Icarus and 0 in Verilator. Silicon does not have this problem, because the reset pin is level sensitive.

## Fix

Every register now clears to 0, so Verilator's initial state is the reset state. quench and extinct are stored as released flags, and the outputs pass through one gate each with en (bias_en = bias_on & en, quench = !(quench_released & en), extinct = !(extinct_released & en)). The power-down levels therefore hold from time zero in any simulator. Both inputs of each gate move toward the same level when en changes, so the gates cannot glitch.

## Run that shows the fix

In benches/wake_phases.sp, quench and extinct read vdd at 5 ns and at 1 us, before en rises, and check_power_down is 1 at every corner. An Icarus reset test must still drive en from high to low, or from unknown to low, for the internal registers to leave the unknown state.
