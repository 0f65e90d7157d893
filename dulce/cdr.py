"""Trim searches and whole-loop runs of the CDR."""

import math
import os
import re
import shutil
import subprocess
from dataclasses import dataclass, field
from pathlib import Path

from . import measure, spice
from .prbs import prbs7, pwl, pwl_text
from .waveform import MeasureError, read_table

PERIOD = 2e-9
TRIM_VDD = 1.8
TRIM_TEMP = 27.0
NOMINAL_CODE = 8
WINDOW_START = 300e-9
WINDOW_BITS = 127
FLOOR_BITS = 64
RUN_END = 570e-9
PRESET_OFFSET = 0.010

# The data stays idle for LEAD after the start, so that the VCO starts up as in the start-phase run.
LEAD = 16e-9

ROOT = Path(__file__).resolve().parents[1]
DECKS = ROOT / "benches" / "decks"

# Probes in the core are named as in its extracted netlist, which is flat: the detector's net xdet/n is xdet_n.
CLOCK_NODE = "xcdr.xcore.xdet_sample_clock"
DATA_NODE = "xcdr.xcore.xdet_sample_data"


@dataclass
class Conditions:
    """Supply, temperature and files of one corner."""

    vdd: float
    temp: float
    folder: Path
    header: str = ""
    netlist: str = ""
    flat: bool = True
    bench_bias: float = 0.0

    @classmethod
    def from_environment(cls):
        netlist = spice.environment("SIGNOFF_NETLIST")
        return cls(float(spice.environment("SIGNOFF_VDD")), float(spice.environment("SIGNOFF_TEMP")),
                   Path(spice.environment("SIGNOFF_DIR")), spice.environment("SIGNOFF_HEADER"), netlist,
                   flat_core(netlist))

    # Sources whose values change from run to run are written into the settings with their numbers in
    # place, and they are the first elements of every deck. A number passed through .param reaches ngspice
    # up to one bit away from the same number written in place, and the element order sets the node
    # numbering and so the solver's rounding. Either change moved the VCO's frequency at 0.6 V by 0.015%.
    def settings(self, name, sources="", parameters=None, variables=None, trim=False):
        """The file that every deck includes first: header, netlist, the trim's supply and temperature,
        codes as .param values, control variables and the run's own sources."""
        lines = [f"* {name}", f'.include "{self.header}"', f'.include "{self.netlist}"']
        if trim:
            lines += [f".param vdd={TRIM_VDD}", f".temp {TRIM_TEMP}"]
        if parameters:
            lines.append(".param " + " ".join(f"{key}={value}" for key, value in parameters.items()))
        if variables:
            lines += [".control", *(f"set {key} = {value}" for key, value in variables.items()), ".endc"]
        if sources:
            lines.append(sources)
        return "\n".join(lines) + "\n"

    def prepare(self, deck, name, sources="", parameters=None, variables=None, trim=False, folder=None, files=None):
        """Copy a deck of benches/decks into the run's own folder, beside its settings and the files it includes."""
        folder = Path(folder or self.folder / name)
        folder.mkdir(parents=True, exist_ok=True)
        shutil.copyfile(DECKS / deck, folder / deck)
        (folder / "settings.sp").write_text(self.settings(name, sources, parameters, variables, trim))
        for file, content in (files or {}).items():
            (folder / file).write_text(content)
        return folder

    def simulate(self, deck, name, sources="", parameters=None, variables=None, trim=False, folder=None, files=None):
        """Run a deck at the corner, or at 1.8 V and 27 C of the same process for a trim search, and return its log."""
        folder = self.prepare(deck, name, sources, parameters, variables, trim, folder, files)
        print(f"  ngspice {name}/{deck}", flush=True)
        done = subprocess.run(["ngspice", "-b", deck], cwd=folder, capture_output=True, text=True)
        log = done.stdout + done.stderr
        (folder / f"{Path(deck).stem}.log").write_text(log)
        bad = [line.strip() for line in log.splitlines() if spice.ERRORS.search(line) and "measure" not in line.lower()]
        if done.returncode != 0 or bad:
            raise spice.SimulationError(f"{folder / deck}: {bad[0] if bad else f'exit code {done.returncode}'}")
        return log


