"""Block simulations that the model is fitted to, and the measurements taken from them."""

import dataclasses
import math
import re
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
from harness import ngspice, rxbench  # noqa: E402

from . import regen  # noqa: E402

CHAIN_DECK = ROOT / "benches" / "chain_level.sp"

# the slow ramp of benches/chain_level.sp, set again here so that the level below follows from t_ramp
RAMP_FROM_V = 0.04
RAMP_TO_V = 0.2
RAMP_TIME_S = 4e-6
WINDOW_AT_S = 250e-9

# tank amplitudes either side of the slicing level for the detector's step response
STEP_LOW_V = 0.07
STEP_HIGH_V = 0.14
STEP_STOP_S = 700e-9
STEP_SETTLED_S = 50e-9


# the carrier in the window run, with no noise, low enough that the pair stays linear for most of the
# window, and the hold that lets the envelope reach its limit
WINDOW_DBM = -78.0
WINDOW_HOLD_S = 500e-9
# the first window opens after a settle phase from the operating point
FIRST_WINDOW_S = 250e-9
# the growth is fitted where the pair is still linear
LINEAR_LOW_V = 1e-3
LINEAR_HIGH_V = 15e-3
LIMITING_POINTS = 60


class BlockError(ValueError):
    pass


# measurements

def noise_transfer(log):
    """|H| from the source to the tank at 433 MHz: output over input-referred noise of one .noise run."""
    values = ngspice.measures(log)
    output, referred = values.get("onoise_spectrum"), values.get("inoise_spectrum")
    if output is None or referred is None:
        raise BlockError("the noise run printed no onoise_spectrum or inoise_spectrum")
    if not (output > 0 and referred > 0):
        raise BlockError("the noise densities must be positive")
    return output / referred


def admittance_at(table, frequency_hz):
    """Complex differential tank admittance at one frequency, interpolated in a wrdata table of G and B."""
    frequency = np.asarray(table["x"], dtype=float)
    if len(frequency) < 2 or np.any(np.diff(frequency) <= 0):
        raise BlockError("the admittance sweep's frequencies must rise")
    if not frequency[0] <= frequency_hz <= frequency[-1]:
        raise BlockError(f"{frequency_hz:.4g} Hz lies outside the sweep")
    return complex(np.interp(frequency_hz, frequency, table["g"]), np.interp(frequency_hz, frequency, table["b"]))


def ramp_level(log):
    """The static slicing level from the time data rises on the slow ramp."""
    values = ngspice.measures(log)
    if "t_ramp" not in values:
        raise BlockError("the ramp run printed no t_ramp: data never rose")
    share = (values["t_ramp"] - WINDOW_AT_S) / RAMP_TIME_S
    if not 0 < share < 1:
        raise BlockError(f"data rose at {values['t_ramp']:.4g} s, outside the ramp")
    return RAMP_FROM_V + (RAMP_TO_V - RAMP_FROM_V) * share


def step_response(time, signal, step_s, settled_s=STEP_SETTLED_S):
    """Change and time constant of a first-order step response: the change from before the step to the
    mean of the last settled_s, and the time from the step to 1 - 1/e of it."""
    time, signal = np.asarray(time, dtype=float), np.asarray(signal, dtype=float)
    if time.ndim != 1 or time.shape != signal.shape or len(time) < 4 or not np.all(np.isfinite(signal)):
        raise BlockError("the step response must be two columns of numbers of equal length")
    before = signal[(time >= step_s - settled_s) & (time < step_s)]
    after = signal[time >= time[-1] - settled_s]
    if len(before) < 2 or len(after) < 2:
        raise BlockError("the step response holds too few samples before the step or at its end")
    start, end = before.mean(), after.mean()
    change = end - start
    if change == 0:
        raise BlockError("the signal does not move after the step")
    share = (signal - start) / change
    late = np.nonzero((time > step_s) & (share >= 1 - math.exp(-1)))[0]
    if len(late) == 0 or late[0] == 0:
        raise BlockError("the step response never reaches 1 - 1/e of its change")
    k = late[0]
    crossing = time[k - 1] + (1 - math.exp(-1) - share[k - 1]) / (share[k] - share[k - 1]) * (time[k] - time[k - 1])
    return change, crossing - step_s


