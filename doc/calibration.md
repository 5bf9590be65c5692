# Regeneration gain and calibration

The regeneration gain over the 250 ns window is exponential in the net negative conductance of the tank, and the pair's conductance at the operating point is only a few tenths of the tank loss. The system therefore calibrates the regeneration trim gain[5:0] on each part, once at power-up and again after the temperature step given below, and the receiver runs at a code above the calibrated one.

## Calibrated start-up code

The calibrated start-up code is the first regeneration code at which data is high in a receive window held open. The system raises en, gives 11 rising clk edges and stops clk low, which holds quench and extinct released (rtl/README.md). It then steps gain[5:0] up from code 0 with no carrier at rf_in, because a carrier raises the tank's amplitude in the held window and gives a lower code; it holds each code for at least 20 us and takes the first code at which data is high. The tuning code is trimmed first.

This code depends on the slicing level as well as on the pair. Near start-up the settled amplitude grows with the code, and data rises once that amplitude passes the slicing level (about 0.1 V differential peak at the tank), so the calibrated code lies 1 to 2 codes above the small-signal start-up code, the first code whose tank conductance at resonance is negative.

## Operating code

The operating code is the calibrated start-up code c plus an offset that is a fixed share of the tail current at c. The base tail is drawn as 20 legs of 3.8 uA, but the legs' narrow fingers carry less current a micron than the base's wide ones, so the rule counts the base as 23 legs, which keeps the share of the measured tail current that the rule had with the former trim of 2 uA legs (doc/failures/osc-trim-top.md). Code c then carries 23 + c legs, and

    offset = round(0.19 * (23 + c))        operating code = c + offset

where round() takes the nearest integer and rounds halves up. An operating code above 63 means the part is out of trim: the system must report it and not clip the code.

| c | 5 | 10 | 14 | 20 | 28 | 32 | 40 |
|---|---|---|---|---|---|---|---|
| offset | 5 | 6 | 7 | 8 | 10 | 10 | 12 |
| operating code | 10 | 16 | 21 | 28 | 38 | 42 | 52 |

A share of the current holds the gain where a fixed number of codes cannot. Near the operating point the log gain rises by about 16.4 nat per unit of ln tail current at each of the three corners, so the offset adds about 16.4 ln(1.19) = 2.85 nat to the 0.9 to 1.4 nat that the calibrated start-up code already gives, whatever the current at start-up is. A fixed offset of 18 codes added 4.87 nat at tt and 3.47 to 5.79 nat after calibration at 0 C and 70 C.

The share of 0.19 is set by the margins on both sides of the slicing level. With the carrier at -70 dBm, the tank's envelope must reach the slicing level early in the window. With noise alone, the largest envelope must stay below it. Both margins are measured in nepers on the tank's differential envelope over 20 windows (benches/mds.py):

| Margin | Definition |
|---|---|
| carrier | the envelope's own growth rate over the last 0.5 nat below the slicing level, times the time from the crossing to the window's end, worst window |
| noise | ln of the slicing level over the largest envelope in a window, worst window |

Both are referred to the window's end. The 20 ns detector filter delays data by about 15 ns, or 0.25 nat of growth, so it takes that much from the carrier's margin and adds it to the noise margin. Each margin must be at least 0.3 nat at every corner.

## Figures

From the clean-clone CI run of `signoff run signoff/rx.toml` of commit 6083f1a on 2026-12-24 (doc/runs.md), with rx_core simulated as its extraction (fingers merged) and the other blocks as schematics. Each bench found its own codes; the margins are those of the 20 windows of mds_carrier (-70 dBm) and mds_noise.

| Corner | Small-signal start-up code | Calibrated start-up code | Offset | Operating code | Log gain (nat) | Carrier margin (nat) | Noise margin (nat) |
|---|---|---|---|---|---|---|---|
| tt | 11 | 12 | 7 | 19 | 3.90 | 1.47 | 0.65 |
| ss_cold | 11 | 13 | 7 | 20 | 3.85 | 1.35 | 0.68 |
| ff_hot | 19 | 21 | 8 | 29 | 4.07 | 1.33 | 0.54 |

After a new calibration at another temperature, at the corner's process and supply (drift bench, same run):

| Process and supply | Temperature | Calibrated start-up code | Operating code | Log gain (nat) |
|---|---|---|---|---|
| tt, 1.8 V | 0 C | 9 | 15 | 4.14 |
| tt, 1.8 V | 70 C | 19 | 27 | 3.80 |
| ss, 1.62 V | 70 C | 22 | 31 | 3.53 |
| ff, 1.98 V | 0 C | 7 | 13 | 4.36 |

The gain per unit of tail current is higher at ff, 1.98 V and 0 C, so that point falls outside the band of 3.5 to 4.3 nat (doc/failures/calibration-gain-spread.md); ss, 1.62 V and 70 C lies inside it with the trim of 3.8 uA legs (3.46 nat with the former trim of 2 uA legs). The margins were not measured at those two points. With the carrier at -80 dBm the carrier margin at tt is 0.24 nat with a pulse in each of the 20 windows, so the stretch row of -80 dBm, judged at tt alone, is met there; it fails at slow transistors, 1.62 V and 70 C.

## Temperature

The tail is a fixed copy of the 10 uA reference, so the log gain at a held code falls as the part warms. In the same run, a rise of 10 K moves it by -0.69 nat at tt, -0.59 nat at ss_cold and -1.01 nat at ff_hot, and a fall of 10 K by +0.71, +0.61 and +0.99 nat. The system must recalibrate after a temperature change of 2.5 K: at ff_hot the log gain has then moved by less than 0.3 nat (the bench gives 2.97 K for 0.3 nat there, 4.24 K at tt and 4.91 K at ss_cold). The compensation of the tail that was tried, and why it was not kept, is in doc/failures/bias-tail-temperature.md. The tracking mode holds the gain by a loop instead (datasheet, Tracking mode).

## Noise estimate

The transient benches add the front end's input-referred noise at the 50 ohm source, from a .noise run with the pair one code below the small-signal start-up code, where the tank is still stable. That code and the calibrated start-up code at each corner, from the same run:

| Corner | Small-signal start-up code | .noise at code | Calibrated start-up code | Input noise (nV/sqrt(Hz)) |
|---|---|---|---|---|
| tt | 11 | 10 | 12 | 2.29 |
| ss_cold | 11 | 10 | 13 | 2.16 |
| ff_hot | 19 | 18 | 21 | 2.59 |

## Calibration in the benches

Every bench that needs an operating code finds it itself: the tuning code and the small-signal start-up code by .ac, then the calibrated start-up code by transient runs of rx_analog without noise (Bench.calibrate in harness/rxbench.py). The search is bracketed from one to eight codes above the small-signal code. Each run holds the window open, kicks the tank to about the slicing level 10 ns after the extinction switch lets go and reads data over the last 50 ns of 0.9 us, so the envelope only has to settle to the code's own amplitude. The codes one and two above are tried first, where the calibrated code lies, and what is left of the bracket is then bisected. Two runs find a code one or two above, where bisection alone took four and three, and the search fails when the code lies outside the bracket. A run costs about 15 CPU s at tt, and the search finds the same codes as a 3 us search with the tank starting from a small kick. Mismatch samples of the startup bench skip it and count their headroom from the top of the bracket.
