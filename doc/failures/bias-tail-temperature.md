# rx_bias: held-code drift of the log gain over 10 K

## Failure

With the codes held, 10 K of temperature moves the log gain at the operating code by -0.76 nat at tt, -0.65 at ss_cold and -1.17 at ff_hot when warmer (+0.77, +0.68, +1.15 when colder), against 0.3 nat either way. The oscillator's tail is a fixed copy of the 10 uA reference.

## Cause

At a fixed tail the pair's negative conductance falls with temperature while the tank loss rises. Near the operating point 1% of tail current is worth about 0.165 nat at every corner (16.4 nat per unit of ln current), so holding the log gain within 0.3 nat per 10 K needs a tail whose temperature coefficient lies within 0.18 %/K of 0.39 %/K at ss_cold, 0.47 %/K at tt and 0.71 %/K at ff_hot. Only a tail coefficient that rises towards fast and hot, or a flat one between 0.53 and 0.57 %/K, meets all three corners.

Part of the ff_hot figure is not the pair's. With rx_gm removed from the tank, the drift at ff_hot falls from -1.17 to -0.85 nat (tt -0.70, ss_cold -0.66), and the small-signal start-up code from 28 to 20: the transconductor's output, whose pfet source has 0.055 V of margin at ff_hot, loads the tank by about 8 codes and that load grows with temperature. Without it the coefficients needed are 0.40, 0.42 and 0.52 %/K, which a flat 0.4 to 0.5 %/K would meet.

## Attempts

1. A pfet_01v8_lvt Widlar source driven from the 10 uA reference (2 to 16 times xmref's width, 5 to 40 kohm of res_high_po). Its current rises by only 0.06 to 0.15 %/K over the corners, because the reference sits at gm/ID 8 and the copy never reaches weak inversion. Not built.
2. A split oscillator copy: 3 uA from a plain copy and 7 uA from a wide pfet_01v8_lvt copy (w=91 to 112) whose source sits 0.19 V below vdd on 4 kohm carrying 40 uA from an nmos mirror, so that its current goes roughly as exp(-0.19 V / n Vt). drift measured -0.28/+0.24 nat at tt, -0.03/-0.01 at ss_cold and -0.86/+0.79 at ff_hot, and the recalibrated log gain 3.82 to 4.10 nat at tt. The shifted current falls at high poly resistance and low temperature, so the tail at ss_cold (res high, 0 C) fell to about 0.7 of nominal and at ff_hot rose to about 1.4: the small-signal start-up code went to 32 at ss_cold and 11 at ff_hot, and the shift's mirror mismatch spread ss_cold's start-up code over 25 to 48 in 10 mismatch samples, leaving -12 codes of headroom (startup_headroom_mismatch). The shift's coefficient also runs the wrong way over corners: about 0.38 %/K at ss_cold, 0.29 %/K at tt and 0.17 %/K at ff_hot.
3. The same with a better-matched shift: a 0.69 um resistor, nmos mirror at l=2, source copy at xmref's own length (a copy at l=2 mirrored with a coefficient of its own and halved the tail's, 0.14 against 0.29 %/K at tt). The mismatch spread at ss_cold stayed at 20 to 43, headroom -6 codes, and ff_hot's log gain rose to 4.35 nat with its coarser code. Not kept.

## Fix

None kept: rx_bias is unchanged, and the tail is a fixed copy of the reference. The datasheet states the temperature step after which the system must recalibrate (doc/calibration.md). Two changes outside rx_bias would let a compensated tail meet the rows: mend rx_gm's output at ff_hot (design review F3), after which a flat 0.4 to 0.5 %/K meets all three corners, and draw the compensation from a shift that does not scale with poly resistance (a voltage set by a resistor ratio), so that its spread does not use up the regeneration trim at ss_cold.

## Run

benches/drift.py and benches/startup.py by signoff sim at tt, ss_cold and ff_hot; held-code drift with rx_gm removed and the tail scaled by .ac decks at the three corners; current sources alone by operating-point decks at 0, 27 and 70 C.