def detector_law(low_v, low_change, high_v, high_change):
    """Exponent k of the detector's output against the tank's amplitude, from two steps."""
    if not (0 < low_v < high_v) or not (low_change > 0 and high_change > 0):
        raise BlockError("two rising amplitudes with positive output changes are needed")
    return math.log(high_change / low_change) / math.log(high_v / low_v)


def growth_fit(time, envelope, scale, rate, detuning_hz, low=LINEAR_LOW_V, high=LINEAR_HIGH_V):
    """Growth rate and start of regeneration that fit the carrier's envelope where the pair is still
    linear (from low to high, first rise), by least squares on its logarithm over a grid of rates from
    0.5 to 1.2 times `rate` and starts from 0 to 30 ns, refined once. scale is Gm V / 2C."""
    time, envelope = np.asarray(time, dtype=float), np.asarray(envelope, dtype=float)
    inside = (envelope >= low) & (envelope <= high) & (time > 0)
    if not np.any(inside):
        raise BlockError(f"the envelope never lies between {low:.3g} and {high:.3g} V")
    first = np.nonzero(inside)[0][0]
    rise = first + np.argmax(~inside[first:]) if not inside[first:].all() else len(inside)
    if rise - first < 20:
        raise BlockError("fewer than 20 samples in the linear envelope")
    picks = np.linspace(first, rise - 1, 200).astype(int)
    times, measured = time[picks], np.log(envelope[picks])

    def error(rates, starts):
        grid = np.empty((len(rates), len(starts)))
        for index, value in enumerate(rates):
            model = regen.linear_growth(scale, value, detuning_hz, times[None, :] - starts[:, None])
            grid[index] = np.sum((np.log(np.maximum(model, 1e-30)) - measured[None, :]) ** 2, axis=1)
        return grid

    rates, starts = np.linspace(0.5 * rate, 1.2 * rate, 141), np.linspace(0.0, 30e-9, 151)
    grid = error(rates, starts)
    best_rate, best_start = np.unravel_index(np.argmin(grid), grid.shape)
    if best_rate in (0, len(rates) - 1) or best_start in (0, len(starts) - 1):
        raise BlockError("the growth fit ends on the edge of its grid")
    for _ in range(2):
        rate_step, start_step = rates[1] - rates[0], starts[1] - starts[0]
        rates = np.linspace(rates[best_rate] - 2 * rate_step, rates[best_rate] + 2 * rate_step, 41)
        starts = np.linspace(starts[best_start] - 2 * start_step, starts[best_start] + 2 * start_step, 41)
        grid = error(rates, starts)
        best_rate, best_start = np.unravel_index(np.argmin(grid), grid.shape)
    return float(rates[best_rate]), float(starts[best_start])


def limiting_table(time, envelope, linear, start, points=LIMITING_POINTS):
    """Pairs of linear-equivalent and actual amplitude from the envelope of one window run: the linear
    one is linear(t - start), the actual one the envelope's running maximum, sampled evenly in log."""
    time, envelope = np.asarray(time, dtype=float), np.asarray(envelope, dtype=float)
    keep = time > start + 1e-9
    if keep.sum() < points:
        raise BlockError("too few samples after the start of regeneration")
    actual = np.maximum.accumulate(envelope[keep])
    equivalent = linear(time[keep] - start)
    if not np.all(np.isfinite(equivalent)) or np.any(np.diff(equivalent) <= 0) or actual[0] <= 0:
        raise BlockError("the linear envelope must rise from a positive envelope")
    marks = np.exp(np.linspace(np.log(max(equivalent[0], LINEAR_LOW_V)), np.log(equivalent[-1]), points))
    return tuple((float(mark), float(np.interp(mark, equivalent, actual))) for mark in marks)


# simulations

