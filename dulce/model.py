"""Real-number model of the loop: parameters from block runs, Icarus runs and their figures."""

import atexit
import bisect
import math
import shutil
import subprocess
import tempfile
import threading
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass, field
from functools import lru_cache
from pathlib import Path

from . import cdr, measure
from .prbs import prbs7, pwl, pwl_text
from .spice import SimulationError
from .waveform import MeasureError, read_table

PERIOD = cdr.PERIOD
NOMINAL_RATE = 1 / PERIOD
WINDOW_BITS = cdr.WINDOW_BITS
WINDOW_START = cdr.WINDOW_START
RUN_END = cdr.RUN_END
PRESET_OFFSET = cdr.PRESET_OFFSET
ACQUIRE_OFFSET = 0.005
ACQUIRE_END = 3e-6
GOOD_START = 0.5
PROCESSES = 4

VCO_LEVELS = (0.5, 0.6, 0.75, 0.9, 1.05, 1.2, 1.3)
PUMP_LEVELS = (0.6, 0.9, 1.2)
CORE_LEVEL = 0.9
LAG_STEP = 0.02
LAG_AT = 30e-9
# the two frequencies of filter.sp
FILTER_LOW_HZ = 1e3
FILTER_MID_HZ = 2.5e6
PATTERN_START = 4e-9
CLOCK_PHASE = 1e-9
SETTLED = 10e-9

ROOT = Path(__file__).resolve().parents[1]
SOURCES = (ROOT / "model" / "dulce_cdr_model.sv", ROOT / "model" / "dulce_cdr_model_tb.sv")
TESTBENCH = "dulce_cdr_model_tb"
DETECTOR = "xcore.xdet_"
FIGURES = ("lock_ns", "bit_errors", "ddj_ps", "offset_ps", "vctrl_v")


COMPILED = {}
COMPILE_LOCK = threading.Lock()


class ModelError(SimulationError):
    """Icarus failed, or its output cannot be read."""


@dataclass
class Parameters:
    """Block values at one corner and trim, in volts, amperes, hertz, seconds, ohms and farads."""

    band: int
    pump_code: int
    delay_code: int
    vco: list
    pump: list
    input_delay: tuple
    data_delay: tuple
    flops: dict
    filter: tuple
    vco_lag: float

    def text(self):
        lines = [f"band {self.band}", f"pump_code {self.pump_code}", f"delay_code {self.delay_code}"]
        lines += [f"vco {level:.6f} {frequency:.9e}" for level, frequency in self.vco]
        lines += ["pump " + " ".join(f"{value:.9e}" for value in point) for point in self.pump]
        lines.append(f"input_delay {self.input_delay[0]:.9e} {self.input_delay[1]:.9e}")
        lines.append(f"data_delay {self.data_delay[0]:.9e} {self.data_delay[1]:.9e}")
        lines += [f"{name} {self.flops[name][0]:.9e} {self.flops[name][1]:.9e}" for name in ("ff1", "ff2", "ff3")]
        lines.append("filter " + " ".join(f"{value:.9e}" for value in self.filter))
        lines.append(f"vco_lag {self.vco_lag:.9e}")
        return "\n".join(lines) + "\n"

    def write(self, path):
        Path(path).write_text(self.text())

    @classmethod
    def parse(cls, text, source="parameters"):
        """Parameters from the text that text() writes. Anything missing, unknown or malformed fails."""
        counts = {"band": 1, "pump_code": 1, "delay_code": 1, "vco": 2, "pump": 4, "input_delay": 2,
                  "data_delay": 2, "ff1": 2, "ff2": 2, "ff3": 2, "filter": 3, "vco_lag": 1}
        found = {"vco": [], "pump": []}
        for number, line in enumerate(text.splitlines(), 1):
            words = line.split()
            if not words:
                continue
            key, values = words[0], words[1:]
            if key not in counts:
                raise ModelError(f"{source}:{number}: unknown parameter {key!r}")
            if len(values) != counts[key]:
                raise ModelError(f"{source}:{number}: {key} takes {counts[key]} numbers, and {len(values)} were given")
            try:
                numbers = tuple(float(value) for value in values)
            except ValueError:
                raise ModelError(f"{source}:{number}: {key} has a field that is not a number") from None
            if not all(math.isfinite(value) for value in numbers):
                raise ModelError(f"{source}:{number}: {key} has a field that is not finite")
            if key in ("vco", "pump"):
                found[key].append(numbers)
            else:
                found[key] = numbers
        missing = [key for key in counts if key not in found]
        if missing:
            raise ModelError(f"{source}: no {', '.join(missing)}")
        if len(found["vco"]) < 2 or not found["pump"]:
            raise ModelError(f"{source}: two vco points and one pump point at least are needed")
        return cls(int(found["band"][0]), int(found["pump_code"][0]), int(found["delay_code"][0]), found["vco"],
                   found["pump"], found["input_delay"], found["data_delay"],
                   {name: found[name] for name in ("ff1", "ff2", "ff3")}, found["filter"], found["vco_lag"][0])

    @classmethod
    def read(cls, path):
        path = Path(path)
        if not path.is_file():
            raise ModelError(f"{path}: no such parameter file")
        return cls.parse(path.read_text(), str(path))


