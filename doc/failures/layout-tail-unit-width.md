# Finger width of the tail array

Failure: with the base tail, the gain legs and xmd drawn as one array of 2/2 um units, the settled amplitude of the startup bench at ss_cold on the extracted core fell to 0.199 V, under the specification's 0.2 V, against 0.212 V with the same devices drawn as multi-finger devices in a row. DRC, LVS and the core's resonance row passed.

Cause: every unit is one finger 2 um wide, while the schematic gives xmbase_p and xmbase_n 11 um fingers (w=44, nf=4), xmg3 to xmg5 8 um fingers and xmd 5 um fingers. The kit's nfet_01v8 models are binned by finger width, so the same total width and length carry a different current, and LVS does not compare finger counts. With nf of the merged extracted tail devices set back to the schematic's values and nothing else changed, the amplitude at ss_cold was 0.205 V and the start-up code of the noise bench at tt 9 instead of 12, so the finger width accounts for about half of the loss and the array's wiring for the rest.

Fix: the array is left out of the layout, and the tail is drawn as multi-finger devices with the schematic's finger counts. The schematic simulates the array as drawn once its tail devices list one finger per unit (xmd nf=5, xmbase_p and xmbase_n nf=22, xmg1 to xmg5 nf=2, 4, 8, 16 and 32) with the junction areas of separate diffusions (ad = as = 0.58 um2 a unit), after which the regeneration trim is calibrated again and the array can be drawn and checked at ss_cold.

Run: `signoff sim signoff/rx.toml startup --corner ss_cold --samples 0` and `signoff sim signoff/rx.toml noise --corner tt --samples 0` on build/extracted/rx_core_merged.spice from `make build/extracted/rx_core_merged.spice`, once as extracted and once with the tail's nf edited in the merged netlist.
