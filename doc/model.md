# Model of errors and noise

The model predicts, from block simulations at one corner, the probability that a quench window gives a data pulse, the bit error rate of the Manchester decision and the minimum detectable signal (MDS). It is written in NumPy in model/regen.py, fitted by model/blocks.py, and run by `make model` (fit, MDS and plots) and by the bench `model` of signoff/rx.toml (fit, MDS and the receiver on the extracted core at the model's MDS less and plus 2 dB). The treatment of regeneration follows "Frequency-Domain Analysis of Super-Regenerative Amplifiers" (J. L. Bohorquez, A. P. Chandrakasan, J. L. Dawson, IEEE Transactions on Microwave Theory and Techniques, 2009), sections II and III. The quench is a step, so the sensitivity function is a plain exponential over the window.

## Equations

In the window the tank is a parallel resonator with a net conductance G < 0 and a capacitance C. With the differential tank voltage written as Re{A e^(j omega t)}, the slowly varying envelope A obeys

    2C dA/dt = -G A + I(t),        sigma = -G / 2C

where I is the phasor of the current that the transconductor injects from the antenna. Regeneration starts t_s after the extinction switch's edge, so it lasts W' = W - t_s of the W = 250 ns window, and the envelope at time t after that start is the seed X times e^(sigma t).

The carrier, of open-circuit amplitude V_c = 2 sqrt(2 R_s P_in) from R_s = 50 ohm, gives the deterministic part of the seed

    mu = (G_m V_c / 2C) |1 - e^(-(sigma - j dw) W')| / |sigma - j dw|

with dw = 2 pi (433 MHz - f_0) the detuning of the carrier from the tank. The input-referred noise density e_n at the source is white over the regenerative bandwidth, and each quadrature of the noise part of the seed is Gaussian with

    s^2 = (G_m e_n)^2 / 4C^2 * (1 - e^(-2 sigma W')) / (2 sigma)

so that |X| is Rice-distributed with parameters mu and s, or Rayleigh-distributed with noise alone.

The pair limits the envelope before it reaches the slicing level. The tank amplitude is A = F(|X| e^(sigma t)), where F maps the linear-equivalent amplitude to the actual one and is measured on the block. The detector's output goes as A^k, and its filter has one time constant tau, so at the window's end it holds

    y = integral from 0 to W' of F(|X| e^(sigma t))^k e^(-(W' - t) / tau) dt / tau

and data pulses when y reaches A_L^k, with A_L the static slicing level. The seed threshold r solves y(r) = A_L^k (by bisection), and the pulse probabilities of one window are

    P_c = Q_1(mu / s, r / s)        P_n = exp(-r^2 / 2 s^2)

where Q_1 is Marcum's Q function. For a pair without limiting, r e^(sigma W') = A_L (1 + k sigma tau)^(1/k), a filter lag of ln(1 + k sigma tau) / k nepers.

A bit spans 10 quench periods, 5 with the carrier and 5 without, and is decided by the larger pulse count, a tie counting as an error. With K_c ~ Binomial(5, P_c) and K_n ~ Binomial(5, P_n), the bit error rate is

    BER = sum over i of P(K_c = i) P(K_n >= i)

The MDS is the lowest input power at which all of 20 windows pulse with probability at least 1/2, that is P_c^20 >= 1/2 or P_c >= 0.9659, provided that no window of 20 pulses from noise alone with probability at least 1/2, (1 - P_n)^20 >= 1/2. This is the count that benches/mds.py makes in one run of 20 windows, read at its median. It is searched by bisection to 0.01 dB.

## Parameters

Every parameter comes from simulations made afresh by the same bench at the same corner, with rx_core as its extraction and the other blocks as schematics. Trims follow the benches' own search (rxbench.Bench.trims and calibrate).

| Symbol | Meaning | Block run | tt |
|---|---|---|---|
| C | tank capacitance at resonance, half of dB/d omega | .ac of rx_analog at the operating code (Bench.admittances) | 2.376 pF |
| G | net tank conductance at resonance | the same | -73.4 uS |
| sigma, sigma W' | growth rate and log gain | fitted to the envelope from 1 to 15 mV in the second of two windows of rx_analog at the operating code, carrier at -78 dBm without noise (the .ac G and C give 15.45 /us and 3.86 nat over 250 ns) | 14.14 /us, 3.48 nat |
| f_0, dw / 2 pi | resonance and detuning of the carrier | the same | -0.38 MHz |
| G_m | open-circuit source voltage to differential tank current, H Y at 433 MHz | .noise output over input-referred density (H), .ac admittance (Y), pair one code below start-up | 4.93 mS |
| e_n | input-referred noise density at the source | .noise (Bench.input_noise) | 2.29 nV/sqrt(Hz) |
| A_L | static slicing level, tank differential peak | slow ramp of benches/chain_level.sp on rx_buf, rx_env and rx_slice | 0.0999 V |
| tau | detector filter time constant | step of the tank amplitude to 0.07 and 0.14 V, time to 1 - 1/e of env - env_ref | 19.8 ns |
| k | detector law | ratio of the two steps' output changes | 1.92 |
| t_s | start of regeneration after the extinction switch's edge | the same run and fit, against the linear envelope from zero | 3.8 ns |
| F | limiting of the pair | the same run, the second window held open for 500 ns, actual against linear-equivalent envelope, 60 points, up to 0.221 V | table |

The carrier of the window run is placed at measure.trapezoidal_frequency(433 MHz, 0.1 ns), as in every transient bench (doc/failures/bench-trapezoidal-detuning.md), so that the run's detuning is the .ac detuning above. Derived at tt: noise seed s = 0.447 mV, seed threshold r = 3.85 mV, of which the filter lag and the limiting take 0.22 nat, P_n = 8e-17, and the noise-only margin of the median run of 20 windows 0.93 nat.

## Results at tt

The model's MDS at tt is -79.65 dBm, with the bit error rate at 1e-3 at -80.7 dBm and at 1e-6 at -79.9 dBm (`make model` on commit d04f5a3's design). The plots below are from `make model` and come from the model fitted at tt on the extracted core.