@dataclasses.dataclass
class Fit:
    tune: int
    startup: int
    calibrated: int
    operating: int
    frequency_hz: float
    ac_conductance_s: float
    transfer: float
    admittance_s: complex
    receiver: regen.Receiver

    def figures(self):
        receiver = self.receiver
        return dict(tune_code=self.tune, startup_code=self.startup, calibrated_code=self.calibrated,
                    gain_code=self.operating, ac_log_gain_nat=-self.ac_conductance_s * rxbench.WINDOW_S / (2 * receiver.capacitance_f),
                    ac_conductance_us=self.ac_conductance_s * 1e6, log_gain_nat=receiver.log_gain,
                    growth_per_us=receiver.growth_rate * 1e-6,
                    tank_capacitance_pf=receiver.capacitance_f * 1e12, tank_conductance_us=receiver.conductance_s * 1e6,
                    detuning_mhz=receiver.detuning_hz * 1e-6, transconductance_ms=receiver.transconductance_s * 1e3,
                    noise_density_nv=receiver.noise_density * 1e9, slicing_level_v=receiver.slicing_level_v,
                    filter_ns=receiver.filter_s * 1e9, detector_law=receiver.detector_law,
                    start_ns=receiver.start_s * 1e9, filter_lag_nat=receiver.filter_lag_nat,
                    decision_excess_nat=receiver.decision_excess_nat, limited_amplitude_v=receiver.limiting[-1][1], noise_seed_uv=receiver.noise_seed * 1e6,
                    seed_threshold_uv=receiver.seed_threshold_v * 1e6,
                    noise_pulse_probability=receiver.noise_pulse_probability, noise_margin_nat=receiver.noise_margin_nat())


def front_end(bench, trims):
    """Input-referred noise density and the transconductance from the source's open-circuit voltage to
    the tank's differential current, |H| |Y| at 433 MHz with the pair one code below start-up."""
    density, _ = bench.input_noise(trims.tune, trims.noise_code)
    transfer = noise_transfer((bench.folder / "noise.log").read_text())
    table = ngspice.read_table(bench.folder / f"gain{trims.noise_code}.dat", ["g", "b"])
    admittance = admittance_at(table, rxbench.CARRIER_HZ)
    return density, transfer, admittance


def chain(bench):
    """Static slicing level of rx_buf, rx_env and rx_slice on the slow ramp of benches/chain_level.sp, and
    the step response of env - env_ref at two tank amplitudes. The runs take the largest step of the receiver's
    transients (rxbench.TRAN_STEP_S), which the model describes, as the deck's ramp does."""
    text = CHAIN_DECK.read_text()
    if ".control" not in text:
        raise BlockError(f"{CHAIN_DECK} holds no .control section")
    circuit = [line for line in text.split(".control")[0].split("\n")[1:] if not line.lower().startswith(".include")]
    control = ["save data half env env_ref",
               "alterparam shape=2", "alterparam held=1", f"alterparam ramp_from={RAMP_FROM_V}",
               f"alterparam ramp_to={RAMP_TO_V}", f"alterparam ramp_time={RAMP_TIME_S}", "reset",
               f"tran 0.1n 4.4u 0 {rxbench.TRAN_STEP_S}", "meas tran t_ramp when v(data)=v(half) rise=1", "set wr_vecnames=0"]
    for name, amplitude in (("step_low", STEP_LOW_V), ("step_high", STEP_HIGH_V)):
        control += [f"alterparam ramp_from={amplitude}", f"alterparam ramp_to={amplitude}", "reset",
                    f"tran 0.1n {STEP_STOP_S} 0 {rxbench.TRAN_STEP_S}", "let detected = v(env)-v(env_ref)", f"wrdata {name}.dat detected"]
    body = "\n".join(circuit) + "\n.control\n" + "\n".join(control) + "\n.endc\n"
    log = bench.run(body, label="chain")
    level = ramp_level(log)
    responses = {}
    for name in ("step_low", "step_high"):
        table = ngspice.read_table(bench.folder / f"{name}.dat", ["detected"])
        responses[name] = step_response(table["x"], table["detected"], WINDOW_AT_S)
    law = detector_law(STEP_LOW_V, responses["step_low"][0], STEP_HIGH_V, responses["step_high"][0])
    # the time constant near the slicing level, where the decision is taken
    time_constant = (responses["step_low"][1] + responses["step_high"][1]) / 2
    return level, time_constant, law


