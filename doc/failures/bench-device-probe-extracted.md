# Benches: device probe on the extracted core

## Failure

With rx_core taken from its extraction, the startup bench stopped at every corner and sample with 'no such device or model name m.xrx.xcore.xosc.xmq.msky130_fd_pr__nfet_01v8'.

## Cause

benches/startup.py reads the tail current as @m.xrx.xcore.xosc.xmq...[id]. The extracted netlist is flat, its devices are renumbered, and each finger of a multi-finger device is a device of its own, so no device keeps the schematic's name.

## Fix

Not made in this revision. The tail current has to be measured on a net or a source of the bench, for example as the change of the supply current with the gain code. The small-signal start-up code at ff_hot was taken from the noise bench instead (doc/layout.md).

## Run

signoff sim signoff/rx.toml startup --corner ff_hot on the extracted core.