![Pulse probability](model_pulse_probability.png)

![Bit error rate](model_ber.png)

The bench `model` (`signoff sim signoff/rx.toml model --corner tt`, on the same design) ran the receiver from enable on the extracted core with the carrier in all 20 windows and the seeded noise, as mds_carrier does, at the model's MDS rounded to 0.1 dB, less and plus 2 dB:

| Level (dBm) | Pulses in 20 windows | Median carrier margin, core (nat) | Carrier margin, model without noise (nat) |
|---|---|---|---|
| -81.6 | 10 | 0.192 | 0.185 |
| -77.6 | 20 | 0.612 | 0.631 |

The core's MDS is therefore -77.6 dBm on the bench's 2 dB grid and the model's error (model less core) -2.05 dB, within the specification's 3 dB. The bench's resolution is its 2 dB step: the figure says that the core's MDS lies above -81.6 dBm and at most -77.6 dBm. The bench needed no widening. Its CPU time in CI is in the README's CPU table.

## Known differences

The growth is fitted to the second of two windows, because the core's envelope from the second window on grows about 8% slower than the .ac rate (14.14 against 15.45 /us at tt): the first window regenerates to the pair's full amplitude, and the window after it starts from the state that the extinction and settle phases leave. Which node carries that memory was not isolated; the fit takes the growth as the block run shows it. The first fit, to a first window held open, put the model about 1.5 dB more sensitive than the core. The carrier margins of model and core now agree within 0.02 nat at both levels of the bench, and the remaining difference in MDS is the bench's grid and the median of 20 noisy windows at -81.6 dBm, where the core pulsed in 10.

The model assumes that windows are independent and that the noise of the front end is white over the regenerative bandwidth. Like every transient bench of the project, the receiver runs add the front end's noise at the source as an estimate from .noise, because ngspice has no periodic noise analysis and its devices are silent in transient. The model was fitted at tt only, as the specification's row asks.

## Use

    make model                                  # fit at tt, print the MDS, write doc/model_ber.png and doc/model_pulse_probability.png
    signoff sim signoff/rx.toml model --corner tt   # fit, MDS, the receiver at the MDS less and plus 2 dB, the decoder's streams

make model runs the fit through a copy of signoff/rx.toml with one more bench (build/model/rx_model.toml), so that its blocks are simulated as the benches simulate them, and writes the fitted parameters to build/model/fit.json, from which model/plot.py draws the plots. The bench widens its levels in 2 dB steps, up to 8 dB from the model's MDS, when the first two do not show a miss below and 20 pulses above, and fails beyond that. The unit tests of the model's measurements are in tests/test_model.py.

## Decoder against the model

