"""Decks of the receiver's command benches: corner, netlist, trim search, noise estimate and transient runs.

Under signoff the corner comes from SIGNOFF_* and the models and cells from $SIGNOFF_HEADER and
$SIGNOFF_NETLIST. Run by hand (make typ), the same decks load the kit's combined models and the
project's own files.
"""

import dataclasses
import math
import os
import re
import sys
from pathlib import Path

import numpy as np

from . import measure, ngspice

ROOT = Path(__file__).resolve().parents[1]
LEAVES = ("rx_gm", "rx_osc", "rx_buf", "rx_env", "rx_slice", "rx_bias")

CARRIER_HZ = 433e6
CLOCK_S = 250e-9
QUENCH_S = 4 * CLOCK_S
WINDOW_S = CLOCK_S
PERIODS_PER_BIT = 10
TUNE_CODES = 16
GAIN_CODES = 64

# .ac sweeps of the tank admittance, 0.5 MHz apart. The 64 gain codes move the resonance by less than 2 MHz
# (432.6 to 434.4 MHz at tt), so their sweep keeps the points within GAIN_SWEEP_SPAN_HZ of the tuned resonance
# and 433 MHz: the same values at a quarter of the points.
SWEEP_START_HZ = 350e6
SWEEP_STOP_HZ = 520e6
SWEEP_POINTS = 341
GAIN_SWEEP_SPAN_HZ = 20e6

# The datasheet's operating offset is a fixed share of the tail current at the calibrated start-up code.
# The base tail is 20 legs of 3.8 uA as drawn, but the legs' narrow fingers carry less current a micron than
# the base's wide ones, and at tt the base draws as much as 26 codes. Counting it as 23 legs keeps the share
# that round(0.19 (44 + c)) gave the former trim of 2 uA legs (doc/failures/osc-trim-top.md).
BASE_LEGS = 23
OFFSET_SHARE = 0.19


def gain_offset(calibrated):
    return measure.nearest_code(OFFSET_SHARE * (BASE_LEGS + calibrated))


# calibration: the first code at which data is high in a window held open, searched from one to
# CALIBRATION_SPAN codes above the small-signal start-up code. The code has come out one or two above at
# every corner and temperature run so far, so those two are tried first: two held windows find either,
# where bisection of the bracket took three or four.
CALIBRATION_SPAN = 8
CALIBRATION_FIRST = (1, 2)
HELD_RELEASE_S = 100e-9
HELD_STOP_S = 0.9e-6
SLICING_LEVEL_V = 0.1

SOURCE_OHMS = 50.0
NOISE_STEP_S = 0.1e-9
NOISE_SEED = 1000

# the system's register on the code and clip pins, as on bit and locked
CODE_LOADS = "".join(f"ccode{bit} code{bit} 0 20f\n" for bit in range(8)) + "cclip clip 0 20f\n"
TRAN_STEP_S = 0.1e-9
# KLU in place of ngspice's default sparse solver for the receiver's transients with its logic: on 4 us of the
# typ bench at tt the same 40417 time points, data within 2 nV and the supply current within 1.5 uA, in 64 CPU s
# against 78. The smaller decks keep the default, which was faster on them: a held window of rx_analog at tt in
# 14.1 CPU s against 14.9, chain_level at tt in 90 against 98. ngspice refuses .noise with KLU.
TRAN_SOLVER = ".options klu\n"

# Every transient runs the trapezoidal rule at TRAN_STEP_S, whose tank rings 0.6% below its .ac
# resonance (430.46 against 433.05 MHz at tt, doc/failures/bench-trapezoidal-detuning.md). The carrier
# and the noise are therefore placed where the integrated tank answers as the real one does at 433 MHz.
CARRIER_SOURCE_HZ = measure.trapezoidal_frequency(CARRIER_HZ, TRAN_STEP_S)


@dataclasses.dataclass(frozen=True)
class Corner:
    name: str
    process: str
    vdd: float
    temp: float
    res: str = "typ"
    cap: str = "typ"
    seed: int = 0


