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

from . import cdr, measure, packet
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
LAG_STEP = 0.02
LAG_AT = 30e-9
# the two frequencies of filter.sp
FILTER_LOW_HZ = 1e3
FILTER_MID_HZ = 2.5e6
PATTERN_START = 4e-9
CLOCK_PHASE = 1e-9
SETTLED = 10e-9
# the 0-100% edge of the bench's data source
SOURCE_EDGE = 100e-12
SKEW_START = 8e-9
PACKET_LEAD = 4e-9
GATES = {"xor1": ("q1", "data_delayed"), "xor2": ("q1", "q2"), "xor3": ("q3", "q2")}

ROOT = Path(__file__).resolve().parents[1]
SOURCES = (ROOT / "model" / "dulce_cdr_model.sv", ROOT / "model" / "dulce_cdr_model_tb.sv")
TESTBENCH = "dulce_cdr_model_tb"
DETECTOR = "xcore.xdet_"
FIGURES = ("lock_ns", "bit_errors", "ddj_ps", "floor_ps", "offset_ps", "vctrl_v")


COMPILED = {}
COMPILE_LOCK = threading.Lock()


class ModelError(SimulationError):
    """Icarus failed, or its output cannot be read."""


@dataclass
class Parameters:
    """Block values at one corner and trim, in volts, amperes, hertz, seconds, ohms and farads.

    clock_buffers maps clock and clock_b to (rise, fall), gates maps xor1 to xor3 to their delays from
    input a and from input b, each for a rising and a falling input (a_rise, a_fall, b_rise, b_fall), and
    arms maps source and sink to their delays from the XOR output to the current edge (on after a rising
    input, on after a falling one, off after a rising one, off after a falling one)."""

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
    clock_buffers: dict
    clock_skew: float
    gates: dict
    arms: dict

    def text(self):
        def numbers(values):
            return " ".join(f"{value:.9e}" for value in values)

        lines = [f"band {self.band}", f"pump_code {self.pump_code}", f"delay_code {self.delay_code}"]
        lines += [f"vco {level:.6f} {frequency:.9e}" for level, frequency in self.vco]
        lines += ["pump " + numbers(point) for point in self.pump]
        lines.append("input_delay " + numbers(self.input_delay))
        lines.append("data_delay " + numbers(self.data_delay))
        lines += [f"{name}_buffer " + numbers(self.clock_buffers[name]) for name in ("clock", "clock_b")]
        lines.append(f"clock_skew {self.clock_skew:.9e}")
        lines += [f"{name} " + numbers(self.flops[name]) for name in ("ff1", "ff2", "ff3")]
        lines += [f"{name} " + numbers(self.gates[name]) for name in GATES]
        lines += [f"{name}_arm " + numbers(self.arms[name]) for name in ("source", "sink")]
        lines.append("filter " + numbers(self.filter))
        lines.append(f"vco_lag {self.vco_lag:.9e}")
        return "\n".join(lines) + "\n"

    def write(self, path):
        Path(path).write_text(self.text())

    @classmethod
    def parse(cls, text, source="parameters"):
        """Parameters from the text that text() writes. Anything missing, unknown or malformed fails."""
        counts = {"band": 1, "pump_code": 1, "delay_code": 1, "vco": 2, "pump": 4, "input_delay": 2,
                  "data_delay": 2, "clock_buffer": 2, "clock_b_buffer": 2, "clock_skew": 1, "ff1": 2, "ff2": 2,
                  "ff3": 2, "xor1": 4, "xor2": 4, "xor3": 4, "source_arm": 4, "sink_arm": 4, "filter": 3,
                  "vco_lag": 1}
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
                   {name: found[name] for name in ("ff1", "ff2", "ff3")}, found["filter"], found["vco_lag"][0],
                   {name: found[f"{name}_buffer"] for name in ("clock", "clock_b")}, found["clock_skew"][0],
                   {name: found[name] for name in GATES}, {name: found[f"{name}_arm"] for name in ("source", "sink")})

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


def pump_at(points, level, index):
    """One column of the pump table at a control voltage, interpolated as the model does."""
    points = sorted(points)
    if len(points) == 1 or level <= points[0][0]:
        return points[0][index]
    if level >= points[-1][0]:
        return points[-1][index]
    position = bisect.bisect_right([point[0] for point in points], level) - 1
    low, high = points[position], points[position + 1]
    return low[index] + (level - low[0]) / (high[0] - low[0]) * (high[index] - low[index])


def arm_current(points, level):
    """Mean of the two source arms at a control voltage, interpolated in the pump table as the model does."""
    return (pump_at(points, level, 1) + pump_at(points, level, 3)) / 2