The model bench of signoff/rx.toml (benches/model_mds.py, at tt) also runs the decoder against its own fit, beside the receiver's transients, with the search of benches/decode_model.py, which runs it alone by hand. The search finds the level at which the model's own Manchester decision (five windows against five, a tie an error) gives a bit error rate of 1e-3, and runs rx_logic on Verilator (testbench/rx_logic_stream.sv) on pulse streams drawn from the model's pulse probabilities at that level and above it. Each stream holds 100032 payload bits in packets of a four-bit preamble (1010, or 1111 in the 20/80 variant) and 64 random payload bits, parted by 50 to 150 idle windows, with the transmitter 1% slow or fast by turns and each packet at a random phase. The windows are drawn independently, and every level of one coding uses the same seed. Each decided bit is placed by the window at which bit_valid came, so that a missing, doubled or slipped bit counts as an error, as does every payload bit of a packet that is not acquired. The model's 20/80 decision is the plan's rule (at least 3 of windows 1 to 6 pulse for a 1) on independent windows, without the decoder's further condition that each counted pulse have a pulsed neighbour.

The decoder reaches 1e-3 in Manchester at -79.92 dBm, 0.80 dB above the model's own decision at -80.72 dBm, within the 1 dB of the row decoder_ber_level. The decoder leaves out the windows next to each edge and follows a rate offset, so it needs a higher pulse probability than the model's decision at its known phase. The noise pulse probability at tt is 9e-17, so every error comes from missed carrier pulses. No packet was lost outright at any level.

| Coding | Level (dBm) | Pulse probability | Model's decision | Decoder | Decoder errors in 100032 bits |
|---|---|---|---|---|---|
| Manchester | -80.72 | 0.750 | 9.7e-4 | 8.9e-2 | 8893 |
| Manchester | -80.47 | 0.827 | 1.5e-4 | 2.5e-2 | 2455 |
| Manchester | -80.22 | 0.889 | 1.7e-5 | 5.9e-3 | 588 |
| Manchester | -79.97 | 0.934 | 1.3e-6 | 1.5e-3 | 147 |
| Manchester | -79.72 | 0.964 | 6.2e-8 | 2.5e-4 | 25 |
| Manchester | -79.47 | 0.982 | 1.9e-9 | 4.0e-5 | 4 |
| Manchester | -79.22 | 0.992 | 3.3e-11 | 0 | 0 |
| Manchester | -77.72 | 1.000 | 9.6e-28 | 0 | 0 |
| 20/80 | -80.72 | 0.750 | 1.9e-2 | 1.7e-1 | 17143 |
| 20/80 | -79.72 | 0.964 | 1.2e-5 | 4.5e-4 | 45 |
| 20/80 | -78.72 | 0.999 | 1.2e-11 | 0 | 0 |
| 20/80 | -77.72 | 1.000 | 6.9e-48 | 0 | 0 |

The figures are from `signoff sim signoff/rx.toml model --corner tt` on the extracted core, with the decoder run by the model bench and the calibration search of commit 38b04a5 (model MDS -79.69 dBm, core MDS 2 dB above it, 1030 CPU s on one core). The earlier run of decode_model as a bench of its own, with the rx_decode of commit 3cea547, gave 0.79 dB. The 20/80 decoder reaches 1e-3 between -79.72 and -80.72 dBm, which the bench does not interpolate; no row judges it.

## Plant of the regeneration loop

In the tracking mode rx_logic moves an 8-bit code to hold the noise pulse rate of carrier-free windows, and each of its updates takes at least 256 windows, far too long for a transistor run. The loop bench (benches/loop.py) therefore runs rx_logic on Verilator against a plant drawn from the model, fitted at the bench's corner. The plant is written in model/plant.py. It gives, for every code from 0 to 255, the probability that a window pulses from noise alone or with the carrier, given whether the window before it pulsed.

### Equations

Code k carries the tail current I_base + I_unit k / 4, so the two fine legs make a step a quarter of a coarse one. The .ac runs of the 64 coarse codes (Bench.admittances, k = 4 gain) give the tank's conductance G_ac, capacitance C and resonance f_0. Between two coarse codes all three are taken linear in k, and codes 253 to 255 continue the step from gain 62 to 63. The fine legs are not in the netlist yet. Once they are, one .ac run at a fine code checks this interpolation.

Each window is a model window (model/regen.py) with its own net conductance, which depends on whether the window before it was empty or pulsed (x):

    G_x(k) = G_ac(k) + dG_x(k),        dG_x(k_f) = -2 C(k_f) sigma_x(k_f) - G_ac(k_f)

    sigma_x(k) = -G_x(k) / 2C(k)