def flat_core(netlist):
    """Whether the netlist holds dulce_core as extracted, with no detector instance inside."""
    text = Path(netlist).read_text().lower()
    core = re.search(r"^\.subckt dulce_core\s(.*?)^\.ends", text, re.M | re.S)
    if not core:
        raise spice.SimulationError(f"{netlist} holds no dulce_core")
    return not re.search(r"^xdet\s", core[1], re.M)


def simulated(names, flat):
    """Probe names as ngspice knows them. A core simulated from its schematic keeps xdet and xpump as instances."""
    if flat:
        return names
    return [name.replace("xcore.xdet_", "xcore.xdet.").replace("xcore.xpump_", "xcore.xpump.") for name in names]


def detector(core, flat):
    """Prefix of the detector's nets in the core instance at core, as ngspice names them."""
    return simulated([f"{core}.xdet_"], flat)[0]


def forced_supply(level):
    """Supply and forced vctrl, the first sources of the core and VCO decks."""
    return f"vdd vdd 0 {{vdd}}\nvforce vctrl 0 {level}"


def core_bias(conditions):
    """Parameters and bias.sp of the core decks: the bias block, or bench sources of bench_bias amperes."""
    if conditions.bench_bias:
        return {"bench_bias": f"{conditions.bench_bias:g}"}, {"bias.sp": (DECKS / "bias_sources.sp").read_text()}
    return {}, {"bias.sp": (DECKS / "bias_block.sp").read_text()}


def read_probes(path, names, flat):
    """A table written under the simulated names of the probes, keyed by the names given."""
    return dict(zip(["time", *names], read_table(path, simulated(names, flat)).values()))


@dataclass
class Codes:
    band: int = 0
    pump: int = NOMINAL_CODE
    delay: int = NOMINAL_CODE
    notes: dict = field(default_factory=dict)


def search_code(evaluate, rising, codes=16, known=None):
    """The code nearest the zero of a monotonic figure, by bisection. Returns (code, {code: figure}).

    Figures already measured can be passed in known. Where the zero lies outside the range, the end code
    nearest it is returned."""
    found = dict(known or {})

    def figure(code):
        if code not in found:
            found[code] = evaluate(code)
        return found[code]

    def past(code):
        return figure(code) >= 0 if rising else figure(code) <= 0

    # first code at or past the zero
    low, high = 0, codes
    while low < high:
        middle = (low + high) // 2
        if past(middle):
            high = middle
        else:
            low = middle + 1
    if low == codes:
        print(f"  no code reaches the zero: code {codes - 1} is the nearest", flush=True)
        return codes - 1, found
    if low == 0:
        print("  every code is past the zero: code 0 is the nearest", flush=True)
        return 0, found
    return min((low - 1, low), key=lambda code: abs(figure(code))), found


# Trim step 1: band nearest 500 MHz at 0.9 V

def nearest_band(frequencies):
    """The band whose frequency is nearest 500 MHz."""
    return min(frequencies, key=lambda band: abs(frequencies[band] - 500e6))


def band_search(conditions):
    """The band whose clock_out is nearest 500 MHz with vctrl forced to 0.9 V, at 1.8 V and 27 C.

    The VCO runs with its bias and its clock loads alone, because the whole CDR costs ten times the
    CPU for the same frequency: the core sees only the VCO's buffered outputs."""
    print("band search at 1.8 V, 27 C, vctrl 0.9 V", flush=True)
    frequencies = {}
    for band in range(4):
        frequencies[band] = vco_frequencies(conditions, band, (0.9,), f"band_{band}", trim=True)[0.9]
        print(f"  band {band}: {frequencies[band] / 1e6:.1f} MHz", flush=True)
    return nearest_band(frequencies), frequencies


