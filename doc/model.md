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
| sigma, sigma W' | growth rate and log gain | from G and C | 15.45 /us, 3.78 nat |
| f_0, dw / 2 pi | resonance and detuning of the carrier | the same | -0.38 MHz |
| G_m | open-circuit source voltage to differential tank current, H Y at 433 MHz | .noise output over input-referred density (H), .ac admittance (Y), pair one code below start-up | 4.93 mS |
| e_n | input-referred noise density at the source | .noise (Bench.input_noise) | 2.29 nV/sqrt(Hz) |
| A_L | static slicing level, tank differential peak | slow ramp of benches/chain_level.sp on rx_buf, rx_env and rx_slice | 0.0999 V |
| tau | detector filter time constant | step of the tank amplitude to 0.07 and 0.14 V, time to 1 - 1/e of env - env_ref | 19.8 ns |
| k | detector law | ratio of the two steps' output changes | 1.92 |
| t_s | start of regeneration after the extinction switch's edge | carrier at -70 dBm in a window of rx_analog held open at the operating code, envelope from 1 to 10 mV against the linear envelope from zero | 5.4 ns |
| F | limiting of the pair | the same run, actual against linear-equivalent envelope, 60 points, up to 0.224 V | table |

Derived at tt: noise seed s = 0.428 mV, seed threshold r = 4.21 mV, of which the filter lag and the limiting take 0.61 nat (0.24 nat the lag alone), and P_n = 8e-22.

## Results at tt

The model's MDS at tt is -78.35 dBm, with the bit error rate at 1e-3 at -79.3 dBm and at 1e-6 at -78.6 dBm. The plots below are from `make model` and come from the model fitted at tt on the extracted core.

![Pulse probability](model_pulse_probability.png)

![Bit error rate](model_ber.png)

The bench `model` ran the receiver from enable on the extracted core with the carrier in all 20 windows and the seeded noise, as mds_carrier does, at the model's MDS rounded to 0.1 dB, less and plus 2 dB:

| Level (dBm) | Pulses in 20 windows | Median carrier margin, core (nat) | Carrier margin, model without noise (nat) |
|---|---|---|---|
| -80.3 | 3 | -0.005 | 0.163 |
| -76.3 | 20 | 0.395 | 0.534 |

The core's MDS is therefore -76.3 dBm and the model's error (model less core) -2.05 dB, within the specification's 3 dB. The bench's resolution is its 2 dB step, so the figure says that the core's MDS lies above -80.3 dBm and at most -76.3 dBm. The bench took 1425 CPU s at tt (user and system, `signoff sim signoff/rx.toml model --corner tt`), of which about 95 s for the block runs and the fit and the rest for the two receiver runs, which ran in parallel.

## Known differences

The model is about 1.5 dB more sensitive than the core. The pulse boundary itself agrees: the model pulses from a carrier margin of 0.21 nat, and at -80.3 dBm the core pulsed in the three windows with margins of 0.19 to 0.28 nat and not in those with 0.11 nat. The difference is in the growth. From the second window on, the core's envelope grows about 6% slower than the .ac growth rate, which leaves it 10% (at -76.3 dBm) to 16% (at -80.3 dBm) below the model at 200 ns into the window, while the first window after enable lies at or above the model. The held window that the model is fitted to is such a first window. A fit to the second of two windows of rx_analog would take this memory of the previous window into account, at the cost of about 1 us more of block simulation.

The model assumes that windows are independent and that the noise of the front end is white over the regenerative bandwidth. Like every transient bench of the project, the receiver runs add the front end's noise at the source as an estimate from .noise, because ngspice has no periodic noise analysis and its devices are silent in transient. The model was fitted at tt only, as the specification's row asks.

## Use

    make model                                  # fit at tt, print the MDS, write doc/model_ber.png and doc/model_pulse_probability.png
    signoff sim signoff/rx.toml model --corner tt   # fit, MDS and the receiver at the MDS less and plus 2 dB

make model runs the fit through a copy of signoff/rx.toml with one more bench (build/model/rx_model.toml), so that its blocks are simulated as the benches simulate them, and writes the fitted parameters to build/model/fit.json, from which model/plot.py draws the plots. The bench widens its levels in 2 dB steps, up to 8 dB from the model's MDS, when the first two do not show a miss below and 20 pulses above, and fails beyond that. The unit tests of the model's measurements are in tests/test_model.py.
