# caesura-regen-rx

caesura-regen-rx is a 433 MHz super-regenerative OOK receiver macro in SKY130 for an implantable nerve stimulator. From a 1.8 V supply it turns a Manchester-coded carrier at -70 dBm from a 50 ohm antenna into one data pulse per 1 us quench period, and it draws under 1 uA in power-down. A quenched, complementary cross-coupled LC oscillator regenerates on an off-chip tank once every quench period, and the time its envelope takes to reach the slicing level reveals the carrier.

```
                 lc_p  lc_n  (off-chip 56 nH, Q 12)
                   |     |
 rf_in --[rx_gm]-->+-----+--[rx_buf]--buf--[rx_env]--env/env_ref--[rx_slice]--> data
        cascode   |rx_osc|  source      square-law      CS pair, comparator,
        gm        |pair, tail, 6-bit gain trim,          two inverters
                  |4-bit tune bank, extinction switch
                   ^  quench_b, extinct            ^ bias_en
 clk, en --[rx_wake: SystemVerilog, clock gate]---+--------------------------
 ibias ---[rx_bias: 10 uA copies to every block]
```

| Block | File | Function |
|---|---|---|
| rx_gm | spice/rx_gm.spice | cascode transconductor, 0.64 mA, 9.5 mS or more, with a matched pmos source |
| rx_osc | spice/rx_osc.spice | cross-coupled pair on split, degenerated tails; gain[5:0] legs of 2 uA; quench switch; extinction switch; fixed MIM and tune[3:0] bank |
| rx_buf | spice/rx_buf.spice | AC-coupled pfet_01v8_lvt source followers |
| rx_env | spice/rx_env.spice | source-coupled square-law detector, 20 ns filter, replica reference |
| rx_slice | spice/rx_slice.spice | resistor-loaded pair with a designed offset, comparator, two inverters |
| rx_bias | spice/rx_bias.spice | 10 uA reference copied to every block |
| rx_core, rx | spice/rx_core.spice, spice/rx.spice | the drawn core (rx_gm and rx_osc), and the top with rx_analog, its analog part |
| rx_wake | rtl/rx_wake.sv | wake-up sequencer, co-simulated by d_cosim (Verilator), synthesized by Yosys for the sleep bench |
| tank | spice/tank_inductor.spice | 56 nH differential with 12.7 ohm and 0.2 pF of pad on each side |

The ports, phases and calibration sequence of rx_wake are in rtl/README.md, the operating point of every device at three corners in doc/operating_point.md (make op), and the design review's findings with the runs that cover them in doc/design_review.rst. Each design failure met on the way has a note in doc/failures/.

## Results

These rows are from spec/table.md of `signoff run signoff/rx.toml`, the CI run named below, on the schematic (no block is drawn yet) at tt (1.8 V, 27 C), ss_cold (1.62 V, 0 C, res and cap high) and ff_hot (1.98 V, 70 C, res and cap low). Worst is the worst value over the corners (or samples) of the row. The noise figure, and the noise that every transient bench adds at the 50 ohm source, are estimates from .noise, because ngspice has no periodic noise analysis and its devices are silent in transient.

RESULTS_TABLE

Rows not met, and parts of the specification not built yet, are listed with their figures and reasons in signoff/pending, which CI prints.

## Tools

The project needs `signoff`, the sign-off command installed on this machine (`signoff help`). It judges every row of the specification on the project's benches at each corner. Only a run whose last line is SIGNOFF PASS is signed off; SIGNOFF OPEN means that everything that failed is on the pending list. It also needs ngspice 45 (with vlnggen), Verilator, Yosys, the sky130A PDK under $PDK_ROOT, GNU make and Python 3 with NumPy (and matplotlib for the plots). tools/install.sh checks for the tools and installs what is missing from Debian's packages and PyPI. matplotlib and NumPy come from PyPI, since the python3 on PATH is not Debian's.

## Use

```
make typ                           # the whole receiver at tt, pattern 01 at -70 dBm, prints the bits sent and recovered
make typ PATTERN=0110 PIN_DBM=-65  # another pattern and level
make test                          # unit tests, then signoff run on every configuration in signoff/
```

Both build what they need from source: the d_cosim library of rx_wake (ngspice vlnggen) and its gate-level netlist (Yosys). `make op` writes the operating-point table, `make gmid` the gm/ID tables of doc/gmid/ and doc/gmid.png, from which the blocks are sized. `signoff sim signoff/rx.toml BENCH --corner tt` runs one bench at one corner.

## Benches

Every bench of signoff/rx.toml finds its own trims and noise: the tune code nearest 433 MHz and the start-up code (the lowest regeneration code whose tank conductance at resonance is negative, by .ac), then the operating code 18 codes above it, failing rather than clipping when that passes code 63. The transient benches add the input-referred noise of the front end at the 50 ohm source, from a .noise run at the same corner with the pair one code below start-up, as seeded Gaussian samples every 0.1 ns. Measurements (resonance, trim search, noise figure, pulse counting, bit decoding) are in benches/measure.py, with unit tests in tests/.

CPU time of each bench at tt, one ngspice thread each, measured with tools/bench_times.py:

TIMES_TABLE