# Trim step 2: sink against sources, one arm at a time

# Times of pump.sp, which must agree with it. The transition comes at the first falling clock edge. The
# operating point has already settled the bias and the dump node, and a later start gave the same
# currents within 0.01%.
TRANSITION = 10e-9
ARM_WINDOWS = {"idle": (-8e-9, -2e-9), "arm1": (2e-9, 8e-9), "sink": (12e-9, 18e-9), "arm3": (22e-9, 28e-9)}
PUMP_RUN = 40e-9


def arm_currents(table):
    """Mean current into vctrl while each arm is on alone, less the idle current before the transition."""
    means = {name: measure.mean(table["time"], table["i(vforce)"], TRANSITION + start, TRANSITION + stop)
             for name, (start, stop) in ARM_WINDOWS.items()}
    idle = means.pop("idle")
    return {name: value - idle for name, value in means.items()}


def ratios(currents):
    """Sink over each source arm, as magnitudes."""
    for name in ("arm1", "arm3"):
        if currents[name] <= 0:
            raise MeasureError(f"{name} sources no current into vctrl ({currents[name] * 1e6:.3g} uA)")
    if currents["sink"] >= 0:
        raise MeasureError(f"the sink draws no current from vctrl ({currents['sink'] * 1e6:.3g} uA)")
    return {name: -currents["sink"] / currents[name] for name in ("arm1", "arm3")}


def mean_ratio(currents):
    """Sink over the mean of the two source arms."""
    return -currents["sink"] / ((currents["arm1"] + currents["arm3"]) / 2)


MEASURED = {}


def pump_currents(conditions, code, level, trim=True, name="pump"):
    """Arm currents at one pump code and vctrl level.

    At 1.8 V and 27 C a corner run is the same deck as a trim run, so a point already measured is reused."""
    supply, temperature = (TRIM_VDD, TRIM_TEMP) if trim else (conditions.vdd, conditions.temp)
    key = (str(conditions.folder), code, level, supply, temperature)
    if key in MEASURED:
        label, currents = MEASURED[key]
        print(f"  pump code {code:2d} at {level} V: the same deck as {label}", flush=True)
        return currents

    label = f"{name}_{code}_{level}"
    bias, files = core_bias(conditions)
    conditions.simulate("pump.sp", label, forced_supply(level), {"delay_code": NOMINAL_CODE, "pump_code": code} | bias,
                        trim=trim, files=files)
    currents = arm_currents(read_table(conditions.folder / label / "pump.txt", ["i(vforce)"]))
    print(f"  pump code {code:2d} at {level} V: sink over sources {mean_ratio(currents):.4f}", flush=True)
    MEASURED[key] = (label, currents)
    return currents


def interpolated_code(ratios, target=2.0, codes=16):
    """The code nearest the target ratio, interpolated between two measured codes, and the ratio step a code.

    The line holds because every trim unit is the same device."""
    (low, low_ratio), (high, high_ratio) = sorted(ratios.items())
    step = (high_ratio - low_ratio) / (high - low)
    if step <= 0:
        raise MeasureError(f"the sink does not grow with the code (ratio {low_ratio:.4f} at code {low}, "
                           f"{high_ratio:.4f} at code {high})")
    return min(codes - 1, max(0, round(low + (target - low_ratio) / step))), step


def pump_search(conditions):
    """The pump code whose sink is nearest twice the mean source, at 1.8 V, 27 C and vctrl 0.9 V.

    Codes 1000 and 0000 give the ratio step, the code is interpolated, and a code not yet run is checked."""
    print("pump search at 1.8 V, 27 C, vctrl 0.9 V", flush=True)
    measured = {code: pump_currents(conditions, code, 0.9) for code in (NOMINAL_CODE, 0)}
    code, step = interpolated_code({found: mean_ratio(currents) for found, currents in measured.items()})
    if code not in measured:
        measured[code] = pump_currents(conditions, code, 0.9)

    # step once where the check lies nearer the next code than this one
    error = mean_ratio(measured[code]) - 2.0
    neighbour = code - 1 if error > 0 else code + 1
    if abs(error) > 0.5 * step and 0 <= neighbour <= 15 and neighbour not in measured:
        measured[neighbour] = pump_currents(conditions, neighbour, 0.9)
    code = min((found for found in measured if abs(found - code) <= 1), key=lambda found: abs(mean_ratio(measured[found]) - 2.0))
    return code, measured[code]