def arm_currents(points, level):
    """Currents of arm1, the sink and arm3 at a control voltage, as the model takes them."""
    return tuple(pump_at(points, level, index) for index in (1, 2, 3))


def gate_outputs(time, true, inverted, level, longest=PERIOD / 4):
    """Switching times of a gate with true and inverted outputs, each the mean of the two crossings of level.

    Returns the times at which the true output rises and those at which it falls."""
    found = {"rise": [], "fall": []}
    for direction, opposite in (("rise", "fall"), ("fall", "rise")):
        partners = measure.crossings(time, inverted, level, opposite)
        for moment in measure.crossings(time, true, level, direction):
            if not partners:
                raise MeasureError("the inverted output never switches")
            partner = min(partners, key=lambda other: abs(other - moment))
            if abs(partner - moment) > longest:
                raise MeasureError(f"the inverted output does not follow the edge at {moment * 1e9:.4f} ns")
            found[direction].append((moment + partner) / 2)
    return found["rise"], found["fall"]


def gate_delays(a, b, outputs, longest):
    """Mean delays of a gate's output from input a and from input b, for a rising and a falling input.

    a and b are (rising, falling) edge lists. Each output is put down to the latest input edge before it."""
    causes = [(edge, key) for key, edges in (("a_rise", a[0]), ("a_fall", a[1]), ("b_rise", b[0]), ("b_fall", b[1]))
              for edge in edges]
    causes.sort()
    times = [edge for edge, _ in causes]
    delays = {"a_rise": [], "a_fall": [], "b_rise": [], "b_fall": []}
    for output in outputs:
        index = bisect.bisect_right(times, output) - 1
        if index < 0:
            raise MeasureError(f"no input edge before the output at {output * 1e9:.4f} ns")
        edge, key = causes[index]
        if output - edge > longest:
            raise MeasureError(f"the output at {output * 1e9:.4f} ns comes {(output - edge) * 1e12:.1f} ps after its input")
        delays[key].append(output - edge)
    for key, values in delays.items():
        if len(values) < 2:
            raise MeasureError(f"{len(values)} outputs follow input {key.replace('_', ' ')}, and 2 are needed")
    return tuple(sum(values) / len(values) for values in delays.values())


def nearest(edges, moment, longest=PERIOD / 2):
    if not edges:
        raise MeasureError("no XOR output edge")
    found = min(edges, key=lambda edge: abs(edge - moment))
    if abs(found - moment) > longest:
        raise MeasureError(f"no XOR output edge within {longest * 1e12:.0f} ps of the current edge at {moment * 1e9:.4f} ns")
    return found


def arm_delays(grouped, outputs):
    """Turn-on and turn-off of the source and sink arms, from the XOR outputs to the current edges.

    found maps the direction of the data transitions (rise or fall) to their packets. Every XOR input
    edge in a packet goes the data's way, so each delay is kept for both. The source arms' come from B0
    (arm1 on) and B3 (arm3 off). B1 joins arm1 turning off with the sink turning on, and B2 the sink
    turning off with arm3 turning on, each weighted by its own step, so the sink's follow from them once
    the source arms' are known."""
    def mean(values):
        return sum(values) / len(values)

    delays = {}
    for direction in ("rise", "fall"):
        group = grouped[direction]
        if not group:
            raise MeasureError(f"no packet of a {direction} in the data")
        source_on = mean([found.times[0] - nearest(outputs["xor1"][0], found.times[0]) for found in group])
        source_off = mean([found.times[3] - nearest(outputs["xor3"][1], found.times[3]) for found in group])
        sink_on, sink_off = [], []
        for found in group:
            first, sink, third = found.levels
            if first <= 0 or third <= 0 or sink >= 0:
                raise MeasureError(f"the packet's levels {', '.join(f'{level * 1e6:.2f}' for level in found.levels)} "
                                   "uA are not those of +I, -2I and +I")
            arm1_off = nearest(outputs["xor1"][1], found.times[1]) + source_off
            arm3_on = nearest(outputs["xor3"][0], found.times[2]) + source_on
            turned_on = (found.times[1] * (first - sink) - first * arm1_off) / -sink
            turned_off = (found.times[2] * (third - sink) - third * arm3_on) / -sink
            sink_on.append(turned_on - nearest(outputs["xor2"][0], found.times[1]))
            sink_off.append(turned_off - nearest(outputs["xor2"][1], found.times[2]))
        delays[direction] = {"source": (source_on, source_off), "sink": (mean(sink_on), mean(sink_off))}
    return {name: (delays["rise"][name][0], delays["fall"][name][0], delays["rise"][name][1], delays["fall"][name][1])
            for name in ("source", "sink")}