# Tuning curve, as the model interpolates it

def frequency_at(parameters, level):
    """VCO frequency at a control voltage, piecewise linear and extended past the end points."""
    points = parameters.vco
    index = min(max(bisect.bisect_left([point[0] for point in points], level) - 1, 0), len(points) - 2)
    (v0, f0), (v1, f1) = points[index], points[index + 1]
    return f0 + (level - v0) * (f1 - f0) / (v1 - v0)


def vctrl_at(parameters, frequency):
    """Control voltage at which the VCO runs at a frequency, the inverse of frequency_at."""
    return level_for(parameters.vco, frequency)


def level_for(points, frequency):
    index = min(max(bisect.bisect_left([point[1] for point in points], frequency) - 1, 0), len(points) - 2)
    (v0, f0), (v1, f1) = points[index], points[index + 1]
    return v0 + (frequency - f0) * (v1 - v0) / (f1 - f0)


def nominal_vctrl(parameters):
    """Control voltage of the VCO alone at 500 MHz, from which the presets are taken."""
    return vctrl_at(parameters, NOMINAL_RATE)


# Block runs at the corner

def propagation_delays(causes, effects, longest):
    """Delay of each effect after the latest cause at or before it. Every delay must lie within longest."""
    if not effects:
        raise MeasureError("no output transition to time")
    delays = []
    for effect in effects:
        index = bisect.bisect_right(causes, effect) - 1
        if index < 0:
            raise MeasureError(f"no cause before the transition at {effect * 1e9:.4f} ns")
        delay = effect - causes[index]
        if delay > longest:
            raise MeasureError(f"the transition at {effect * 1e9:.4f} ns comes {delay * 1e12:.1f} ps after its cause")
        delays.append(delay)
    return delays


def rise_and_fall(causes, time, values, level, after, longest):
    """Mean delays of the rising and falling output transitions after a time."""
    found = []
    for direction in ("rise", "fall"):
        effects = [edge for edge in measure.crossings(time, values, level, direction) if edge > after]
        if len(effects) < 2:
            raise MeasureError(f"{len(effects)} {direction} transitions after {after * 1e9:g} ns, and 2 are needed")
        delays = propagation_delays(causes, effects, longest)
        found.append(sum(delays) / len(delays))
    return tuple(found)


def pattern_boundaries(pattern, start):
    return [start + index * PERIOD for index in range(1, len(pattern)) if pattern[index] != pattern[index - 1]]