# Trim step 3: delay code that nulls the net charge with the clock at bit centre

CORE_VECTORS = ["v(xcore.xdet_sample_clock)", "v(xcore.xdet_sample_data)", "i(vforce)"]
CHARGE_WINDOW = (12e-9, 36e-9)


def fast_clock_lines(phase):
    clock = f"vclock_source clock_source 0 pulse(0 {{vdd}} {phase:.6e} 50p 50p 0.95n 2n)\nrclock clock_source clock 50\n"
    clock += f"vclock_b_source clock_b_source 0 pulse({{vdd}} 0 {phase:.6e} 50p 50p 0.95n 2n)\nrclock_b clock_b_source clock_b 50"
    return clock


def pattern_lines(cycles=12, supply=TRIM_VDD):
    """Data 1100 repeated from 4 ns, with 100 ps edges from a 50 ohm source."""
    pattern = [1, 1, 0, 0] * cycles
    text = pwl_text(pwl(pattern, PERIOD, 100e-12, supply, start=4e-9))
    return f"vdata_source data_source 0 pwl({text})\nrdata data_source data_in 50"


def charge_per_transition(table, start, stop):
    transitions = (stop - start) / (2 * PERIOD)
    return measure.mean(table["time"], table["i(vforce)"], start, stop) * (stop - start) / transitions


def sampling_offset(table, supply):
    """Mean sampling edge from the centre of sample_data, after the first 8 ns."""
    edges = [edge for edge in measure.crossings(table["time"], table[CORE_VECTORS[0]], supply / 2) if edge > 8e-9]
    transitions = measure.crossings(table["time"], table[CORE_VECTORS[1]], supply / 2, "both")
    return measure.bit_centre_offset(edges, transitions, PERIOD)


def core_point(conditions, label, phase, delay, pump, trim):
    """Sampling offset and net pump charge a transition with the 500 MHz clock at one phase."""
    supply = TRIM_VDD if trim else conditions.vdd
    bias, files = core_bias(conditions)
    sources = "\n".join([forced_supply(0.9), fast_clock_lines(phase), pattern_lines(supply=supply)])
    conditions.simulate("delay.sp", label, sources, {"delay_code": delay, "pump_code": pump} | bias,
                        {"detector": detector("xcore", conditions.flat)}, trim=trim, files=files)
    table = read_probes(conditions.folder / label / "delay.txt", CORE_VECTORS, conditions.flat)
    offset, charge = sampling_offset(table, supply), charge_per_transition(table, *CHARGE_WINDOW)
    print(f"  {label}: edge {offset * 1e12:+.1f} ps from bit centre, {charge * 1e15:+.3f} fC a transition", flush=True)
    return offset, charge


# Packets of isolated transitions: the core alone, vctrl forced, a 500 MHz bench clock and data whose
# transitions lie four bits apart, so that no two packets overlap

PACKET_PATTERN = [1, 1, 1, 1, 0, 0, 0, 0]
PACKET_CYCLES = 4
PACKET_START = 4e-9
PACKET_END = PACKET_START + len(PACKET_PATTERN) * PACKET_CYCLES * PERIOD
PACKET_NETS = ["v(clock)", "v(clock_b)"]
PACKET_NETS += [f"v(xcore.xdet_{net})" for net in ("sample_clock", "sample_clock_b", "sample_data", "data_delayed", "q1", "q2", "q3")]
PACKET_NETS += [f"v(xcore.{net})" for net in ("xor1", "xor1_b", "xor2", "xor2_b", "xor3", "xor3_b")]
PACKET_NETS += [f"v(xcore.xpump_{net})" for net in ("xarm1_nsteer", "xarm3_nsteer", "xsink_nsteer", "vbp", "vbpc", "vbnc")]
PACKET_NETS += ["v(bias_pump)", "i(vforce)"]


