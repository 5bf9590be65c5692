# rx_wake output edges misread on the gate-level netlist

## What failed

benches/wake_phases.sp run on the synthesised netlist instead of the d_cosim model gave output edges (10 to 90 %) of 0.54 ns at ss_cold with the first drive cells (clkinv_4 and clkbuf_4 loading the synthesised nand2_1 and and2_0 with 12 fF). After the drive was changed to a clkbuf_4 input, the same run read 0.57 ns, above the 0.5 ns target into 0.3 pF.

## Cause

The deck's `.tran 5n` allows 5 ns steps. On the d_cosim model the DAC bridges' breakpoints force short steps at every output edge, and a run with 0.5 ns steps agreed within 1 ps at tt. The gate-level netlist has no breakpoints, so the edges were interpolated between few points. The drive cells were not at fault.

## Fix

The gate-level netlist was rerun at ss_cold with a maximum step of 50 ps, which gives 0.34 ns, the same as the d_cosim model (0.34 ns). The phase bench stays on the d_cosim model with 5 ns steps. Any bench that measures edges on the gate-level netlist must limit the step to 50 ps. The clkbuf_4 input stage was kept, because it puts 2 fF instead of 12 fF on the synthesised gates.
