"""loop: the tracking mode's regeneration loop, rx_logic on Verilator against the plant fitted at this
corner, at 10 K colder and at 10 K warmer: settled noise rate and log gain, their change with
temperature, settling time, and bit errors with packets from -88 to -70 dBm."""

import argparse
import concurrent.futures
import dataclasses
import json
import math
import resource
import sys
import time
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
from harness import bitstream, loop_sim, measure, rxbench  # noqa: E402
import packet  # noqa: E402

from model import plant  # noqa: E402

IDLE_WINDOWS = 1_000_000
STEP_C = 10.0
LEVEL_DBM = -85.0
WEAK_DBM = -88.0
STRONG_DBM = -70.0
# the curve of the bit error rate that places the level of 1e-3, Manchester
CURVE_DBM = (-88.0, -85.0, -82.0)
TARGET_BER = 1e-3
# packets alternate between this much fast and slow
RATE_OFFSET = 0.02
PAYLOAD_BITS = 100_000
SEED = 4340
# the fits at the three temperatures run side by side, the longest bench of CI
WORKERS = 3
# the code is judged settled over the last half of each run
SETTLED_SHARE = 0.5
# one step either side of the settled median, held for 10 ms. A step two codes away is part of the settled
# loop (2 to 15 in 1e6 windows at tt), so the code is not asked to stay near the median to the run's end.
SETTLED_STEPS = 1
SETTLED_HOLD = 10_000
TEMPERATURES = {"nominal": 0.0, "cold": -STEP_C, "hot": STEP_C}
# the packet on transistors: preamble 10 and two payload bits, Manchester
CHIP_PACKET = [1, 0, 0, 1]
# the noise-only check on transistors, run by make corners
NOISE_CHECK_WINDOWS = 20
# settling from the written-back code over seeds, run by make corners
WRITTEN_SEEDS = 5


# code traces

@dataclasses.dataclass(frozen=True)
class Trace:
    """The loop's code window by window, as segments: starts[i] is the first window of codes[i]."""
    starts: np.ndarray
    codes: np.ndarray
    windows: int

    def lengths(self, first=0):
        """Windows that each segment spends at or after window `first`."""
        ends = np.append(self.starts[1:], self.windows)
        return np.maximum(ends - np.maximum(self.starts, first), 0)


def code_trace(start_code, updates, windows):
    """The trace of a run that starts at start_code and changes code at each (window, code) of updates."""
    if not (isinstance(windows, int) and windows > 0):
        raise measure.MeasurementError(f"{windows!r} is not a count of windows")
    pairs = [(0, start_code)]
    for update in updates:
        if len(update) != 2:
            raise measure.MeasurementError(f"the update {update!r} is not a window and a code")
        pairs.append(tuple(update))
    for window, code in pairs:
        if not (isinstance(window, (int, np.integer)) and isinstance(code, (int, np.integer))):
            raise measure.MeasurementError(f"the update {window!r}, {code!r} is not two integers")
        if not (0 <= code < plant.CODES and 0 <= window < windows):
            raise measure.MeasurementError(f"code {code} at window {window} lies outside the run")
    starts = np.array([window for window, _ in pairs], dtype=np.int64)
    if np.any(np.diff(starts) <= 0):
        raise measure.MeasurementError("the updates' windows must rise, after window 0")
    return Trace(starts, np.array([code for _, code in pairs], dtype=np.int64), windows)


def settled_from(trace):
    return int(trace.windows * (1 - SETTLED_SHARE))


def settled_median(trace):
    """The median code over the settled part of the run, each code weighted by its windows; of two
    codes that share the middle, the lower."""
    lengths = trace.lengths(settled_from(trace))
    order = np.argsort(trace.codes, kind="stable")
    total = np.cumsum(lengths[order])
    return int(trace.codes[order][np.searchsorted(total, total[-1] / 2)])


def settling_window(trace, median, steps=SETTLED_STEPS, hold=SETTLED_HOLD):
    """The first window after which the code stays within `steps` of median for `hold` windows; it must
    fall before the settled part starts."""
    inside = np.abs(trace.codes - median) <= steps
    ends = np.append(trace.starts[1:], trace.windows)
    for index in np.nonzero(inside)[0]:
        if index > 0 and inside[index - 1]:
            continue
        after = np.nonzero(~inside[index:])[0]
        until = ends[-1] if len(after) == 0 else trace.starts[index + after[0]]
        if until - trace.starts[index] >= hold:
            window = int(trace.starts[index])
            if window > settled_from(trace):
                break
            return window
    raise measure.MeasurementError(f"the code never stays within {steps} of {median} for {hold} windows "
                                   f"before window {settled_from(trace)}")