def second_window(bench, tune, gain, dbm=WINDOW_DBM, carrier_from_s=0.0, label="window"):
    """Time after the extinction switch's edge and the tank's envelope in the second of two windows at this
    code, with the carrier on throughout. The first window regenerates to the pair's full amplitude, as a
    window with carrier does in the receiver, and is followed by the extinction and settle phases; the
    second is held open for WINDOW_HOLD_S so that the envelope reaches its limit. A carrier that starts
    at carrier_from_s, after the first window, leaves that window empty instead."""
    vdd = bench.corner.vdd
    edge = 0.3e-9
    first = FIRST_WINDOW_S
    close = first + rxbench.WINDOW_S
    second = close + rxbench.QUENCH_S - rxbench.WINDOW_S
    reopen = second - rxbench.CLOCK_S
    stop = second + WINDOW_HOLD_S

    def pwl(*points):
        return "pwl(" + " ".join(f"{time:.6g} {level:.6g}" for time, level in points) + ")"

    extinct = [(0, vdd), (first, vdd), (first + edge, 0), (close, 0), (close + edge, vdd), (second, vdd), (second + edge, 0)]
    quench_b = [(0, vdd), (close, vdd), (close + edge, 0), (reopen, 0), (reopen + edge, vdd)]
    amplitude = rxbench.measure.available_power_amplitude(dbm, rxbench.SOURCE_OHMS)
    fixture = bench.analog_fixture(tune, gain, sources={
        "vquench_b": pwl(*quench_b), "vextinct": pwl(*extinct),
        "vextinct_b": pwl(*[(time, vdd - level) for time, level in extinct]),
        "vsig": f"dc 0 sin(0 {amplitude:.6g} {rxbench.CARRIER_SOURCE_HZ:.7g} {carrier_from_s:.6g})"})
    body = fixture + f""".tran {rxbench.TRAN_STEP_S} {stop:.6g} 0 {rxbench.TRAN_STEP_S}
.control
save v(lc_p) v(lc_n)
run
set wr_vecnames=0
let tank = v(lc_p)-v(lc_n)
wrdata {label}.dat tank
.endc
"""
    bench.run(body, label=label)
    table = ngspice.read_table(bench.folder / f"{label}.dat", ["tank"])
    if table["x"][-1] < stop - rxbench.TRAN_STEP_S:
        raise BlockError(f"the window run stopped at {table['x'][-1]:.4g} s")
    keep = table["x"] >= second - 2 / rxbench.CARRIER_HZ
    time = table["x"][keep] - second
    envelope = rxbench.measure.envelope(time, table["tank"][keep], 1 / rxbench.CARRIER_HZ)
    return time, envelope


def fit(bench, trims):
    """The model at the bench's corner, from trims with their calibrated start-up code."""
    operating = trims.operating()
    density, transfer, admittance = front_end(bench, trims)
    level, time_constant, law = chain(bench)
    tank = trims.by_gain[operating]
    linear = regen.Receiver(
        capacitance_f=tank.capacitance_f, conductance_s=tank.conductance_s,
        detuning_hz=rxbench.CARRIER_HZ - tank.frequency_hz, transconductance_s=transfer * abs(admittance),
        noise_density=density, slicing_level_v=level, filter_s=time_constant, detector_law=law,
        window_s=rxbench.WINDOW_S)

    # growth rate, start of regeneration and the pair's limiting, from the carrier's envelope in a window
    # that follows a regenerated one
    time, envelope = second_window(bench, trims.tune, operating)
    scale = linear.transconductance_s * regen.available_amplitude(WINDOW_DBM) / (2 * linear.capacitance_f)
    rate, start = growth_fit(time, envelope, scale, linear.growth_rate, linear.detuning_hz)
    table = limiting_table(time, envelope, lambda elapsed: regen.linear_growth(scale, rate, linear.detuning_hz, elapsed), start)
    receiver = dataclasses.replace(linear, conductance_s=-2 * linear.capacitance_f * rate, start_s=start, limiting=table)
    return Fit(trims.tune, trims.startup, trims.calibrated, operating, tank.frequency_hz, tank.conductance_s, transfer,
               admittance, receiver)
