# rx_buf, rx_env, rx_slice: levels do not close with dc-coupled followers

## Failure

At ss_cold the tank common mode in the window is about 1.0 V. An nfet_01v8 follower on it sits near 0 V (Vgs about 1.0 V with body effect), and a pfet_01v8 follower needs about 1.15 V above it, more than the 1.62 V supply leaves. A first level plan with pfet_01v8_lvt followers, a pfet_01v8_lvt detector and an nmos slicer fitted, but pfet_01v8_lvt has a Vt mismatch coefficient of 10.9 mV um against 3.4 mV um for nfet_01v8, and a detector small enough for the followers to drive at 433 MHz would have put about 4 mV of sigma on a 6 mV envelope.

## Cause

pfet_01v8 has |Vt| near 1 V, and nfet_01v8 about 0.7 V at ss_cold. A follower, a source-coupled detector and a differential slicer are three threshold drops, and only two fit in 1.62 V.

## Fix

The follower gates are coupled to the tank through 100 fF MIM and biased from the rx_buf diode, so the tank common mode drops out of the level plan. pfet_01v8_lvt followers with their wells on their sources put buf near 1.1 V, an nfet_01v8 detector puts env near 0.3 to 0.5 V, and the slicer input pair is a wide pfet_01v8_lvt pair whose gate area is not limited, because its capacitance is part of the envelope filter.

## Run

Look-ups in doc/gmid, and operating points of the chain at tt, ss_cold and ff_hot outside the benches.
