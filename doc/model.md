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
    signoff sim signoff/rx.toml model --corner tt   # fit, MDS and the receiver at the MDS less and plus 2 dB

make model runs the fit through a copy of signoff/rx.toml with one more bench (build/model/rx_model.toml), so that its blocks are simulated as the benches simulate them, and writes the fitted parameters to build/model/fit.json, from which model/plot.py draws the plots. The bench widens its levels in 2 dB steps, up to 8 dB from the model's MDS, when the first two do not show a miss below and 20 pulses above, and fails beyond that. The unit tests of the model's measurements are in tests/test_model.py.

## Decoder against the model

benches/decode_model.py (the bench decode_model of signoff/rx.toml, at tt) fits the model as above, finds the level at which the model's own Manchester decision (five windows against five, a tie an error) gives a bit error rate of 1e-3, and runs rx_logic on Verilator (benches/rx_logic_stream.sv) on pulse streams drawn from the model's pulse probabilities at that level and above it. Each stream holds 100032 payload bits in packets of a four-bit preamble (1010, or 1111 in the 20/80 variant) and 64 random payload bits, parted by 50 to 150 idle windows, with the transmitter 1% slow or fast by turns and each packet at a random phase. The windows are drawn independently, and every level of one coding uses the same seed. Each decided bit is placed by the window at which bit_valid came, so that a missing, doubled or slipped bit counts as an error, as does every payload bit of a packet that is not acquired. The model's 20/80 decision is the plan's rule (at least 3 of windows 1 to 6 pulse for a 1) on independent windows, without the decoder's further condition that each counted pulse have a pulsed neighbour.

The decoder reaches 1e-3 in Manchester at -79.88 dBm, 0.79 dB above the model's own decision at -80.68 dBm, within the 1 dB of the row decoder_ber_level. The decoder leaves out the windows next to each edge and follows a rate offset, so it needs a higher pulse probability than the model's decision at its known phase. The noise pulse probability at tt is 8e-17, so every error comes from missed carrier pulses. No packet was lost outright at any level.

| Coding | Level (dBm) | Pulse probability | Model's decision | Decoder | Decoder errors in 100032 bits |
|---|---|---|---|---|---|
| Manchester | -80.68 | 0.751 | 9.6e-4 | 8.8e-2 | 8831 |
| Manchester | -80.43 | 0.828 | 1.5e-4 | 2.4e-2 | 2422 |
| Manchester | -80.18 | 0.889 | 1.7e-5 | 5.8e-3 | 578 |
| Manchester | -79.93 | 0.934 | 1.2e-6 | 1.3e-3 | 135 |
| Manchester | -79.68 | 0.964 | 6.0e-8 | 2.5e-4 | 25 |
| Manchester | -79.43 | 0.982 | 1.8e-9 | 4.0e-5 | 4 |
| Manchester | -79.18 | 0.992 | 3.2e-11 | 0 | 0 |
| Manchester | -77.68 | 1.000 | 8.3e-28 | 0 | 0 |
| 20/80 | -80.68 | 0.751 | 1.9e-2 | 1.7e-1 | 17029 |
| 20/80 | -79.68 | 0.964 | 1.2e-5 | 4.5e-4 | 45 |
| 20/80 | -78.68 | 0.999 | 1.1e-11 | 0 | 0 |
| 20/80 | -77.68 | 1.000 | 5.6e-48 | 0 | 0 |

The figures are from `signoff sim` of decode_model at tt on the extracted core, with the rx_decode of commit 3cea547 (fit and 14 streams, 184 CPU s); the clean-clone CI of that commit gave the same 0.79 dB. The 20/80 decoder reaches 1e-3 between -79.68 and -80.68 dBm, which the bench does not interpolate; no row judges it.