where sigma_x(k_f) is the growth fitted by a transient at a code k_f. There are two such codes, or one where they coincide: four times the calibrated operating code, and the coarse code nearest the code at which the plant from the first runs gives a noise rate of 1.5%, where the loop will settle. dG_x is linear in k between them and held beyond them, and each code takes the start of regeneration and the limiting table of the nearer run. The pulse probabilities of a window are those of the model, with the seed threshold r_x(k) and the noise seed s_x(k) of that window:

    P_n,x(k) = exp(-r_x^2 / 2 s_x^2)        P_c,x(k) = Q_1(mu_x / s_x, r_x / s_x)

A code whose G_x is not negative gives no pulse. In a long run of carrier-free windows the share that pulse is the stationary rate of the two-state chain,

    p(k) = P_n,empty(k) / (1 + P_n,empty(k) - P_n,pulsed(k))

which is the noise rate of a code below. The model's Manchester decision on windows drawn this way (five windows against five, a tie an error) is computed exactly over the ten windows of a bit, with the state entering a bit taken from the random bits before it. With P_x equal after empty and pulsed windows it reduces to the bit error rate of the model above.

### Conditioning on the previous window

Both growths come from the run of blocks.second_window at each k_f, two windows of rx_analog with the carrier at -78 dBm and the second window held open. After a pulsed window the carrier is on throughout, so the first window regenerates past the slicing level, as a pulsed window does. After an empty one the carrier starts in the extinction after the first window, and the bench fails unless the first window stays below 0.3 of the slicing level. The growth, the start of regeneration and the limiting table of each run are fitted as in the model, and the other parameters (G_m, e_n, A_L, tau and k) are fitted as in the model at the same corner and temperature.

### Loop bench

benches/loop.py finds the trims and the calibrated operating code at the corner's temperature T, at T - 10 K and at T + 10 K (Bench.at_temperature), and fits the plant at each temperature with the tune code and the first k_f of T held. The second k_f is each temperature's own. It then runs the loop harness (harness/loop_sim.py) in the tracking mode, at most two runs at once, with fixed seeds:

| Run | Plant | Start (gain) | Windows | Traffic |
|---|---|---|---|---|
| settled state at T | T | calibrated operating code at T | 1e6 | none |
| settled state at T - 10 K and T + 10 K | T - 10 K, T + 10 K | code[7:2] of the code settled at T | 1e6 | none |
| settling of a part calibrated 10 K colder and 10 K warmer | T | calibrated operating code at T - 10 K, T + 10 K | 1e6 | none |
| bit errors at -85 dBm | T, carrier at -85 dBm | code[7:2] of the code settled at T | 1386956 | Manchester packets |
| packets at -88 dBm | T, carrier at -88 dBm | the same | 1386956 | the same |

The loop starts at {gain, 00}, so a run that starts from a settled code starts from its coarse part, as the system's write-back of code[7:2] gives it. The packets have a four-bit preamble and 64 payload bits, gaps of 40 to 200 windows and a transmitter 1% slow or fast, and the windows of a packet run are enough for 1564 packets with the longest gaps, so at least 1e5 payload bits are sent. Every payload bit of a packet that is not acquired counts as an error.

Each run is judged on the trace of its code. The settled part is the last half of the run, and the settled median is the median code over it, each code weighted by its windows. The settled noise rate is p(k) averaged over the settled part in the same way, and the rate that the harness counts over the whole run is printed beside it. The settling time is the first window after which the code stays within one step of its settled median for 10 ms, and it must fall in the first half of the run. The hold is needed because a settled loop still steps two codes away from its median, 2 to 15 times in the 1e6 windows of the runs at tt, so a settling time measured to the run's end would measure the last such step. The log gain at a code is the small-signal -G_ac(k) W / 2C(k) over the 250 ns window, as the drift rows take it, so the change of the settled log gain with temperature compares the code at which the loop settles at each temperature on that temperature's own .ac. The bench fails when a fit, a harness run or a stored input cannot be read, when a run does not settle within its first half, and when a packet run sends fewer than 1e5 payload bits.

### Plant at the three corners