def packet_transitions(vdd=TRIM_VDD):
    """Times of the data transitions at the 50 ohm source, each at the middle of its 100 ps edge."""
    bits = PACKET_PATTERN * PACKET_CYCLES
    return [PACKET_START + index * PERIOD + 50e-12 for index in range(1, len(bits)) if bits[index] != bits[index - 1]]


def packet_run(conditions, label, level, phase, codes):
    """Waveforms of the core at the corner with vctrl forced at level and the bench clock at phase,
    keyed by the names of PACKET_NETS whatever the netlist."""
    bias, files = core_bias(conditions)
    data = pwl(PACKET_PATTERN * PACKET_CYCLES, PERIOD, 100e-12, conditions.vdd, start=PACKET_START)
    sources = "\n".join([forced_supply(level), fast_clock_lines(phase),
                         f"vdata_source data_source 0 pwl({pwl_text(data)})\nrdata data_source data_in 50"])
    prefixes = {"detector": detector("xcore", conditions.flat), "pump": simulated(["xcore.xpump_"], conditions.flat)[0]}
    conditions.simulate("packet.sp", label, sources, {"delay_code": codes.delay, "pump_code": codes.pump} | bias,
                        prefixes | {"run_end": f"{PACKET_END * 1e9:.3f}n"}, files=files)
    return read_probes(conditions.folder / label / "packet.txt", PACKET_NETS, conditions.flat)


def delay_search(conditions, pump_code):
    """The delay code that nulls the net pump charge with the clock at the centre of sample_data.

    Returns the code and the clock phase used."""
    print("delay search at 1.8 V, 27 C, vctrl 0.9 V", flush=True)

    # centre the sampling edge at code 1000
    phase = 0.5e-9
    for attempt in range(2):
        offset, charge = core_point(conditions, f"delay_centre_{attempt}", phase, NOMINAL_CODE, pump_code, True)
        phase = (phase - offset) % PERIOD

    # bisect on the sign of the net charge, which falls as the delay grows
    def evaluate(code):
        return core_point(conditions, f"delay_{code}", phase, code, pump_code, True)[1]

    code, _ = search_code(evaluate, rising=False, known={NOMINAL_CODE: charge})
    return code, phase


def null_offset(conditions, delay, pump, phase, name, slope=25e-6):
    """Sampling offset at which the net pump charge a transition is zero, at the corner.

    Two runs give the slope of charge against offset, and a third checks the zero found from them."""
    print(f"{name}: zero net charge at delay code {delay}, pump code {pump}", flush=True)
    first = core_point(conditions, f"{name}_0", phase, delay, pump, False)
    shift = -first[1] / slope
    shift = shift if abs(shift) > 20e-12 else math.copysign(30e-12, shift)
    second = core_point(conditions, f"{name}_1", phase + shift, delay, pump, False)
    slope = (second[1] - first[1]) / (second[0] - first[0])
    if slope <= 0:
        raise MeasureError(f"the net charge does not grow with the sampling offset ({slope * 1e6:.3g} uA)")
    estimate = second[0] - second[1] / slope
    check = core_point(conditions, f"{name}_2", phase + shift + estimate - second[0], delay, pump, False)
    found = check[0] - check[1] / slope
    print(f"  zero at {found * 1e12:+.1f} ps, {(found - estimate) * 1e12:+.1f} ps from the first estimate", flush=True)
    return found


