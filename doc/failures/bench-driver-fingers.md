# Benches: the sequencer's drivers held two thirds of the receiver's transistors

## Failure

CI ran over its budget of 30 minutes (40 at most) and 12000 CPU s on 8 cores. On the machine of 2026-12-23 that ran the clean-clone CI of commit e1fb329, it took 5141 s and 35296 CPU s, each 22.75 us receiver transient about 1900 to 2100 CPU s with eight at once, over the 15 CPU minutes allowed for one transient run.

## Cause

Of the 437 MOSFETs of a receiver transient (extracted core, schematic chain and bias, rx_wake through d_cosim), 298 were the six output drivers of rx_wake: spice/rx_wake_drive.spice includes the kit's sky130_fd_sc_hd.spice, whose netlist writes each finger of a cell as a device of its own (a clkinv_16 is 40 devices). Each is a BSIM4 instance with three internal body nodes, evaluated at every Newton iteration of every 0.1 ns step although the drivers switch a few times a quench period. ngspice's rusage for a 1.5 us segment at tt: 2375 circuit equations, 22.5 of 33 s in loading the devices.

## Fix

make writes build/rx_wake/sky130_fd_sc_hd_merged.spice from the kit's file with layout/merge_fingers.py --cells: the fingers of a cell that share model, width, length, gate, bulk and the pair of source and drain nets become one instance with m = N (and mult = N, the kit's mismatch of one device of N times the area). The kit's cell netlists give no junction areas, so those fingers are identical devices in parallel and the merged cell is the same circuit. spice/rx_wake_drive.spice includes the merged file; the gate-level netlist of the sleep bench includes the drivers and so uses it too. The drivers are 30 devices; the 1.5 us segment has 1025 equations.

## Run

At tt on the extracted core (rtl/README.md): a clkbuf_4 into a clkinv_16 with 0.3 pF and a clkinv_4 gave the same edges (1.391084 and 6.469497 ns) and the same charge with the kit's file and the merged one. A 1.5 us segment of the receiver from enable took 16.5 CPU s against 42 s with the same supply current to 6 nA; three quench periods with the carrier at -70 dBm and the noise took 65 CPU s against 182 s, with the data edges within 70 ps. signoff sim supply at tt gave 1.0903 mA as before in 133 CPU s; sleep at ff_hot 0.081071 uA as before in 73 CPU s. The clean-clone CI of commit 8429a9f took 999 s and 6575 CPU s on another machine's 8 cores, on which the unmerged 1.5 us segment took 42 CPU s against 91 s on the machine of e1fb329's run, so about half of the drop from 35296 CPU s is the machine's and the rest the merge (user and system, GNU time); every row of signoff/rx.toml kept its status, the carrier margin moved from 1.3005 to 1.3011 nat and the noise margin from 0.51608 to 0.52251 nat at their worst corners.