The window runs give the same growth after an empty and after a pulsed window, within 0.4% at every corner, temperature and code, and both lie 7 to 11% below the .ac rate at the same code. The first window of the empty run stayed below 2 mV at the operating code at tt, and that of the pulsed run reached 0.153 V. The slower growth of the core is therefore common to every window that follows a quench, whatever the window before it did, and the conditioning moves the noise pulse probability near the settled code by 10% or less, in either direction. The plant keeps both conditions, so that a change of the core that separates them is seen. The conductance offset grows from the operating code to the settled one by 0.4 to 4.8 uS, which the second pair of runs takes into the plant: with the offset of the operating code alone, the plant put the growth at code 128 at tt 1.1% too high (19.81 against 19.60 /us, 0.05 nat of log gain).

| Corner | T (C) | Operating gain | k_f | .ac growth (/us) | After empty (/us) | After pulsed (/us) | dG_empty (uS) | Second k_f | .ac growth (/us) | After empty (/us) | After pulsed (/us) | dG_empty (uS) | Code at 1.5% | Log gain there (nat) | Fine step there (nat) | P_n after empty | P_n after pulsed |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| tt | 27 | 26 | 104 | 15.45 | 14.135 | 14.139 | 6.23 | 128 | 21.12 | 19.595 | 19.573 | 7.24 | 127 | 5.204 | 0.076 | 1.16e-02 | 1.05e-02 |
| tt | 17 | 23 | 104 | 18.37 | 16.970 | 16.955 | 6.62 | 112 | 20.45 | 18.958 | 18.969 | 7.06 | 114 | 5.209 | 0.049 | 1.39e-02 | 1.44e-02 |
| tt | 37 | 29 | 104 | 12.60 | 11.361 | 11.375 | 5.91 | 144 | 21.59 | 19.932 | 20.008 | 7.87 | 142 | 5.257 | 0.070 | 1.32e-02 | 1.44e-02 |
| ss_cold | 0 | 27 | 108 | 14.96 | 13.415 | 13.410 | 7.38 | 132 | 20.58 | 18.847 | 18.836 | 8.27 | 133 | 5.196 | 0.052 | 1.34e-02 | 1.26e-02 |
| ss_cold | -10 | 24 | 108 | 17.46 | 15.844 | 15.835 | 7.71 | 120 | 20.41 | 18.691 | 18.679 | 8.21 | 122 | 5.191 | 0.044 | 1.62e-02 | 1.49e-02 |
| ss_cold | 10 | 29 | 108 | 12.53 | 11.124 | 11.156 | 6.74 | 144 | 20.72 | 18.974 | 18.961 | 8.34 | 145 | 5.221 | 0.041 | 1.34e-02 | 1.33e-02 |
| ff_hot | 70 | 44 | 176 | 16.31 | 14.583 | 14.584 | 8.27 | 208 | 22.27 | 19.951 | 19.953 | 11.14 | 207 | 5.512 | 0.057 | 1.34e-02 | 1.37e-02 |
| ff_hot | 60 | 39 | 176 | 20.35 | 18.236 | 18.236 | 10.14 | 184 | 21.81 | 19.522 | 19.557 | 10.97 | 185 | 5.496 | 0.043 | 1.39e-02 | 1.44e-02 |
| ff_hot | 80 | 50 | 176 | 12.17 | 10.889 | 10.877 | 6.15 | 228 | 21.57 | 19.279 | 19.299 | 10.97 | 232 | 5.554 | 0.038 | 1.72e-02 | 1.76e-02 |

The first k_f of the rows at T - 10 K and T + 10 K is that of T, held, and their operating gain is the code that a part calibrated at that temperature uses. Near the settled code at tt the noise rate rises by a factor of 1.3 to 2.1 a code:

| Code | Log gain (nat) | Growth times W' after empty (nat) | P_n after empty | P_n after pulsed | Noise rate p |
|---|---|---|---|---|---|
| 124 | 4.976 | 4.534 | 1.61e-3 | 1.40e-3 | 1.61e-3 |
| 125 | 5.052 | 4.606 | 3.37e-3 | 2.97e-3 | 3.37e-3 |
| 126 | 5.128 | 4.679 | 6.50e-3 | 5.79e-3 | 6.50e-3 |
| 127 | 5.204 | 4.751 | 1.16e-2 | 1.05e-2 | 1.16e-2 |
| 128 | 5.280 | 4.824 | 1.95e-2 | 1.78e-2 | 1.95e-2 |
| 129 | 5.326 | 4.870 | 2.62e-2 | 2.40e-2 | 2.61e-2 |
| 130 | 5.373 | 4.915 | 3.44e-2 | 3.17e-2 | 3.43e-2 |

