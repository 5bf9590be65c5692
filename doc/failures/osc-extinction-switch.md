# rx_osc: extinction switch off at ss_cold, then a seed of its own

## Failure

At ss_cold the -70 dBm carrier gave no pulse in 20 quench periods, and the tank oscillated at 0.13 V during the settle phase, when the extinction switch should hold it at zero. The first fix, a larger low-Vt switch, made noise alone pulse in every period at tt and ff_hot: with no carrier and no noise, the tank started each window from 3.4 mV and grew to 0.17 V.

## Cause

The switch was a pfet_01v8 (w=12) and an nfet_01v8 (w=4). At the window's common mode of 0.95 V at ss_cold the pmos has 0.95 V of Vsg against a threshold near 1 V with body effect, and the nmos 0.67 V of Vgs, so both were off. The low-Vt switch that replaced it (150 ohm, pmos w=120) carries about 0.3 pC of channel charge. Released in 0.3 ns by the kit inverters, the charge went unequally to the two tank nodes, whose junctions differed (a drain on one side, a source on the other), and left a differential step of a few mV in every window.

## Fix

pfet_01v8_lvt and nfet_01v8_lvt, each split into two halves turned round, so that both tank nodes see the same junctions, and 20 kohm of res_high_po in series with the gates, which releases the switch over about 8 ns while it still equalises the nodes. The step at the start of the window fell to 0.25 mV at tt and 0.3 mV at ss_cold, which grows to 6 to 15 mV by the end of the window against a slicing level of 0.1 V. A -70 dBm carrier gives 5 mV after 2 ns of the same window.

## Run

mds_carrier at ss_cold and mds_noise at tt and ff_hot in signoff run signoff/rx.toml; transients of the receiver with no carrier and no noise at the three corners, outside CI.