def settled_rate(trace, rates):
    """Mean of a per-code rate over the settled part of the run, each code weighted by its windows."""
    rates = np.asarray(rates, dtype=float)
    if rates.shape != (plant.CODES,) or not np.all(np.isfinite(rates)) or np.any(rates < 0) or np.any(rates > 1):
        raise measure.MeasurementError(f"the rates must be {plant.CODES} probabilities")
    lengths = trace.lengths(settled_from(trace))
    return float(np.sum(lengths * rates[trace.codes]) / np.sum(lengths))


def ber_level(levels, errors, bits, target=TARGET_BER):
    """The level in dBm at which the bit error rate of the runs at `levels` falls through target,
    interpolated in log rate (bitstream.crossing_level)."""
    if not (len(levels) == len(errors) == len(bits)):
        raise measure.MeasurementError("each level needs its errors and its bits")
    for count, total in zip(errors, bits):
        if not (isinstance(count, (int, np.integer)) and isinstance(total, (int, np.integer)) and 0 <= count <= total and total > 0):
            raise measure.MeasurementError(f"{count!r} errors in {total!r} bits")
    return bitstream.crossing_level(levels, [count / total for count, total in zip(errors, bits)], bits, target)


def log_gain_change(before, after, code_before, code_after):
    """Change of the log gain from code_before on one plant to code_after on another."""
    return after.log_gain(code_after) - before.log_gain(code_before)


# fits

@dataclasses.dataclass
class Fit:
    temperature: float
    tune: int
    calibrated: int
    operating: int
    plant: plant.Plant


def own_trims(corner, folder, temperature):
    bench = rxbench.Bench("loop", corner)
    bench.folder = folder
    folder.mkdir(parents=True, exist_ok=True)
    if temperature != corner.temp:
        bench.at_temperature(temperature)
    return bench, bench.operating_trims(), temperature


def held_fit(trimmed, nominal):
    """The plant at this bench's temperature with the nominal tune and operating codes held."""
    bench, trims, temperature = trimmed
    tune, gain = nominal.result()[1].tune, nominal.result()[1].operating()
    found = plant.fit(bench, tune, gain, trims.by_gain if trims.tune == tune else None)
    fit = Fit(temperature, trims.tune, trims.calibrated, trims.operating(), found)
    (bench.folder / "fit.json").write_text(json.dumps(dataclasses.asdict(fit) | dict(plant=json.loads(found.to_json())), indent=1) + "\n")
    return fit


def load_fit(path):
    path = Path(path)
    if not path.exists():
        raise measure.MeasurementError(f"{path} is missing")
    values = json.loads(path.read_text())
    try:
        return Fit(float(values["temperature"]), int(values["tune"]), int(values["calibrated"]), int(values["operating"]),
                   plant.Plant.from_json(json.dumps(values["plant"])))
    except (KeyError, TypeError, ValueError) as error:
        raise measure.MeasurementError(f"{path} is not a stored fit: {error}") from None


# loop runs

def run_loop(binary, folder, tables, gain, windows, seed, traffic=None):
    folder.mkdir(parents=True, exist_ok=True)
    found = loop_sim.run(binary, folder, loop_sim.Plant(**tables), gain=gain, windows=windows, seed=seed, traffic=traffic)
    # an update on the last window's edge holds only after the run
    return found, code_trace(found.start_code, [update for update in found.updates if update[0] < windows], windows)


def traffic_windows(traffic, bits):
    """Windows enough for `bits` payload bits in packets with the longest gaps and a slow transmitter."""
    packets = math.ceil(bits / traffic.payload_bits) + 1
    packet = rxbench.PERIODS_PER_BIT * (traffic.preamble_bits + traffic.payload_bits) * (1 + traffic.rate_offset)
    return math.ceil(packets * (packet + traffic.gap_windows[1]))