def trim(conditions):
    """Codes chosen at 1.8 V and 27 C, in the order of the production procedure."""
    codes = Codes()
    codes.band, codes.notes["band_mhz"] = band_search(conditions)
    codes.pump, chosen = pump_search(conditions)
    codes.notes["arm_ua"] = (chosen["arm1"] + chosen["arm3"]) / 2 * 1e6
    codes.delay, codes.notes["phase"] = delay_search(conditions, codes.pump)
    print(f"codes: band {codes.band}, pump {codes.pump}, delay {codes.delay}", flush=True)
    return codes


# Locked control voltage from the VCO alone, at the corner

def vco_frequencies(conditions, band, levels, name, trim=False):
    """clock_out frequency of the VCO with its bias and clock loads at each forced vctrl."""
    vdd = TRIM_VDD if trim else conditions.vdd
    found = {}
    for level in levels:
        label = f"{name}_{level}"
        conditions.simulate("vco.sp", label, forced_supply(level), {"band": band}, trim=trim)
        table = read_table(conditions.folder / label / "vco.txt", ["v(clock_out)"])
        found[level] = measure.frequency(table["time"], table["v(clock_out)"], vdd / 2, after=8e-9)
    return found


def locked_vctrl(conditions, band):
    """The vctrl at which the VCO alone runs at 500 MHz, by two rounds of interpolation."""
    print("locked vctrl from the VCO alone at the corner", flush=True)
    points = vco_frequencies(conditions, band, (0.6, 0.9, 1.2), "vco_coarse")
    for attempt in range(2):
        ordered = sorted(points.items())
        pairs = [(low, high) for low, high in zip(ordered, ordered[1:]) if low[1] <= 500e6 <= high[1]]
        if not pairs:
            raise MeasureError(f"the VCO does not reach 500 MHz in band {band} between 0.6 and 1.2 V")
        (v0, f0), (v1, f1) = pairs[0]
        estimate = round(v0 + (500e6 - f0) * (v1 - v0) / (f1 - f0), 4)
        print(f"  estimate {estimate:.4f} V", flush=True)
        if attempt == 1 or abs(v1 - v0) < 0.004:
            return estimate
        points |= vco_frequencies(conditions, band, (estimate,), f"vco_fine_{attempt}")
    return estimate


# Whole loop

def loop_run(codes, preset, data, end, flat):
    """Sources, codes and control variables of a whole-loop run from a preset vctrl."""
    sources = (f"vdd vdd 0 {{vdd}}\nvload vdd_load 0 {{vdd}}\n{data}\n"
               f".ic v(xcdr.vctrl)={preset:.5f} v(xcdr.xfilter.zero)={preset:.5f}")
    return {"sources": sources, "parameters": {"band": codes.band, "pump_code": codes.pump, "delay_code": codes.delay},
            "variables": {"detector": detector("xcdr.xcore", flat), "run_end": f"{end * 1e9:.3f}n"}}


def start_phase(conditions, codes, preset, folder=None, rotation=0):
    """The phase of the sampling edges soon after start, with no data transition yet.

    The data idles at the level of the sequence's first bit, as in the whole-loop run, because the
    detector's idle state steers the pump and so moves the VCO's start."""
    level = prbs7(rotation + 1)[rotation] * conditions.vdd
    folder = folder or conditions.folder / "start"
    data = f"vdata_source data_source 0 {level:g}\nrdata data_source data_in 50"
    conditions.simulate("loop.sp", "start", folder=folder, **loop_run(codes, preset, data, LEAD - 2e-9, conditions.flat))
    table = read_probes(folder / "loop.txt", [f"v({CLOCK_NODE})"], conditions.flat)
    edges = [edge for edge in measure.crossings(table["time"], table[f"v({CLOCK_NODE})"], conditions.vdd / 2) if edge > 6e-9]
    return grid_phase(edges)


def grid_phase(edges):
    """The phase at t = 0 of the grid through the edges, at their own mean period.

    The preset puts the VCO up to 0.6% off 500 MHz, so the grid is folded at its own period to
    place the data as the model does."""
    if len(edges) < 3:
        raise MeasureError(f"{len(edges)} sampling edges before the data starts: the VCO does not start")
    period = (edges[-1] - edges[0]) / (len(edges) - 1)
    return edges[-1] % period


