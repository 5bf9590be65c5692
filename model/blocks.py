"""Block simulations that the model is fitted to, and the measurements taken from them."""

import dataclasses
import math
import re
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))
import ngspice  # noqa: E402
import rxbench  # noqa: E402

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


# the receiver's window held open at the operating code with the carrier and no noise
WINDOW_DBM = -70.0
WINDOW_HOLD_S = 500e-9
# the start of regeneration is fitted where the pair is still linear
EARLY_LOW_V = 1e-3
EARLY_HIGH_V = 10e-3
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


def start_delay(time, envelope, linear, low=EARLY_LOW_V, high=EARLY_HIGH_V):
    """The delay after the extinction switch's edge at which the carrier's envelope would have started
    from zero to be where it is: linear(u) is the envelope u after that start, rising. Taken as the
    median over the samples between low and high."""
    time, envelope = np.asarray(time, dtype=float), np.asarray(envelope, dtype=float)
    early = (envelope >= low) & (envelope <= high) & (time > 0)
    # only the first rise through the range counts
    if not np.any(early):
        raise BlockError(f"the envelope never lies between {low:.3g} and {high:.3g} V")
    first = np.nonzero(early)[0][0]
    rise = first + np.argmax(~early[first:]) if not early[first:].all() else len(early)
    if rise - first < 5:
        raise BlockError("fewer than five samples in the early envelope")
    grid = np.linspace(0.0, time[rise - 1] * 2, 20001)
    curve = linear(grid)
    if np.any(np.diff(curve) <= 0):
        raise BlockError("the linear envelope must rise")
    elapsed = np.interp(envelope[first:rise], curve, grid)
    return float(np.median(time[first:rise] - elapsed))


def limiting_table(time, envelope, linear, start, points=LIMITING_POINTS):
    """Pairs of linear-equivalent and actual amplitude from the envelope of one held window: the linear
    one is linear(t - start), the actual one the envelope's running maximum, sampled evenly in log."""
    time, envelope = np.asarray(time, dtype=float), np.asarray(envelope, dtype=float)
    keep = time > start + 1e-9
    if keep.sum() < points:
        raise BlockError("too few samples after the start of regeneration")
    actual = np.maximum.accumulate(envelope[keep])
    equivalent = linear(time[keep] - start)
    if not np.all(np.isfinite(equivalent)) or np.any(np.diff(equivalent) <= 0) or actual[0] <= 0:
        raise BlockError("the linear envelope must rise from a positive envelope")
    marks = np.exp(np.linspace(np.log(max(equivalent[0], EARLY_LOW_V)), np.log(equivalent[-1]), points))
    return tuple((float(mark), float(np.interp(mark, equivalent, actual))) for mark in marks)


# simulations

@dataclasses.dataclass
class Fit:
    tune: int
    startup: int
    calibrated: int
    operating: int
    frequency_hz: float
    transfer: float
    admittance_s: complex
    receiver: regen.Receiver

    def figures(self):
        receiver = self.receiver
        return dict(tune_code=self.tune, startup_code=self.startup, calibrated_code=self.calibrated,
                    gain_code=self.operating, log_gain_nat=receiver.log_gain, growth_per_us=receiver.growth_rate * 1e-6,
                    tank_capacitance_pf=receiver.capacitance_f * 1e12, tank_conductance_us=receiver.conductance_s * 1e6,
                    detuning_mhz=receiver.detuning_hz * 1e-6, transconductance_ms=receiver.transconductance_s * 1e3,
                    noise_density_nv=receiver.noise_density * 1e9, slicing_level_v=receiver.slicing_level_v,
                    filter_ns=receiver.filter_s * 1e9, detector_law=receiver.detector_law,
                    start_ns=receiver.start_s * 1e9, filter_lag_nat=receiver.filter_lag_nat,
                    decision_excess_nat=receiver.decision_excess_nat, limited_amplitude_v=receiver.limiting[-1][1], noise_seed_uv=receiver.noise_seed * 1e6,
                    seed_threshold_uv=receiver.seed_threshold_v * 1e6,
                    noise_pulse_probability=receiver.noise_pulse_probability)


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
    the step response of env - env_ref at two tank amplitudes."""
    text = CHAIN_DECK.read_text()
    if ".control" not in text:
        raise BlockError(f"{CHAIN_DECK} holds no .control section")
    circuit = [line for line in text.split(".control")[0].split("\n")[1:] if not line.lower().startswith(".include")]
    control = ["save data half env env_ref",
               "alterparam shape=2", "alterparam held=1", f"alterparam ramp_from={RAMP_FROM_V}",
               f"alterparam ramp_to={RAMP_TO_V}", f"alterparam ramp_time={RAMP_TIME_S}", "reset",
               "tran 0.1n 4.4u 0 40p", "meas tran t_ramp when v(data)=v(half) rise=1", "set wr_vecnames=0"]
    for name, amplitude in (("step_low", STEP_LOW_V), ("step_high", STEP_HIGH_V)):
        control += [f"alterparam ramp_from={amplitude}", f"alterparam ramp_to={amplitude}", "reset",
                    f"tran 0.1n {STEP_STOP_S} 0 40p", "let detected = v(env)-v(env_ref)", f"wrdata {name}.dat detected"]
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


def held_window(bench, tune, gain, dbm=WINDOW_DBM):
    """Time after the extinction switch's edge and the tank's envelope, with the window held open at this
    code and the carrier on, as in calibration but with the carrier in place of the kick."""
    vdd = bench.corner.vdd
    release = rxbench.HELD_RELEASE_S
    stop = release + WINDOW_HOLD_S
    amplitude = rxbench.measure.available_power_amplitude(dbm, rxbench.SOURCE_OHMS)
    fixture = bench.analog_fixture(tune, gain)
    fixture = fixture.replace("vextinct extinct 0 0", f"vextinct extinct 0 pwl 0 {vdd} {release} {vdd} {release + 0.3e-9} 0")
    fixture = fixture.replace(f"vextinct_b extinct_b 0 {vdd}", f"vextinct_b extinct_b 0 pwl 0 0 {release} 0 {release + 0.3e-9} {vdd}")
    fixture = fixture.replace("vsig rf_src 0 dc 0 ac 0", f"vsig rf_src 0 dc 0 sin(0 {amplitude:.6g} {rxbench.CARRIER_HZ})")
    if "sin(0" not in fixture or "pwl 0 0" not in fixture:
        raise BlockError("the analog fixture no longer holds the sources that the window run replaces")
    body = fixture + f""".tran {rxbench.TRAN_STEP_S} {stop} 0 {rxbench.TRAN_STEP_S}
.control
save v(lc_p) v(lc_n)
run
set wr_vecnames=0
let tank = v(lc_p)-v(lc_n)
wrdata window.dat tank
.endc
"""
    bench.run(body, label="window")
    table = ngspice.read_table(bench.folder / "window.dat", ["tank"])
    keep = table["x"] >= release - 2 / rxbench.CARRIER_HZ
    time = table["x"][keep] - release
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

    # start of regeneration and the pair's limiting, from the carrier's envelope in a held window
    time, envelope = held_window(bench, trims.tune, operating)
    start = start_delay(time, envelope, lambda elapsed: linear.envelope(WINDOW_DBM, elapsed))
    table = limiting_table(time, envelope, lambda elapsed: linear.envelope(WINDOW_DBM, elapsed), start)
    receiver = dataclasses.replace(linear, start_s=start, limiting=table)
    return Fit(trims.tune, trims.startup, trims.calibrated, operating, tank.frequency_hz, transfer, admittance, receiver)