def core_delays(conditions, codes):
    """Input buffer, data delay and clock-to-Q of the three flip-flops from one core run at the corner."""
    print("flip-flop and data-path delays at the corner", flush=True)
    pattern = [1, 1, 0, 0] * 12
    data = (f"vdata_source data_source 0 pwl({pwl_text(pwl(pattern, PERIOD, 100e-12, conditions.vdd, start=PATTERN_START))})\n"
            "rdata data_source data_in 50")
    nets = ["sample_clock", "sample_clock_b", "sample_data", "data_delayed", "q1", "q2", "q3"]
    vectors = [f"v({DETECTOR}{net})" for net in nets]
    sources = "\n".join([cdr.forced_supply(CORE_LEVEL), cdr.fast_clock_lines(CLOCK_PHASE), data])
    conditions.simulate("delay.sp", "model_delays", sources, {"delay_code": codes.delay, "pump_code": codes.pump},
                        {"detector": cdr.detector("xcore", conditions.flat)},
                        files={"bias.sp": (cdr.DECKS / "bias_block.sp").read_text()})
    table = cdr.read_probes(conditions.folder / "model_delays" / "delay.txt", vectors, conditions.flat)
    return delays_from_table(table, conditions.vdd, pattern_boundaries(pattern, PATTERN_START))


def delays_from_table(table, vdd, boundaries):
    time = table["time"]

    def wave(net):
        return table[f"v({DETECTOR}{net})"]

    def edges(net, direction="rise"):
        return measure.crossings(time, wave(net), vdd / 2, direction)

    half = PERIOD / 2
    clock, clock_b = edges("sample_clock"), edges("sample_clock_b")
    data = edges("sample_data", "both")
    return {
        "input_delay": rise_and_fall(boundaries, time, wave("sample_data"), vdd / 2, SETTLED, half),
        "data_delay": rise_and_fall(data, time, wave("data_delayed"), vdd / 2, SETTLED, half),
        "ff1": rise_and_fall(clock, time, wave("q1"), vdd / 2, SETTLED, half),
        "ff2": rise_and_fall(clock_b, time, wave("q2"), vdd / 2, SETTLED, half),
        "ff3": rise_and_fall(clock, time, wave("q3"), vdd / 2, SETTLED, half),
    }


def filter_elements(low_frequency, low_admittance, frequency, admittance):
    """R, C1 and C2 of R in series with C1, parallel with C2, from its admittance at two frequencies.

    The low frequency gives C1 + C2. At the other, the real part and the missing susceptance give
    R*C1*omega exactly."""
    total = low_admittance.imag / (2 * math.pi * low_frequency)
    omega = 2 * math.pi * frequency
    conductance = admittance.real / omega
    deficit = total - admittance.imag / omega
    if total <= 0 or conductance <= 0 or deficit <= 0:
        raise MeasureError(f"the filter admittance ({low_admittance:.4g} S, {admittance:.4g} S) is not that of R, C1 and C2")
    ratio = deficit / conductance
    c1 = conductance * (1 + ratio * ratio) / ratio
    resistance = ratio / (omega * c1)
    c2 = total - c1
    if c2 <= 0:
        raise MeasureError(f"the filter gives C2 = {c2:.4g} F")
    return resistance, c1, c2


def printed_values(log, names):
    """Values of 'name = number' lines in an ngspice log; each name must appear."""
    found = {}
    for line in log.splitlines():
        words = line.split()
        if len(words) == 3 and words[1] == "=" and words[0] in names:
            try:
                found[words[0]] = float(words[2])
            except ValueError:
                raise MeasureError(f"ngspice printed {words[0]} as {words[2]!r}") from None
    missing = [name for name in names if name not in found]
    if missing:
        raise MeasureError(f"ngspice printed no {', '.join(missing)}")
    return found


def filter_values(conditions):
    """R, C1 and C2 of dulce_filter at the corner, its test switch off."""
    print("filter elements at the corner", flush=True)
    log = conditions.simulate("filter.sp", "model_filter")
    values = printed_values(log, ["low_real", "low_imag", "mid_real", "mid_imag"])
    return filter_elements(FILTER_LOW_HZ, complex(values["low_real"], values["low_imag"]),
                           FILTER_MID_HZ, complex(values["mid_real"], values["mid_imag"]))


