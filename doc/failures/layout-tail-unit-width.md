# Start-up code of the tail array

Failure: with the base tail, the gain legs and xmd drawn as one array of 2/2 um units, the extracted core started up at regeneration code 12 at tt and 26 at ff_hot, against 10 and 24 for the same devices drawn as multi-finger devices in plain rows.

Cause: every unit is one finger 2 um wide, while the schematic gives xmbase_p and xmbase_n 11 um fingers (w=44, nf=4), xmg3 to xmg5 8 um fingers and xmd 5 um fingers. The kit's nfet_01v8 models are binned by finger width, so the same total width and length carry a different current, and LVS does not compare finger counts. With nf of the merged extracted devices set back to the schematic's values and nothing else changed, the start-up code at tt was 9.

Fix: not made in the layout, which draws the units that the tail is planned in. The schematic simulates the array as drawn once its tail devices list one finger per unit (xmd nf=5, xmbase_p and xmbase_n nf=22, xmg1 to xmg5 nf=2, 4, 8, 16 and 32) with the junction areas of separate diffusions (ad = as = 0.58 um2 per unit), after which the gain calibration is repeated.

Run: `signoff sim signoff/rx.toml noise --corner tt --samples 0` and `--corner ff_hot`, on build/extracted/rx_core_merged.spice from `make build/extracted/rx_core_merged.spice`, once as extracted and once with the tail's nf edited in a copy.