def on_transistors(corner, folder, trimmed, gain):
    """The receiver from enable in the tracking mode, the loop starting from gain, on CHIP_PACKET at
    LEVEL_DBM, decoded on chip. No update of the loop falls inside the packet (one needs 256 counted
    windows), so the legs stay at 4 gain throughout."""
    own, trims, _ = trimmed
    density, _ = own.input_noise(trims.tune, trims.noise_code)
    bench = rxbench.Bench("loop", corner)
    bench.folder = folder
    folder.mkdir(parents=True, exist_ok=True)
    return packet.on_chip(bench, trims.tune, gain, CHIP_PACKET, "manchester", LEVEL_DBM, density, track_en=1)


def noise_check(bench):
    """The nominal fit and the idle loop run only, then the receiver on transistors in the tracking mode with
    noise alone at the coarse code nearest the settled one, its pulses beside the plant's expected count."""
    corner = bench.corner
    own = own_trims(corner, bench.folder / "nominal", corner.temp)
    found = held_fit(own, _done(own))
    binary = loop_sim.build(bench.folder / "logic")
    _, trace = run_loop(binary, bench.folder / "run_nominal", found.plant.probabilities(), found.operating, IDLE_WINDOWS, SEED)
    settled = settled_median(trace)
    gain = min(round(settled / plant.FINE_STEPS), 63)
    code = plant.FINE_STEPS * gain
    expected = NOISE_CHECK_WINDOWS * found.plant.noise_rate(code)
    owner, trims, _ = own
    density, _ = owner.input_noise(trims.tune, trims.noise_code)
    chip = rxbench.Bench("loop", corner)
    chip.folder = bench.folder / "noise_check"
    chip.folder.mkdir(parents=True, exist_ok=True)
    result = rxbench.run_transient(chip, trims.tune, gain, NOISE_CHECK_WINDOWS, None, LEVEL_DBM, density, track_en=1)
    pulses = sum(result.pulses())
    print(f"noise alone at code {code} (settled {settled}): {pulses} pulses in {NOISE_CHECK_WINDOWS} windows, "
          f"the plant expects {expected:.3g}", file=sys.stderr)
    rxbench.report(settled_code=settled, noise_check_code=code, noise_check_pulses=pulses,
                   noise_check_expected=expected, noise_check_rate=found.plant.noise_rate(code))
    return 0


def written_spread(bench, binary, fits, idle, seeds):
    """Settling from the code written back at this temperature on wake-ups 10 K colder and warmer, over seeds."""
    nominal = fits["nominal"]
    _, trace = run_loop(binary, bench.folder / "run_nominal", idle["nominal"], nominal.operating, IDLE_WINDOWS, SEED)
    written = settled_median(trace) // plant.FINE_STEPS
    jobs = {}
    with concurrent.futures.ThreadPoolExecutor(max_workers=WORKERS) as pool:
        for name in ("cold", "hot"):
            for index in range(seeds):
                jobs[name, index] = pool.submit(run_loop, binary, bench.folder / f"run_{name}_seed{index}", idle[name],
                                                written, IDLE_WINDOWS, SEED + 2 + 100 * index)
        times = {key: settling_window(job.result()[1], settled_median(job.result()[1])) * rxbench.QUENCH_S * 1e3
                 for key, job in jobs.items()}
    figures = dict(written_gain_code=written, written_seeds=seeds)
    for name in ("cold", "hot"):
        values = [times[name, index] for index in range(seeds)]
        print(f"settling from the written-back code {written}, 10 K {'colder' if name == 'cold' else 'warmer'}: "
              + ", ".join(f"{value:.3g}" for value in values) + " ms", file=sys.stderr)
        figures |= {f"settling_written_{name}_min_ms": min(values), f"settling_written_{name}_median_ms": float(np.median(values)),
                    f"settling_written_{name}_max_ms": max(values)}
    rxbench.report(**figures)
    return 0


def _done(value):
    future = concurrent.futures.Future()
    future.set_result(value)
    return future