def vco_lag(conditions, band, level):
    """Equivalent lag of the VCO's frequency behind a small step of vctrl about a level."""
    low, high = level - LAG_STEP / 2, level + LAG_STEP / 2
    step = f"vdd vdd 0 {{vdd}}\nvforce vctrl 0 pwl(0 {low:.5f} {LAG_AT:.4e} {low:.5f} {LAG_AT + 1e-10:.4e} {high:.5f})"
    conditions.simulate("vco_step.sp", "model_vco_step", step, {"band": band})
    table = read_table(conditions.folder / "model_vco_step" / "vco_step.txt", ["v(clock_out)"])
    edges = measure.crossings(table["time"], table["v(clock_out)"], conditions.vdd / 2)
    return measure.response_lag(edges, LAG_AT + 5e-11, 8e-9, LAG_AT + 20e-9)


def measure_parameters(conditions, codes):
    """Every model parameter from block runs at the corner, at the given trim codes."""
    print(f"VCO tuning curve in band {codes.band}", flush=True)
    tuning = cdr.vco_frequencies(conditions, codes.band, VCO_LEVELS, "model_vco")
    for level in VCO_LEVELS:
        print(f"  vctrl {level} V: {tuning[level] / 1e6:.2f} MHz", flush=True)

    print(f"arm currents at pump code {codes.pump}", flush=True)
    pump = []
    for level in PUMP_LEVELS:
        currents = cdr.pump_currents(conditions, codes.pump, level, trim=False, name="model_pump")
        pump.append((level, currents["arm1"], currents["sink"], currents["arm3"]))

    points = [(level, tuning[level]) for level in VCO_LEVELS]
    centre = min(max(level_for(points, NOMINAL_RATE), VCO_LEVELS[0]), VCO_LEVELS[-1])
    lag = vco_lag(conditions, codes.band, centre)
    print(f"  VCO lag {lag * 1e9:.3f} ns about {centre:.3f} V", flush=True)

    delays = core_delays(conditions, codes)
    resistance, c1, c2 = filter_values(conditions)
    return Parameters(codes.band, codes.pump, codes.delay, [(level, tuning[level]) for level in VCO_LEVELS], pump,
                      delays["input_delay"], delays["data_delay"], {name: delays[name] for name in ("ff1", "ff2", "ff3")},
                      (resistance, c1, c2), lag)


# Icarus runs

@lru_cache(maxsize=None)
def build_folder():
    folder = Path(tempfile.mkdtemp(prefix="dulce_model_"))
    atexit.register(shutil.rmtree, folder, ignore_errors=True)
    return folder


@lru_cache(maxsize=None)
def compile_model(hogge=False):
    """The compiled testbench and model, once a process for each connection.

    Runs in a thread pool share the image, so it is compiled once, under a lock, and never rewritten."""
    hogge = bool(hogge)
    with COMPILE_LOCK:
        if hogge not in COMPILED:
            image = build_folder() / ("dulce_model_hogge.vvp" if hogge else "dulce_model.vvp")
            command = ["iverilog", "-g2012", f"-P{TESTBENCH}.HOGGE={int(hogge)}", "-o", str(image), *map(str, SOURCES)]
            done = subprocess.run(command, capture_output=True, text=True)
            if done.returncode != 0 or not image.is_file():
                raise ModelError(f"iverilog failed: {(done.stderr or done.stdout).strip()}")
            COMPILED[hogge] = image
        return COMPILED[hogge]


@dataclass
class Events:
    """What a model run logs: sampling edges, vctrl and its integral, data and retimed data."""

    rising: list = field(default_factory=list)
    areas: list = field(default_factory=list)
    transitions: list = field(default_factory=list)
    outputs: list = field(default_factory=list)
    stop: float = math.nan


def parse_events(text, source="model output"):
    events = Events()
    lines = text.splitlines()
    if not lines or not lines[0].startswith("dulce model run"):
        raise ModelError(f"{source}: not a model run")
    last = 0.0
    for number, line in enumerate(lines[1:], 2):
        words = line.split()
        try:
            tag, moment = words[0], float(words[1]) * 1e-12
            values = [float(word) for word in words[2:]]
        except (IndexError, ValueError):
            raise ModelError(f"{source}:{number}: cannot read {line!r}") from None
        wanted = {"rise": 2, "fall": 2, "data": 1, "out": 1, "done": 0}.get(tag)
        if wanted is None or len(values) != wanted or not all(map(math.isfinite, [moment, *values])):
            raise ModelError(f"{source}:{number}: cannot read {line!r}")
        if moment < last:
            raise ModelError(f"{source}:{number}: time runs backwards")
        last = moment
        if tag == "done":
            if number != len(lines):
                raise ModelError(f"{source}:{number}: lines after the end of the run")
            events.stop = moment
        elif tag in ("rise", "fall"):
            if tag == "rise":
                events.rising.append(moment)
            events.areas.append((moment, values[1]))
        elif tag == "data":
            events.transitions.append(moment)
        else:
            events.outputs.append((moment, int(values[0])))
    if math.isnan(events.stop):
        raise ModelError(f"{source}: the run did not finish")
    return events