def timing_from_table(table, vdd, transitions, currents):
    """Every detector delay from a packet run, keyed as cdr.PACKET_NETS names its waveforms.

    transitions are the middles of the data source's edges, and currents those of arm1, the sink and
    arm3 at the run's level, between which the current edges are taken as charge-equivalent steps."""
    arm = (currents[0] + currents[2]) / 2
    time, level, half = table["time"], vdd / 2, PERIOD / 2

    def wave(net):
        return table[f"v(xcore.xdet_{net})"]

    def edges(name, direction="both"):
        return measure.crossings(time, table[name], level, direction)

    def inputs(net):
        return tuple([edge for edge in edges(f"v(xcore.xdet_{net})", direction) if edge > SETTLED]
                     for direction in ("rise", "fall"))

    sample_data = edges("v(xcore.xdet_sample_data)")
    found = {
        "input_delay": rise_and_fall([moment - SOURCE_EDGE / 2 for moment in transitions], time, wave("sample_data"),
                                     level, SETTLED, half),
        "data_delay": rise_and_fall(sample_data, time, wave("data_delayed"), level, SETTLED, half),
        "clock_buffer": rise_and_fall(edges("v(clock)"), time, wave("sample_clock"), level, SETTLED, half),
        "clock_b_buffer": rise_and_fall(edges("v(clock_b)"), time, wave("sample_clock_b"), level, SETTLED, half),
        "ff1": rise_and_fall(edges("v(xcore.xdet_sample_clock)", "rise"), time, wave("q1"), level, SETTLED, half),
        "ff2": rise_and_fall(edges("v(xcore.xdet_sample_clock_b)", "rise"), time, wave("q2"), level, SETTLED, half),
        "ff3": rise_and_fall(edges("v(xcore.xdet_sample_clock)", "rise"), time, wave("q3"), level, SETTLED, half),
    }

    # XOR outputs, each the mean of its true and inverted crossings
    outputs = {}
    for name, (a, b) in GATES.items():
        rising, falling = gate_outputs(time, table[f"v(xcore.{name})"], table[f"v(xcore.{name}_b)"], level)
        outputs[name] = ([edge for edge in rising if edge > SETTLED], [edge for edge in falling if edge > SETTLED])
        found[name] = gate_delays(inputs(a), inputs(b), sorted(outputs[name][0] + outputs[name][1]), half)

    # arms, from the packets' current edges, each packet put down to the direction of its data
    kept = [moment for moment in transitions if moment > SETTLED]
    rising = [value > level for value in measure.sample(time, wave("sample_data"), [moment + half for moment in kept])]
    found_packets = packet.measure_packets(time, table["i(vforce)"], kept, rising, edges("v(xcore.xdet_sample_clock)", "rise"),
                                           arm, currents=currents)
    found |= arm_delays({"rise": [item for item in found_packets if item.rising],
                         "fall": [item for item in found_packets if not item.rising]}, outputs)
    return found


def detector_timing(conditions, codes, level, currents, phase=CLOCK_PHASE):
    """Buffer, flip-flop, XOR and arm delays of the detector from one packet run of the core at the corner."""
    print(f"detector timing from a packet run at vctrl {level:.4f} V", flush=True)
    table = cdr.packet_run(conditions, "model_packet", level, phase, codes)
    found = timing_from_table(table, conditions.vdd, cdr.packet_transitions(), currents)
    for name, values in found.items():
        print(f"  {name}: {', '.join(f'{value * 1e12:.1f}' for value in values)} ps", flush=True)
    return found


def clock_skew(conditions, band, level):
    """Skew of clock_b against clock at the VCO's outputs, with vctrl forced at a level."""
    conditions.simulate("vco.sp", "model_vco_clocks", cdr.forced_supply(level), {"band": band})
    table = read_table(conditions.folder / "model_vco_clocks" / "vco.txt", ["v(clock)", "v(clock_b)"])
    skew = measure.half_period_error(table["time"], table["v(clock)"], table["v(clock_b)"], conditions.vdd / 2,
                                     start=SKEW_START)
    print(f"  clock_b skew {skew * 1e12:+.2f} ps at {level:.4f} V", flush=True)
    return skew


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