CORNERS = {
    "tt": Corner("tt", "tt", 1.8, 27),
    "ss_cold": Corner("ss_cold", "ss", 1.62, 0, "high", "high"),
    "ff_hot": Corner("ff_hot", "ff", 1.98, 70, "low", "low"),
}


def corner_from_environment(default="tt"):
    """The corner that signoff names in its environment, else one of CORNERS."""
    if "SIGNOFF_CORNER" not in os.environ:
        return CORNERS[default]
    seed = os.environ.get("SIGNOFF_SEED", "")
    return Corner(os.environ["SIGNOFF_CORNER"], os.environ["SIGNOFF_PROCESS"], float(os.environ["SIGNOFF_VDD"]),
                  float(os.environ["SIGNOFF_TEMP"]), os.environ.get("SIGNOFF_RES", "typ"), os.environ.get("SIGNOFF_CAP", "typ"),
                  int(seed) if seed else 0)


def signed_off():
    return "SIGNOFF_HEADER" in os.environ


def work_folder(bench, corner):
    if "SIGNOFF_DIR" in os.environ:
        return Path(os.environ["SIGNOFF_DIR"])
    folder = ROOT / "build" / "bench" / bench / (corner.name + (f"_sample{corner.seed}" if corner.seed else ""))
    folder.mkdir(parents=True, exist_ok=True)
    return folder


def header(corner):
    if signed_off():
        return f'.include "{os.environ["SIGNOFF_HEADER"]}"\n'
    process = corner.process + ("_mm" if corner.seed else "")
    return ngspice.corner_header(process, corner.temp, corner.vdd, corner.res, corner.cap) + f".option seed={corner.seed or 1}\n"


def netlist():
    if signed_off():
        return f'.include "{os.environ["SIGNOFF_NETLIST"]}"\n'
    return "".join(f'.include "{ROOT / "spice" / (leaf + ".spice")}"\n' for leaf in LEAVES)


def design(wake=None):
    """The levels above the leaf blocks, the tank, and the sequencer in one of its two forms."""
    # RX_TANK names another tank model, for runs by hand such as the wiring resistance of the layout
    files = [ROOT / "spice/rx.spice", ROOT / os.environ.get("RX_TANK", "spice/tank_inductor.spice")]
    # under signoff the extracted rx_core comes with the netlist
    if not signed_off():
        files.insert(0, ROOT / "spice/rx_core.spice")
    if wake == "cosim":
        files.append(ROOT / "spice/rx_logic_cosim.spice")
    elif wake == "gates":
        files.append(ROOT / "build/rx_logic/rx_logic_gates.spice")
    for path in files:
        if not path.exists():
            raise ngspice.SimulationError(f"{path} is missing; run make first")
    return "".join(f'.include "{path}"\n' for path in files)


def bits(prefix, code, width, vdd):
    if not 0 <= code < 2 ** width:
        raise measure.TrimRangeError(f"{prefix} code {code} does not fit in {width} bits")
    return "\n".join(f"v{prefix}{bit} {prefix}{bit} 0 {vdd * ((code >> bit) & 1)}" for bit in range(width)) + "\n"


def pins():
    tune = " ".join(f"tune{bit}" for bit in range(4))
    gain = " ".join(f"gain{bit}" for bit in range(6))
    return tune, gain