def run(parameters, start, vctrl_initial, stop, hogge=False, force=None, step=None, folder=None, lead=cdr.LEAD,
        rotation=0):
    """One model run with PRBS7 data whose bit boundaries lie start UI after the sampling grid.

    force holds vctrl at a level through the test pin, and step = (time, UI) delays the data from a time."""
    settings = {"dulce_vctrl_initial": f"{vctrl_initial:.9f}", "start": f"{start:.9f}", "stop": f"{stop:.9e}",
                "lead": f"{lead:.9e}", "rotation": rotation,
                "band": parameters.band, "pump_code": parameters.pump_code, "delay_code": parameters.delay_code}
    if force is not None:
        settings["force"] = f"{force:.9f}"
    if step is not None:
        settings["step_at"], settings["step"] = f"{step[0]:.9e}", f"{step[1]:.9f}"
    with tempfile.TemporaryDirectory(prefix="dulce_run_") as scratch:
        folder = Path(folder or scratch)
        folder.mkdir(parents=True, exist_ok=True)
        parameters.write(folder / "parameters.txt")
        return execute(folder / "parameters.txt", folder / "events.txt", settings, hogge)


def execute(parameter_file, output, settings, hogge=False):
    """Run the compiled testbench with a parameter file and plusargs, and read its events."""
    image = compile_model(hogge)
    command = ["vvp", "-n", str(image), f"+dulce_parameters={parameter_file}", f"+output={output}"]
    command += [f"+{name}={value}" for name, value in settings.items()]
    done = subprocess.run(command, capture_output=True, text=True)
    log = done.stdout + done.stderr
    bad = [line.strip() for line in log.splitlines() if any(word in line for word in ("FATAL", "ERROR", "error", "warning"))]
    if done.returncode != 0 or bad:
        raise ModelError(f"vvp: {bad[0] if bad else f'exit code {done.returncode}'}")
    output = Path(output)
    if not output.is_file():
        raise ModelError(f"vvp wrote no {output}")
    return parse_events(output.read_text(), str(output))


# Figures of a run, measured as the loop bench measures the transistors

def level_at(changes, moment):
    """The level of a logged signal at a moment, from its (time, level) changes."""
    index = bisect.bisect_right([time for time, _ in changes], moment) - 1
    if index < 0:
        raise MeasureError(f"no retimed data before {moment * 1e9:.4f} ns")
    return changes[index][1]


def mean_from_area(areas, start, stop):
    """Mean of a signal between two times from samples of its running integral."""
    times = [time for time, _ in areas]
    if not areas or not times[0] <= start < stop <= times[-1]:
        raise MeasureError(f"averaging window {start * 1e9:g} to {stop * 1e9:g} ns lies outside the run")
    values = [area for _, area in areas]
    low, high = measure.sample(times, values, [start, stop])
    return (high - low) / (stop - start)


def figures(events, window_start=WINDOW_START):
    """Lock, errors, jitter, offset and mean vctrl. A figure that cannot be measured is nan."""
    window = measure.window_edges(events.rising, window_start, WINDOW_BITS, PERIOD)
    found = dict.fromkeys(FIGURES, math.nan)
    reasons = {}

    def take(name, compute):
        try:
            found[name] = compute()
        except MeasureError as error:
            reasons[name] = str(error)

    reference = measure.mean_phase(window, PERIOD)
    stop = window[-1] + PERIOD / 2
    take("lock_ns", lambda: measure.lock_time(events.rising, reference, window[-1], PERIOD) * 1e9)
    take("bit_errors", lambda: measure.bit_errors([level_at(events.outputs, edge + PERIOD / 2) for edge in window],
                                                  prbs7(WINDOW_BITS)))
    take("ddj_ps", lambda: measure.peak_to_peak(window, PERIOD) * 1e12)
    take("offset_ps", lambda: measure.bit_centre_offset(window, events.transitions, PERIOD) * 1e12)
    take("vctrl_v", lambda: mean_from_area(events.areas, window[0], stop))
    found["reasons"] = reasons
    return found


