"""model: the model of errors and noise fitted to block runs at this corner, and its MDS against the
receiver on the extracted core, with the carrier in every one of 20 windows at the model's MDS less and
plus 2 dB. On the same fit, rx_logic on Verilator decodes pulse streams drawn from the model against the
model's own decision (benches/decode_model.py)."""

import argparse
import concurrent.futures
import dataclasses
import json
import math
import statistics
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
import decode_model  # noqa: E402
from harness import measure, ngspice, rxbench  # noqa: E402

from model import blocks, regen  # noqa: E402

WINDOWS = regen.WINDOWS_COUNTED
STEP_DB = 2.0
# widening stops 8 dB from the model's MDS on either side
MAX_STEPS = 4
# two receiver runs at once, each with one ngspice thread
WORKERS = 2


def core_mds(pulses):
    """The core's MDS from {level: pulses in WINDOWS windows}: the lowest level with a pulse in every
    window whose every higher level does too and whose next lower level missed one. Returns the level,
    or "below" or "above" when the simulated levels do not bracket it yet."""
    if not pulses:
        raise measure.MeasurementError("no level was simulated")
    for level, count in pulses.items():
        if not (isinstance(count, int) and 0 <= count <= WINDOWS) or not math.isfinite(level):
            raise measure.MeasurementError(f"{count!r} pulses at {level!r} dBm is not a count of {WINDOWS} windows")
    levels = sorted(pulses)
    if pulses[levels[-1]] < WINDOWS:
        return "above"
    lowest = len(levels) - 1
    while lowest > 0 and pulses[levels[lowest - 1]] == WINDOWS:
        lowest -= 1
    if lowest == 0:
        return "below"
    return levels[lowest]


@dataclasses.dataclass
class Level:
    dbm: float
    pulses: int
    margins: list


def run_level(corner, trims, operating, density, dbm, folder):
    bench = rxbench.Bench("model", corner)
    bench.folder = folder
    folder.mkdir(parents=True, exist_ok=True)
    result = rxbench.run_transient(bench, trims.tune, operating, WINDOWS, [1] * WINDOWS, dbm, density,
                                   probes=("v(lc_p)", "v(lc_n)"))
    tank = ngspice.read_table(folder / "probes.dat", ["p", "n"])
    margins = measure.carrier_margins(tank["x"], tank["p"] - tank["n"], result.windows, rxbench.WINDOW_S,
                                      rxbench.SLICING_LEVEL_V, 1 / rxbench.CARRIER_HZ)
    return Level(dbm, sum(result.pulses()), margins)


def label(offset):
    return f"{'plus' if offset >= 0 else 'minus'}{abs(round(offset)):d}_db"


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--fit", action="store_true", help="fit the model and print its MDS, with no receiver run")
    parser.add_argument("--write", type=Path, help="write the fitted parameters as JSON (with --fit)")
    options = parser.parse_args()

    bench = rxbench.Bench("model")
    trims = bench.operating_trims()
    fit = blocks.fit(bench, trims)
    receiver = fit.receiver
    mds = receiver.mds_dbm()
    figures = fit.figures() | dict(model_mds_dbm=mds, pulse_probability_at_mds=receiver.pulse_probability(mds),
                                   model_margin_at_mds_nat=receiver.carrier_margin_nat(mds))
    if options.fit:
        if options.write:
            options.write.parent.mkdir(parents=True, exist_ok=True)
            options.write.write_text(json.dumps(dataclasses.asdict(receiver) | dict(corner=bench.corner.name), indent=1) + "\n")
        rxbench.report(**figures)
        return 0

    # the decoder's streams run beside the receiver runs
    decoder = concurrent.futures.ThreadPoolExecutor(max_workers=1)
    decoded = decoder.submit(decode_model.decoder_level, receiver, bench.folder / "logic")

    # receiver runs on a 2 dB grid about the model's MDS, widened until they bracket the core's
    density = receiver.noise_density
    centre = round(mds, 1)
    found = {}
    offsets = [-STEP_DB, STEP_DB]
    with concurrent.futures.ThreadPoolExecutor(max_workers=WORKERS) as pool:
        while True:
            runs = {offset: pool.submit(run_level, bench.corner, trims, fit.operating, density, centre + offset,
                                        bench.folder / label(offset)) for offset in offsets}
            for offset, run in runs.items():
                found[offset] = run.result()
                level = found[offset]
                print(f"{level.dbm:.1f} dBm: {level.pulses} pulses, margins " +
                      " ".join(f"{value:.2f}" for value in level.margins), file=sys.stderr)
            outcome = core_mds({centre + offset: level.pulses for offset, level in found.items()})
            if not isinstance(outcome, str):
                break
            edge = min(found) - STEP_DB if outcome == "below" else max(found) + STEP_DB
            if abs(edge) > MAX_STEPS * STEP_DB:
                figures |= decoded.result()[0]
                rxbench.report(**figures, **{f"pulses_{label(offset)}": level.pulses for offset, level in found.items()})
                print(f"the core's MDS lies {outcome} {centre + edge - math.copysign(STEP_DB, edge):.1f} dBm, "
                      f"more than {MAX_STEPS * STEP_DB:g} dB from the model's", file=sys.stderr)
                return 1
            offsets = [edge]

    for offset, level in sorted(found.items()):
        figures[f"pulses_{label(offset)}"] = level.pulses
        figures[f"core_margin_{label(offset)}_nat"] = statistics.median(level.margins)
        figures[f"model_margin_{label(offset)}_nat"] = receiver.carrier_margin_nat(level.dbm)
    decoder_figures, failure = decoded.result()
    decoder.shutdown()
    rxbench.report(**(figures | decoder_figures), core_mds_dbm=outcome, mds_error_db=mds - outcome)
    if failure:
        print(failure, file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