def cpu_seconds():
    own, children = resource.getrusage(resource.RUSAGE_SELF), resource.getrusage(resource.RUSAGE_CHILDREN)
    return own.ru_utime + own.ru_stime + children.ru_utime + children.ru_stime


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--write", type=Path, help="a folder for CORNER.json, the plant and settled code for model/plot.py")
    parser.add_argument("--fits", type=Path, help="a folder of nominal/, cold/ and hot/fit.json of an earlier run, "
                        "in place of fitting again (runs by hand)")
    parser.add_argument("--noise-check", action="store_true", help="only the noise-only run on transistors at the "
                        "settled code, beside the plant's expected count (make corners)")
    parser.add_argument("--written-seeds", type=int, metavar="N", help="only the settling from the written-back code "
                        "10 K colder and warmer, over N seeds, as its least, median and greatest (make corners)")
    options = parser.parse_args()
    if options.written_seeds is not None and options.written_seeds < 1:
        parser.error("--written-seeds needs at least one seed")

    bench = rxbench.Bench("loop")
    if options.noise_check:
        return noise_check(bench)
    corner = bench.corner
    started = time.monotonic()
    if options.fits:
        fits = {name: load_fit(options.fits / name / "fit.json") for name in TEMPERATURES}
        own = own_trims(corner, bench.folder / "nominal", corner.temp)
    else:
        with concurrent.futures.ThreadPoolExecutor(max_workers=WORKERS) as pool:
            trimmed = {name: pool.submit(own_trims, corner, bench.folder / name, corner.temp + change)
                       for name, change in TEMPERATURES.items()}
            fitted = {name: pool.submit(held_fit, future.result(), trimmed["nominal"]) for name, future in trimmed.items()}
            fits = {name: future.result() for name, future in fitted.items()}
            own = trimmed["nominal"].result()
    fit_cpu = cpu_seconds()
    print(f"fits: {fit_cpu:.0f} CPU s, {time.monotonic() - started:.0f} s", file=sys.stderr)

    nominal, cold, hot = fits["nominal"], fits["cold"], fits["hot"]
    model = nominal.plant
    idle = {name: fit.plant.probabilities() for name, fit in fits.items()}
    rates = {name: [fit.plant.noise_rate(code) for code in range(plant.CODES)] for name, fit in fits.items()}
    packets = loop_sim.Traffic(coding=0, rate_offset=RATE_OFFSET)
    ber_windows = traffic_windows(packets, PAYLOAD_BITS)
    # the same packet runs in the 20/80 coding, whose carrier fills 8 windows of a 1
    codings = {"": packets, "_2080": loop_sim.Traffic(coding=1, rate_offset=RATE_OFFSET)}
    # levels run in both codings, and in Manchester alone
    levels = {"level": LEVEL_DBM, "weak": WEAK_DBM}
    manchester = {"strong": STRONG_DBM, "curve": CURVE_DBM[-1]}
    curve = {WEAK_DBM: "weak", LEVEL_DBM: "level", CURVE_DBM[-1]: "curve"}
    if sorted(curve) != sorted(CURVE_DBM):
        raise measure.MeasurementError(f"the curve's levels {CURVE_DBM} are not all run")

    binary = loop_sim.build(bench.folder / "logic")
    if options.written_seeds:
        return written_spread(bench, binary, fits, idle, options.written_seeds)
    runs = {}
    transistors = concurrent.futures.ThreadPoolExecutor(max_workers=1)
    with concurrent.futures.ThreadPoolExecutor(max_workers=WORKERS) as pool:
        first = {"nominal": pool.submit(run_loop, binary, bench.folder / "run_nominal", idle["nominal"], nominal.operating,
                                        IDLE_WINDOWS, SEED)}
        # a part calibrated 10 K colder or warmer, run at this corner's temperature
        for name in ("cold", "hot"):
            first[f"from_{name}"] = pool.submit(run_loop, binary, bench.folder / f"run_from_{name}", idle["nominal"],
                                                fits[name].operating, IDLE_WINDOWS, SEED + 1)
        runs["nominal"] = first["nominal"].result()
        settled = settled_median(runs["nominal"][1])
        # the system writes code[7:2] back into gain[5:0], from which the next wake-up starts
        written = settled // plant.FINE_STEPS
        chip = transistors.submit(on_transistors, corner, bench.folder / "transistors", own, written)
        later = {name: pool.submit(run_loop, binary, bench.folder / f"run_{name}", idle[name], written, IDLE_WINDOWS, SEED + 2)
                 for name in ("cold", "hot")}
        for suffix, traffic in codings.items():
            for name, dbm in levels.items():
                later[name + suffix] = pool.submit(run_loop, binary, bench.folder / f"run_{name}{suffix}",
                                                   model.probabilities(dbm), written, ber_windows, SEED + 3, traffic)
        for name, dbm in manchester.items():
            later[name] = pool.submit(run_loop, binary, bench.folder / f"run_{name}", model.probabilities(dbm), written,
                                      ber_windows, SEED + 3, packets)
        runs |= {name: future.result() for name, future in (first | later).items() if name != "nominal"}

    figures = dict(tune_code=nominal.tune, calibrated_code=nominal.calibrated, gain_code=nominal.operating,
                   gain_code_cold=cold.operating, gain_code_hot=hot.operating,
                   operating_log_gain_nat=model.log_gain(plant.FINE_STEPS * nominal.operating))
    # the window runs at the operating code and near the settled one
    for label, index in (("", 0), ("_settled", -1)):
        code = model.fit_codes[index]
        figures |= {f"window_code{label}": code, f"ac_growth{label}_per_us": model.tank.log_gain(code, 1e-6),
                    f"growth_after_empty{label}_per_us": model.after_empty[index].rate * 1e-6,
                    f"growth_after_pulse{label}_per_us": model.after_pulse[index].rate * 1e-6}
    medians = {}
    for name in ("nominal", "cold", "hot"):
        found, trace = runs[name]
        medians[name] = median = settled_median(trace)
        suffix = "" if name == "nominal" else f"_{name}"
        figures |= {f"settled_code{suffix}": median, f"settled_log_gain{suffix}_nat": fits[name].plant.log_gain(median),
                    f"settled_noise_rate{suffix}": settled_rate(trace, rates[name]),
                    f"counted_noise_rate{suffix}": found.idle_pulses / found.idle_windows,
                    f"clipped_windows{suffix}": found.clipped_windows}
    figures["settled_noise_probability_after_empty"] = model.noise_probability(medians["nominal"], "empty")
    figures["settled_noise_probability_after_pulse"] = model.noise_probability(medians["nominal"], "pulsed")
    figures["fine_step_log_gain_nat"] = model.log_gain(medians["nominal"] + 1) - model.log_gain(medians["nominal"])
    for name in ("cold", "hot"):
        figures[f"settled_gain_change_{name}_nat"] = log_gain_change(model, fits[name].plant, medians["nominal"], medians[name])
    for name, key in (("nominal", "settling_ms"), ("from_cold", "settling_from_cold_ms"), ("from_hot", "settling_from_hot_ms")):
        trace = runs[name][1]
        figures[key] = settling_window(trace, settled_median(trace)) * rxbench.QUENCH_S * 1e3
    # a wake-up 10 K colder or warmer from the code written back at this temperature
    for name in ("cold", "hot"):
        trace = runs[name][1]
        figures[f"settling_written_{name}_ms"] = settling_window(trace, settled_median(trace)) * rxbench.QUENCH_S * 1e3
    runs_by_level = [(suffix, name, dbm) for suffix in codings for name, dbm in levels.items()]
    for suffix, name, dbm in runs_by_level + [("", name, dbm) for name, dbm in manchester.items()]:
        found, trace = runs[name + suffix]
        if found.bits < PAYLOAD_BITS:
            raise measure.MeasurementError(f"the run at {dbm:g} dBm sent {found.bits} payload bits, not {PAYLOAD_BITS}")
        label = f"{abs(dbm):g}dbm{suffix}"
        figures |= {f"bit_error_rate_{label}": found.bit_errors / found.bits, f"bits_{label}": found.bits,
                    f"bit_errors_{label}": found.bit_errors, f"packets_{label}": found.packets,
                    f"acquired_packets_{label}": found.acquired_packets,
                    f"code_change_{label}": settled_median(trace) - medians["nominal"]}
    figures["ber_level_dbm"] = ber_level(list(curve), [runs[name][0].bit_errors for name in curve.values()],
                                         [runs[name][0].bits for name in curve.values()])
    found, locked = chip.result()
    transistors.shutdown()
    figures |= {f"chip_{name}": value for name, value in found.items()} | dict(chip_gain_code=written, chip_locked=int(locked))
    print(f"loop runs and transistors: {cpu_seconds() - fit_cpu:.0f} CPU s, {cpu_seconds():.0f} CPU s in all", file=sys.stderr)

    if options.write:
        options.write.mkdir(parents=True, exist_ok=True)
        (options.write / f"{corner.name}.json").write_text(json.dumps(dict(
            corner=corner.name, operating_code=plant.FINE_STEPS * nominal.operating, settled_code=medians["nominal"],
            settled_noise_rate=figures["settled_noise_rate"], plant=json.loads(model.to_json())), indent=1) + "\n")
    rxbench.report(**figures)
    return 0


if __name__ == "__main__":
    sys.exit(main())