def data_source(conditions, phase, end, rotation=0):
    """PRBS7 from a 50 ohm source with 100 ps edges, bit boundaries on the given phase from LEAD.

    rotation starts the sequence that many bits later."""
    count = int(end / PERIOD) + 2
    points = pwl(prbs7(rotation + count)[rotation:], PERIOD, 100e-12, conditions.vdd, start=phase + LEAD)
    return f"vdata_source data_source 0 pwl({pwl_text(points)})\nrdata data_source data_in 50"


LOOP_VECTORS = [f"v({CLOCK_NODE})", f"v({DATA_NODE})", "v(data_out)", "v(xcdr.vctrl)", "i(vdd)"]


def run_loop(conditions, codes, preset, phase, folder, deck="loop.sp", end=RUN_END, rotation=0, flat=None):
    """Start a whole-loop run of loop.sp, or of hogge.sp, in its own folder and return the process.

    flat tells whether the deck's core is extracted, and defaults to that of the bench's netlist."""
    run = loop_run(codes, preset, data_source(conditions, phase, end, rotation), end, conditions.flat if flat is None else flat)
    conditions.prepare(deck, folder.name, folder=folder, **run)
    print(f"  ngspice {folder / deck}", flush=True)
    return subprocess.Popen(["ngspice", "-b", deck], cwd=folder, stdout=open(folder / "loop.log", "w"),
                            stderr=subprocess.STDOUT)


def finish_loop(process, folder):
    code = process.wait()
    log = (folder / "loop.log").read_text()
    bad = [line for line in log.splitlines() if spice.ERRORS.search(line)]
    if code != 0 or bad:
        raise spice.SimulationError(f"{folder / process.args[-1]}: {bad[0] if bad else f'exit code {code}'}")


def loop_figures(path, vdd, window_start=WINDOW_START, flat=True):
    """Lock, errors, jitter, offset and power from a whole-loop waveform."""
    table = read_probes(path, LOOP_VECTORS, flat)
    time = table["time"]
    edges = measure.crossings(time, table[f"v({CLOCK_NODE})"], vdd / 2)
    window = measure.window_edges(edges, window_start, WINDOW_BITS, PERIOD)
    reference = measure.mean_phase(window, PERIOD)
    locked = measure.lock_time(edges, reference, window[-1], PERIOD)
    transitions = measure.crossings(time, table[f"v({DATA_NODE})"], vdd / 2, "both")
    received = [int(value > vdd / 2) for value in measure.sample(time, table["v(data_out)"], [edge + PERIOD / 2 for edge in window])]
    stop = window[-1] + PERIOD / 2
    return {
        "lock_ns": locked * 1e9,
        "bit_errors": measure.bit_errors(received, prbs7(WINDOW_BITS)),
        "ddj_ps": measure.peak_to_peak(window, PERIOD) * 1e12,
        "floor_ps": measure.peak_to_peak(window[-FLOOR_BITS:], PERIOD) * 1e12,
        "offset_ps": measure.bit_centre_offset(window, transitions, PERIOD) * 1e12,
        "power_mw": measure.mean_power(time, table["i(vdd)"], vdd, window[0], stop) * 1e3,
        "vctrl_v": measure.mean(time, table["v(xcdr.vctrl)"], window[0], stop),
    }


def worse(runs):
    """The worse of each figure over several whole-loop runs: the largest, or the largest magnitude for the offset."""
    if not runs:
        raise MeasureError("no whole-loop run to combine")
    combined = {}
    for name in runs[0]:
        values = [run[name] for run in runs]
        combined[name] = max(values, key=abs) if name == "offset_ps" else max(values)
    return combined


def cpu_seconds():
    usage = os.times()
    return usage.children_user + usage.children_system + usage.user + usage.system