class Bench:
    """One bench at one corner: its folder, its deck preamble and its ngspice runs."""

    def __init__(self, name, corner=None):
        self.name = name
        self.corner = corner or corner_from_environment()
        self.folder = work_folder(name, self.corner)
        self.runs = 0
        self.extra_cards = ""

    def at_temperature(self, temperature):
        """Run the following decks at another temperature. The last .temp card of a deck is the one ngspice uses."""
        self.extra_cards = f".temp {temperature}\n"

    def run(self, body, wake=None, label=None):
        self.runs += 1
        deck = f"* {self.name} at {self.corner.name}\n{header(self.corner)}{self.extra_cards}{netlist()}{design(wake)}{body}"
        return ngspice.run(deck, self.folder, name=label or f"{self.name}{self.runs}")

    # small-signal fixture

    def analog_fixture(self, tune, gain, extra="", sources=None, fine=0):
        """rx_analog with its sequencer outputs held as in the receive window, a quiet 50 ohm source and the tank.
        sources maps a source of the fixture (vextinct, vsig, ...) to the value that replaces its held one. fine
        is the code of the loop's two fine legs, which the calibrated mode holds at 0."""
        vdd = self.corner.vdd
        tune_pins, gain_pins = pins()
        fixture = f"""vdd vdd 0 {vdd}
iibias ibias 0 10u
vbias_en bias_en 0 {vdd}
vbias_enb bias_enb 0 0
vquench_b quench_b 0 {vdd}
vextinct extinct 0 0
vextinct_b extinct_b 0 {vdd}
{bits("tune", tune, 4, vdd)}{bits("fine", fine, 2, vdd)}{bits("gain", gain, 6, vdd)}vsig rf_src 0 dc 0 ac 0
rsrc rf_src rf_in {SOURCE_OHMS}
xtank lc_p lc_n 0 tank_inductor
xrx rf_in lc_p lc_n ibias bias_en bias_enb quench_b extinct extinct_b {tune_pins} fine0 fine1 {gain_pins} data vdd 0 rx_analog
cdata data 0 20f
{extra}"""
        for name, value in (sources or {}).items():
            fixture, found = re.subn(rf"(?m)^({re.escape(name)} \S+ \S+) .*$", lambda match: f"{match[1]} {value}", fixture)
            if found != 1:
                raise ngspice.SimulationError(f"the analog fixture has {found} sources named {name}, not one")
        return fixture

    def admittances(self, codes, kind, fixed, points=SWEEP_POINTS, start=SWEEP_START_HZ, stop=SWEEP_STOP_HZ, fine=0):
        """Differential tank admittance for each code of one trim, the other held at fixed, and the fine legs
        at fine."""
        vdd = self.corner.vdd
        width = 4 if kind == "tune" else 6
        first = codes[0]
        tune, gain = (first, fixed) if kind == "tune" else (fixed, first)
        suffix = f"_fine{fine}" if fine else ""
        control = ["set wr_vecnames=0"]
        for code in codes:
            for bit in range(width):
                control.append(f"alter v{kind}{bit} dc={vdd * ((code >> bit) & 1)}")
            control += [f"ac lin {points} {start} {stop}", "let y = 1/(v(lc_p)-v(lc_n))",
                        f"wrdata {kind}{code}{suffix}.dat real(y) imag(y)", "destroy all"]
        body = self.analog_fixture(tune, gain, "iac lc_n lc_p dc 0 ac 1\n", fine=fine) + ".control\n" + "\n".join(control) + "\n.endc\n"
        self.run(body, label=f"{kind}_sweep{suffix}")
        found = {}
        for code in codes:
            table = ngspice.read_table(self.folder / f"{kind}{code}{suffix}.dat", ["g", "b"])
            found[code] = measure.resonance(table["x"], table["g"], table["b"])
        return found

    def trims(self):
        """Tuning code nearest 433 MHz, then the start-up and operating regeneration codes at that tune."""
        by_tune = self.admittances(list(range(TUNE_CODES)), "tune", GAIN_CODES // 2)
        tune, tune_error = measure.tune_code({code: found.frequency_hz for code, found in by_tune.items()}, CARRIER_HZ)
        low, high = (by_tune[tune].frequency_hz + side * GAIN_SWEEP_SPAN_HZ for side in (-1, 1))
        start, stop, points = measure.sweep_span(SWEEP_START_HZ, SWEEP_STOP_HZ, SWEEP_POINTS, min(low, CARRIER_HZ),
                                                 max(high, CARRIER_HZ))
        by_gain = self.admittances(list(range(GAIN_CODES)), "gain", tune, points, start, stop)
        startup = measure.startup_code({code: found.conductance_s for code, found in by_gain.items()})
        return Trims(tune, tune_error, by_tune, by_gain, startup)

    # calibration

    def held_window(self, tune, gain, kick_a, stop=HELD_STOP_S, amplitude_span=50e-9, data_span=50e-9):
        """Whether data is high at the end of a window held open at this code, and the tank's largest
        amplitude over the last amplitude_span. The extinction switch lets go at HELD_RELEASE_S, and 10 ns
        later a 0.7 ns pulse of kick_a sets the tank ringing; the run needs no noise."""
        vdd = self.corner.vdd
        release = HELD_RELEASE_S
        fixture = self.analog_fixture(tune, gain, sources={"vextinct": f"pwl 0 {vdd} {release} {vdd} {release + 0.3e-9} 0",
                                                           "vextinct_b": f"pwl 0 0 {release} 0 {release + 0.3e-9} {vdd}"})
        body = fixture + f"""ikick lc_n lc_p pulse 0 {kick_a:.4g} {release + 10e-9} 0.2n 0.2n 0.5n 1
.tran {TRAN_STEP_S} {stop} 0 {TRAN_STEP_S}
.control
save v(lc_p) v(lc_n) v(data)
run
let vd = v(lc_p)-v(lc_n)
meas tran held_amplitude max vd from={stop - amplitude_span} to={stop}
meas tran held_data avg v(data) from={stop - data_span} to={stop}
.endc
"""
        values = ngspice.measures(self.run(body, label=f"held{gain}"))
        if "held_amplitude" not in values or "held_data" not in values:
            raise ngspice.SimulationError(f"the held-window run at code {gain} measured nothing; see {self.folder}")
        return values["held_data"] > vdd / 2, values["held_amplitude"]

    def calibrate(self, trims):
        """The calibrated start-up code, found by transient at this bench's own corner and temperature."""
        # a kick to about the slicing level, so that the envelope only has to settle to the code's own
        # amplitude, from either side, instead of growing from nothing
        kick = trims.by_gain[trims.startup].capacitance_f * SLICING_LEVEL_V / 0.7e-9
        amplitudes = {}

        def high(code):
            if code > GAIN_CODES - 1:
                raise measure.TrimRangeError(f"the calibration search passes the top code at {code}")
            found, amplitudes[code] = self.held_window(trims.tune, code, kick)
            return found

        code, tried = measure.first_high_code(high, trims.startup + 1, trims.startup + CALIBRATION_SPAN,
                                              [trims.startup + above for above in CALIBRATION_FIRST])
        runs = ", ".join(f"{gain} {'high' if data else 'low'} at {amplitudes[gain]:.3f} V" for gain, data in tried)
        where = " ".join([self.name, self.corner.name] + self.extra_cards.split()[1:])
        print(f"{where}: calibrated start-up code {code}, "
              f"{code - trims.startup} above the small-signal code {trims.startup} ({runs})", file=sys.stderr)
        return dataclasses.replace(trims, calibrated=code)

    def operating_trims(self):
        return self.calibrate(self.trims())

    # noise estimate

    def input_noise(self, tune, gain):
        """Input-referred noise density at the 50 ohm source (V/sqrt(Hz)) and the noise figure, at 433 MHz."""
        body = self.analog_fixture(tune, gain, sources={"vsig": "dc 0 ac 1"})
        body += f""".control
noise v(lc_p,lc_n) vsig lin 1 {CARRIER_HZ} {CARRIER_HZ} 1
setplot noise1
print all
.endc
"""
        log = self.run(body, label="noise")
        values = ngspice.measures(log)
        total, source = values.get("onoise_spectrum"), values.get("onoise_rsrc")
        density = values.get("inoise_spectrum")
        if total is None or source is None or density is None:
            raise ngspice.SimulationError(f"the noise run printed no onoise_spectrum, onoise_rsrc or inoise_spectrum; see {self.folder}")
        figure = measure.noise_figure_db(total ** 2, source ** 2, self.corner.temp)
        return density, figure


@dataclasses.dataclass
class Trims:
    tune: int
    tune_error_pct: float
    by_tune: dict
    by_gain: dict
    startup: int
    calibrated: int | None = None

    @property
    def noise_code(self):
        """The .noise estimate is taken one code below the small-signal start-up code."""
        return max(self.startup - 1, 0)

    @property
    def offset(self):
        return gain_offset(self._calibrated())

    def operating(self):
        return measure.operating_code(self._calibrated(), self.offset, GAIN_CODES - 1)

    def _calibrated(self):
        if self.calibrated is None:
            raise measure.MeasurementError("the operating code needs the calibrated start-up code; use Bench.operating_trims")
        return self.calibrated

    def log_gain(self, code):
        return self.by_gain[code].log_gain(WINDOW_S)


def report(**figures):
    """Print figures as signoff reads them: one 'name = number' a line."""
    for name, value in figures.items():
        if value is None or (isinstance(value, float) and not math.isfinite(value)):
            raise measure.MeasurementError(f"figure {name} has no value")
        print(f"{name} = {value:.6g}" if isinstance(value, float) else f"{name} = {value}")
    sys.stdout.flush()


# transient runs of the whole receiver

ENABLE_S = 100e-9
# en rises while clk is high, so the clock gate passes the clk rise at 250 ns first; bias_en rises on the
# second gated edge, the first settle phase on the tenth and the first window on the eleventh
FIRST_WINDOW_S = 250e-9 + 10 * CLOCK_S
WINDOW_TOLERANCE_S = 20e-9


def window_starts(periods):
    return [FIRST_WINDOW_S + index * QUENCH_S for index in range(periods)]


def carrier_gate(carrier, edge_s=10e-9):
    """PWL points of the carrier's on/off gate: each flag covers one quench period, with its edges midway
    between windows."""
    points, level = [(0.0, 0.0)], 0
    for index, on in enumerate(carrier):
        start = FIRST_WINDOW_S + index * QUENCH_S - (QUENCH_S - WINDOW_S) / 2
        if int(on) != level:
            points += [(start, float(level)), (start + edge_s, float(int(on)))]
            level = int(on)
    return points


@dataclasses.dataclass
class Transient:
    time: np.ndarray
    data: np.ndarray
    extinct: np.ndarray
    supply: np.ndarray
    windows: list
    vdd: float
    bit: np.ndarray
    bit_valid: np.ndarray
    locked: np.ndarray

    def pulses(self):
        return measure.period_pulses(self.time, self.data, self.vdd / 2, self.windows, QUENCH_S)

    def average_supply(self, start, stop):
        keep = (self.time >= start) & (self.time <= stop)
        if keep.sum() < 2:
            raise measure.MeasurementError("no supply samples in the averaging span")
        return float(np.trapezoid(self.supply[keep], self.time[keep]) / (self.time[keep][-1] - self.time[keep][0]))


def run_transient(bench, tune, gain, periods, carrier=None, pin_dbm=-70.0, noise_density=None, wake="cosim", enable=True,
                  stop_s=None, probes=(), coding=0, max_step_s=TRAN_STEP_S, noise_seed=NOISE_SEED, track_en=0):
    """The receiver from enable: clock and enable through 100 ohm with 0.3 ns edges, the carrier gated per quench
    period, seeded noise at the 50 ohm source, and the ibias sink switched on with en. coding is the static
    level of the coding pin (0 Manchester, 1 the 20/80 variant) and track_en that of the mode (0 calibrated,
    1 tracking, where the loop starts from gain). max_step_s may be longer than the carrier's
    step only for a run without a carrier (power-down). noise_seed draws another noise record; a mismatch
    sample adds its own number to it."""
    vdd = bench.corner.vdd
    stop = stop_s or FIRST_WINDOW_S + periods * QUENCH_S
    amplitude = measure.available_power_amplitude(pin_dbm, SOURCE_OHMS) if carrier is not None else 0.0
    gate = carrier_gate(carrier if carrier is not None else [0] * periods)
    tune_pins, gain_pins = pins()
    enable_level = vdd if enable else 0
    noise = "vnoise rf_src car dc 0\n"
    if noise_density:
        write_noise(bench.folder / "noise.txt", noise_density, stop, noise_seed + bench.corner.seed)
        noise = ("anoise %vd([rf_src car]) noise_file\n"
                 '.model noise_file filesource (file="noise.txt" amploffset=[0] amplscale=[1] timeoffset=0 '
                 "timescale=1 timerelative=false amplstep=false)\n")
    body = f"""vdd vdd 0 {vdd}
vclk clk_src 0 pulse(0 {vdd} 0 0.3n 0.3n {CLOCK_S / 2 - 0.3e-9} {CLOCK_S})
rclk clk_src clk 100
ven en_src 0 pwl(0 0 {ENABLE_S} 0 {ENABLE_S + 0.3e-9} {enable_level})
ren en_src en 100
iibias ibias 0 pwl(0 0 {ENABLE_S} 0 {ENABLE_S + 10e-9} {10e-6 if enable else 0})
{bits("tune", tune, 4, vdd)}{bits("gain", gain, 6, vdd)}vcoding coding 0 {vdd * coding}
vtrack_en track_en 0 {vdd * track_en}
vcarrier car_raw 0 sin(0 {amplitude:.6g} {CARRIER_SOURCE_HZ:.7g})
vgate gate 0 pwl({" ".join(f"{t:.6g} {v:g}" for t, v in gate)})
bcarrier car 0 v=v(car_raw)*v(gate)
{noise}rsrc rf_src rf_in {SOURCE_OHMS}
xtank lc_p lc_n 0 tank_inductor
xrx rf_in lc_p lc_n ibias clk en coding track_en {tune_pins} {gain_pins} data bit bit_valid locked
+ code0 code1 code2 code3 code4 code5 code6 code7 clip vdd 0 rx
cdata data 0 20f
cbit bit 0 20f
cbit_valid bit_valid 0 20f
clocked locked 0 20f
{CODE_LOADS}{TRAN_SOLVER}.tran {TRAN_STEP_S} {stop:.6g} 0 {max_step_s:.6g}
.control
save v(data) v(xrx.extinct) i(vdd) v(bit) v(bit_valid) v(locked) {" ".join(probes)}
run
set wr_vecnames=0
wrdata tran.dat v(data) v(xrx.extinct) i(vdd) v(bit) v(bit_valid) v(locked)
{"wrdata probes.dat " + " ".join(probes) if probes else ""}
.endc
"""
    bench.run(body, wake=wake, label="tran")
    table = ngspice.read_table(bench.folder / "tran.dat", ["data", "extinct", "idd", "bit", "bit_valid", "locked"])
    result = Transient(table["x"], table["data"], table["extinct"], -table["idd"], window_starts(periods), vdd,
                       table["bit"], table["bit_valid"], table["locked"])
    if enable:
        found = measure.crossings(result.time, result.extinct, vdd / 2, rising=False)
        if len(found) < periods or np.max(np.abs(found[:periods] - np.array(result.windows))) > WINDOW_TOLERANCE_S:
            raise measure.MeasurementError(f"the sequencer's windows open at {np.round(found[:4] * 1e6, 3)} us, "
                                           f"not at {np.round(np.array(result.windows[:4]) * 1e6, 3)} us")
    return result


def write_noise(path, density, stop, seed):
    """Seeded Gaussian samples every NOISE_STEP_S, interpolated linearly by ngspice's filesource. trrandom
    is not used: with it, ngspice stopped at the first source breakpoint with 'timestep too small'."""
    count = int(stop / NOISE_STEP_S) + 2
    sigma = measure.noise_step_sigma(density, NOISE_STEP_S, CARRIER_SOURCE_HZ)
    values = np.random.default_rng(seed).normal(0.0, sigma, count)
    times = np.arange(count) * NOISE_STEP_S
    np.savetxt(path, np.column_stack([times, values]), fmt="%.6e")


def pin_dbm(default):
    value = os.environ.get("SIGNOFF_PIN_DBM")
    return float(value) if value else default