### Loop results

The loop bench at each corner in the clean-clone CI of commit 6083f1a (doc/runs.md), on the drawn trim of 3.8 uA legs, with the loop's approach and cluster hold (rtl/README.md):

| Figure | tt | ss_cold | ff_hot | Limit |
|---|---|---|---|---|
| calibrated operating code, as a code of the loop (gain x 4) | 76 | 80 | 116 | |
| settled code at T | 90 | 96 | 135 | |
| settled noise rate at T, over the last 5e5 windows | 1.58% | 1.72% | 1.65% | 0.2 to 5% |
| settled log gain at T | 5.25 nat | 5.32 nat | 5.58 nat | |
| log gain of a fine step at the settled code | 0.093 nat | 0.086 nat | 0.077 nat | |
| settled code at T - 10 K and T + 10 K | 82, 99 | 89, 103 | 121, 148 | |
| change of the settled log gain at T - 10 K | -0.040 nat | -0.020 nat | -0.114 nat | within 0.3 nat |
| change of the settled log gain at T + 10 K | +0.104 nat | -0.018 nat | -0.029 nat | within 0.3 nat |
| settling from the calibrated operating code | 0.87 ms | 0.90 ms | 0.59 ms | 5 ms |
| settling of a part calibrated 10 K colder | 1.62 ms | 0.62 ms | 1.84 ms | 5 ms |
| settling of a part calibrated 10 K warmer | 0.59 ms | 0.59 ms | 0.50 ms | 5 ms |
| bit error rate at -85 dBm, Manchester, 110848 bits | 8.1e-5 | 9.0e-6 | 1.2e-2 | 1e-3 |
| bit error rate at -85 dBm, 20/80 | 6.3e-5 | 4.5e-5 | 1.7e-2 | |
| code change at -85 dBm, Manchester and 20/80 | 0, 0 | 0, 0 | -1, 0 | |
| packets acquired at -88 dBm of 1732, Manchester and 20/80 | 1732, 1690 | 1732, 1721 | 1726, 1117 | |
| code change at -88 dBm, Manchester and 20/80 | 0, +1 | 0, 0 | -1, 0 | |
| packet on transistors at -85 dBm from the written-back gain code: payload errors | 0 (gain 22) | 0 (gain 24) | 0 (gain 33) | 0 |
| CPU time of the fits, of the loop runs and the transistor packet | 659 s, 1014 s | 675 s, 946 s | 645 s, 998 s | |

No run clipped. The loop settles at the same noise rate and nearly the same log gain at every corner and temperature, within 1 ms from the calibrated code and within 2 ms from a part calibrated 10 K away. At ff_hot the bit error rate at -85 dBm is 1.2e-2, because the model's own decision at the settled noise rate reaches 1e-3 only near -85.8 dBm there and the decoder needs about 0.8 dB more; the row stays in signoff/pending. Packets at -88 dBm are acquired but decoded with many errors, and they no longer move the code. With the plan's update rule (one step per 256 counted windows) and without the cluster hold, the same bench on the former trim settled in 6.7 to 21.5 ms and lowered the code by 14 to 15 steps under packets at -88 dBm (doc/failures/loop-settling.md, doc/failures/loop-weak-packets.md).

The tables of the plant above and the plot below come from a run of the bench on the former trim of 2 uA legs, before the approach and the cluster hold, in the working tree of commit f79c6e2; `make loop_ber` draws the plot again. On that run the bit error rate of 1e-3 moved from -80.7 to -87.8 dBm at tt, from -80.3 to -88.1 dBm at ss_cold and from -78.0 to -85.8 dBm at ff_hot between the calibrated operating code and the code whose noise rate lies nearest the loop's settled one.

![Bit error rate in both modes](loop_ber.png)

### Use

    signoff sim signoff/rx.toml loop --corner tt      # fits at T, T - 10 K and T + 10 K, then the loop runs
    make loop_ber                                    # the bench at tt, ss_cold and ff_hot, then doc/loop_ber.png

The fits take 476 to 546 CPU s a corner, 280 to 320 s on two processes, and the loop runs about 50 CPU s. `python3 benches/loop.py --fits FOLDER` takes the nominal, cold and hot fit.json that a run left in its folder instead of fitting again, for runs by hand. The unit tests of the plant and of the code-trace measurements are in tests/test_plant.py.