def simulate(parameters, start, preset_offset, hogge=False, stop=RUN_END, window_start=WINDOW_START, rotation=0):
    """Figures of one run with vctrl and C1 preset off the nominal control voltage."""
    events = run(parameters, start, nominal_vctrl(parameters) + preset_offset, stop, hogge, rotation=rotation)
    return figures(events, window_start)


def unmeasured(error):
    return dict.fromkeys(FIGURES, math.nan) | {"reasons": {"window": str(error)}}


@dataclass
class Outcome:
    start: float
    preset_offset: float
    figures: dict


def start_sweep(parameters, count=32, offsets=(PRESET_OFFSET, -PRESET_OFFSET), hogge=False, processes=PROCESSES):
    """Figures at count starts over one UI for each preset offset, in a fixed order."""
    compile_model(hogge)
    jobs = [(index / count, offset) for offset in offsets for index in range(count)]

    def one(job):
        start, offset = job
        try:
            return Outcome(start, offset, simulate(parameters, start, offset, hogge))
        except MeasureError as error:
            return Outcome(start, offset, unmeasured(error))

    with ThreadPoolExecutor(max_workers=processes) as pool:
        return list(pool.map(one, jobs))


def worst(outcomes, name, magnitude=False):
    """The largest figure, or its largest magnitude, and the outcome that gave it (the first of equals).

    A figure missing from any outcome makes the worst nan, with that outcome."""
    if not outcomes:
        raise MeasureError(f"no outcome to take the worst {name} from")
    chosen = None
    for outcome in outcomes:
        value = outcome.figures[name]
        if math.isnan(value):
            return math.nan, outcome
        value = abs(value) if magnitude else value
        if chosen is None or value > chosen[0]:
            chosen = (value, outcome)
    return chosen


def locked_vctrl(parameters, start=GOOD_START):
    """Mean vctrl over the window of a run from a start with the clock at bit centre."""
    value = simulate(parameters, start, PRESET_OFFSET)["vctrl_v"]
    if math.isnan(value):
        raise MeasureError("the model gives no mean control voltage")
    return value


def acquisition(parameters, starts, offset=ACQUIRE_OFFSET, stop=ACQUIRE_END, processes=PROCESSES):
    """Lock time from vctrl preset where the VCO runs offset above and below 500 MHz.

    starts maps the sign of the offset (+1 or -1) to the start to run it from."""
    compile_model()
    window_start = stop - (WINDOW_BITS + 4) * PERIOD

    def one(sign):
        preset = vctrl_at(parameters, NOMINAL_RATE * (1 + sign * offset))
        events = run(parameters, starts[sign], preset, stop)
        try:
            return figures(events, window_start)["lock_ns"]
        except MeasureError:
            return math.nan

    signs = sorted(starts, reverse=True)
    with ThreadPoolExecutor(max_workers=min(processes, len(signs))) as pool:
        return dict(zip(signs, pool.map(one, signs)))


def edge_rate(edges, after=0.0, cycles=10):
    """Mean frequency of a list of rising edges after a start time."""
    edges = [edge for edge in edges if edge >= after]
    if len(edges) < cycles + 1:
        raise MeasureError(f"{len(edges)} sampling edges after {after * 1e9:g} ns, and {cycles + 1} are needed")
    return (len(edges) - 1) / (edges[-1] - edges[0])


def vco_frequency(parameters, level, stop=100e-9):
    """Frequency of the model's sampling clock with vctrl forced through the test pin."""
    return edge_rate(run(parameters, 0.0, level, stop, force=level).rising)