def measure_parameters(conditions, codes, timing=None):
    """Every model parameter from block runs at the corner, at the given trim codes.

    timing, from timing_from_table, stands in for the detector's own packet run where a bench has made one."""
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

    skew = clock_skew(conditions, codes.band, centre)
    if timing is None:
        timing = detector_timing(conditions, codes, centre, arm_currents(pump, centre))
    resistance, c1, c2 = filter_values(conditions)
    return Parameters(codes.band, codes.pump, codes.delay, points, pump, timing["input_delay"], timing["data_delay"],
                      {name: timing[name] for name in ("ff1", "ff2", "ff3")}, (resistance, c1, c2), lag,
                      {name: timing[f"{name}_buffer"] for name in ("clock", "clock_b")}, skew,
                      {name: timing[name] for name in GATES}, {name: timing[name] for name in ("source", "sink")})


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
    """What a model run logs: sampling edges, vctrl and its integral, data, retimed data and, if asked
    for, each change of the pump current."""

    rising: list = field(default_factory=list)
    areas: list = field(default_factory=list)
    transitions: list = field(default_factory=list)
    data_levels: list = field(default_factory=list)
    outputs: list = field(default_factory=list)
    pump: list = field(default_factory=list)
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
        wanted = {"rise": 2, "fall": 2, "data": 1, "out": 1, "pump": 1, "done": 0}.get(tag)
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
            events.data_levels.append(int(values[0]))
        elif tag == "pump":
            events.pump.append((moment, values[0]))
        else:
            events.outputs.append((moment, int(values[0])))
    if math.isnan(events.stop):
        raise ModelError(f"{source}: the run did not finish")
    return events


def run(parameters, start, vctrl_initial, stop, hogge=False, force=None, step=None, folder=None, lead=cdr.LEAD,
        rotation=0, pattern=None, pump=False):
    """One model run with PRBS7 data whose bit boundaries lie start UI after the sampling grid.

    force holds vctrl at a level through the test pin, step = (time, UI) delays the data from a time,
    pattern (bits such as "11110000") repeats in place of PRBS7, and pump logs the pump current."""
    settings = {"dulce_vctrl_initial": f"{vctrl_initial:.9f}", "start": f"{start:.9f}", "stop": f"{stop:.9e}",
                "lead": f"{lead:.9e}", "rotation": rotation,
                "band": parameters.band, "pump_code": parameters.pump_code, "delay_code": parameters.delay_code}
    if force is not None:
        settings["force"] = f"{force:.9f}"
    if pattern is not None:
        settings["pattern"] = pattern
    if pump:
        settings["pump_log"] = 1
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
    take("floor_ps", lambda: measure.peak_to_peak(window[-cdr.FLOOR_BITS:], PERIOD) * 1e12)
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


# Packets of isolated transitions, as cdr.packet_run gives them for the transistors

@dataclass
class PacketRun:
    """Pump current of a packet run as a step waveform, with its data transitions, whether each rises,
    and the sampling edges."""

    start: float
    time: list
    current: list
    transitions: list
    rising: list
    edges: list


def step_waveform(changes, stop):
    """Time and value lists of a signal that starts at zero and steps at each (time, value) change."""
    time, values = [0.0], [0.0]
    for moment, value in changes:
        time += [moment, moment]
        values += [values[-1], value]
    time.append(stop)
    values.append(values[-1])
    return time, values


def packet_run(parameters, start, level, folder=None):
    """One model run of 11110000 repeated with vctrl forced at a level and its pump current logged."""
    pattern = "".join(map(str, cdr.PACKET_PATTERN))
    end = PACKET_LEAD + (start + len(pattern) * cdr.PACKET_CYCLES) * PERIOD
    events = run(parameters, start, level, end + 2 * PERIOD, force=level, folder=folder, lead=PACKET_LEAD,
                 pattern=pattern, pump=True)
    time, current = step_waveform(events.pump, events.stop)

    # the pattern's first bit is set at time zero, and the bits after the last cycle leave no whole packet
    kept = [(moment, level == 1) for moment, level in zip(events.transitions, events.data_levels)
            if PACKET_LEAD < moment < end]
    return PacketRun(start, time, current, [moment for moment, _ in kept], [rising for _, rising in kept], events.rising)


def packet_waveform(parameters, start, level, null=True):
    """The model's packets with vctrl forced at a level and data 11110000 whose bit boundaries lie start UI
    after the sampling grid.

    The VCO runs at the model's own frequency for the level, so the grid stays put only near the nominal
    control voltage. With null set, a second run moves the data by the mean packet charge over the source
    arm current, which puts the clock where that charge is zero, as the transistor packet runs do."""
    found = packet_run(parameters, start, level)
    if not found.transitions:
        raise MeasureError("the model's packet run logged no data transition")
    if not null:
        return found
    arm = arm_current(parameters.pump, level)
    charge = sum(item.charge for item in model_packets(found, parameters, level)) / len(found.transitions)
    return packet_run(parameters, start + charge / arm / PERIOD, level)


def model_packets(found, parameters, level, arm=None):
    """The packets of a model packet run at a level, measured as the transistors' are, with the model's own
    arm currents between the edges. arm scales the area, and defaults to the model's source arm current."""
    currents = arm_currents(parameters.pump, level)
    arm = arm or (currents[0] + currents[2]) / 2
    return packet.measure_packets(found.time, found.current, found.transitions, found.rising, found.edges, arm,
                                  currents=currents)
