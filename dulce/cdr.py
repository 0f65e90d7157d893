"""Trim searches and whole-loop runs of the CDR."""

import math
import os
import re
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
RUN_END = 570e-9
PRESET_OFFSET = 0.010
PAD_CAPACITANCE = "10p"

# The data stays idle for LEAD after the start, so that the VCO starts up as in the start-phase run.
LEAD = 16e-9

TOP = Path(__file__).resolve().parents[1] / "spice" / "dulce_cdr.spice"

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

    def simulate(self, name, body, trim=False, folder=None):
        """Run a deck at the corner, or at 1.8 V and 27 C of the same process for a trim search."""
        overrides = f".param vdd={TRIM_VDD}\n.temp {TRIM_TEMP}\n" if trim else ""
        top = f'.include "{TOP}"\n.options klu\n'
        return spice.run(folder or self.folder, name, overrides + top + body, self.header, self.netlist)


def flat_core(netlist):
    """Whether the netlist holds dulce_core as extracted, with no detector instance inside."""
    text = Path(netlist).read_text().lower()
    core = re.search(r"^\.subckt dulce_core\s(.*?)^\.ends", text, re.M | re.S)
    if not core:
        raise spice.SimulationError(f"{netlist} holds no dulce_core")
    return not re.search(r"^xdet\s", core[1], re.M)


def simulated(names, flat):
    """Probe names as ngspice knows them. A core simulated from its schematic keeps xdet as an instance."""
    return names if flat else [name.replace("xcore.xdet_", "xcore.xdet.") for name in names]


def read_probes(path, names, flat):
    """A table written under the simulated names of the probes, keyed by the names given."""
    return dict(zip(["time", *names], read_table(path, simulated(names, flat)).values()))


@dataclass
class Codes:
    band: int = 0
    pump: int = NOMINAL_CODE
    delay: int = NOMINAL_CODE
    notes: dict = field(default_factory=dict)


def bits(prefix, code, count=4):
    """Sources that hold a code on static pins, most significant bit first."""
    return "\n".join(f"v{prefix}{bit} {prefix}{bit} 0 {{vdd*{(code >> bit) & 1}}}" for bit in reversed(range(count)))


def transient(step, stop, limit, name, vectors):
    """Control lines that run a transient and write the named vectors to a table."""
    return (f".control\nset wr_singlescale\nset wr_vecnames\ntran {step} {stop} 0 {limit}\n"
            f"wrdata {name} {' '.join(vectors)}\n.endc\n")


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

BIAS_BLOCK = """xbias vdd 0 bias_pump bias_buffer bias_delay bias_vco dulce_bias
vvco_load bias_vco vco_load 0
xvco_load vco_load vco_load 0 0 sky130_fd_pr__nfet_01v8 W=2 L=1 ad=0.58 as=0.58 pd=4.58 ps=4.58"""


def core_deck(clock_lines, data_lines, vctrl, delay_code, pump_code, bench_bias=0.0):
    """The core at a forced vctrl, its bias from the bias block or from bench sources of bench_bias amperes."""
    bias = BIAS_BLOCK
    if bench_bias:
        bias = "\n".join(f"i{net} vdd {net} {bench_bias:g}" for net in ("bias_pump", "bias_buffer", "bias_delay"))
    return f"""
vdd vdd 0 {{vdd}}
vforce vctrl 0 {vctrl}
{clock_lines}
{data_lines}
{delay_code}
{pump_code}
{bias}
xcore vdd 0 data_in clock clock_b vctrl bias_pump bias_buffer bias_delay
+ delay_trim3 delay_trim2 delay_trim1 delay_trim0 pump_trim3 pump_trim2 pump_trim1 pump_trim0 data_out dulce_core
cdata_out data_out 0 5f
"""


def slow_clock_lines(transition):
    """50 MHz clock, and one data transition at a falling clock edge, so each arm is on alone for 10 ns."""
    clock = "vclock_source clock_source 0 pulse(0 {vdd} 0 50p 50p 9.95n 20n)\nrclock clock_source clock 50\n"
    clock += "vclock_b_source clock_b_source 0 pulse({vdd} 0 0 50p 50p 9.95n 20n)\nrclock_b clock_b_source clock_b 50"
    data = f"vdata_source data_source 0 pwl(0 0 {transition * 1e9:g}n 0 {transition * 1e9 + 0.1:g}n {{vdd}})\nrdata data_source data_in 50"
    return clock, data


# The transition comes at the first falling clock edge. The operating point has already settled the bias
# and the dump node, and a later start gave the same currents within 0.01%.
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
    clock, data = slow_clock_lines(TRANSITION)
    body = core_deck(clock, data, level, bits("delay_trim", NOMINAL_CODE), bits("pump_trim", code), conditions.bench_bias)
    body += transient("5p", f"{PUMP_RUN * 1e9:g}n", "100p", f"{label}.txt", ["i(vforce)"])
    conditions.simulate(label, body, trim=trim)
    currents = arm_currents(read_table(conditions.folder / f"{label}.txt", ["i(vforce)"]))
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
    body = core_deck(fast_clock_lines(phase), pattern_lines(supply=supply), 0.9, bits("delay_trim", delay),
                     bits("pump_trim", pump), conditions.bench_bias)
    body += transient("2p", "40n", "20p", f"{label}.txt", simulated(CORE_VECTORS, conditions.flat))
    conditions.simulate(label, body, trim=trim)
    table = read_probes(conditions.folder / f"{label}.txt", CORE_VECTORS, conditions.flat)
    offset, charge = sampling_offset(table, supply), charge_per_transition(table, *CHARGE_WINDOW)
    print(f"  {label}: edge {offset * 1e12:+.1f} ps from bit centre, {charge * 1e15:+.3f} fC a transition", flush=True)
    return offset, charge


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
        body = f"""
vdd vdd 0 {{vdd}}
vforce vctrl 0 {level}
{bits("band", band, 2)}
xbias vdd 0 bias_pump bias_buffer bias_delay bias_vco dulce_bias
xvco vdd 0 vctrl bias_vco band1 band0 clock clock_b clock_out dulce_vco
cclock clock 0 50f
cclock_b clock_b 0 50f
cclock_out clock_out 0 20f
""" + transient("4p", "50n", "20p", f"{label}.txt", ["v(clock_out)"])
        conditions.simulate(label, body, trim=trim)
        table = read_table(conditions.folder / f"{label}.txt", ["v(clock_out)"])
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

def cdr_instance(top="dulce_cdr"):
    return f"""xcdr vdd 0 data_in data_out clock_out delay_trim3 delay_trim2 delay_trim1 delay_trim0
+ pump_trim3 pump_trim2 pump_trim1 pump_trim0 band1 band0 vctrl_pin vctrl_test {top}"""


def loop_deck(codes, preset, data, end, top, saved, extra=""):
    return f"""{extra}
vdd vdd 0 {{vdd}}
vload vdd_load 0 {{vdd}}
{data}
{bits("delay_trim", codes.delay)}
{bits("pump_trim", codes.pump)}
{bits("band", codes.band, 2)}
{cdr_instance(top)}
xload_out clock_out data_out 0 0 vdd_load vdd_load q_out sky130_fd_sc_hd__dfxtp_1
.options klu
cpad vctrl_pin 0 {PAD_CAPACITANCE}
.ic v(xcdr.vctrl)={preset:.5f} v(xcdr.xfilter.zero)={preset:.5f}
""" + transient("2p", f"{end * 1e9:.3f}n", "20p", "loop.txt", saved)


def start_phase(conditions, codes, preset, top="dulce_cdr", folder=None, rotation=0):
    """The phase of the sampling edges soon after start, with no data transition yet.

    The data idles at the level of the sequence's first bit, as in the whole-loop run, because the
    detector's idle state steers the pump and so moves the VCO's start."""
    level = prbs7(rotation + 1)[rotation] * conditions.vdd
    data = f"vdata_source data_source 0 {level:g}\nrdata data_source data_in 50"
    folder = folder or conditions.folder / "start"
    body = loop_deck(codes, preset, data, LEAD - 2e-9, top, simulated([f"v({CLOCK_NODE})"], conditions.flat))
    conditions.simulate("start_phase", body, folder=folder)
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


def run_loop(conditions, codes, preset, phase, folder, top="dulce_cdr", extra="", end=RUN_END, rotation=0, flat=None):
    """Start a whole-loop run in its own folder and return the process.

    flat tells whether the top's core is extracted, and defaults to that of the bench's netlist."""
    saved = simulated(LOOP_VECTORS, conditions.flat if flat is None else flat)
    body = loop_deck(codes, preset, data_source(conditions, phase, end, rotation), end, top, saved, extra)
    folder.mkdir(parents=True, exist_ok=True)
    deck = folder / "loop.sp"
    includes = "".join(f'.include "{path}"\n' for path in (conditions.header, conditions.netlist, TOP))
    deck.write_text(f"* loop\n{includes}{body}\n.end\n")
    print(f"  ngspice {deck}", flush=True)
    return subprocess.Popen(["ngspice", "-b", deck.name], cwd=folder, stdout=open(folder / "loop.log", "w"),
                            stderr=subprocess.STDOUT)


def finish_loop(process, folder):
    code = process.wait()
    log = (folder / "loop.log").read_text()
    bad = [line for line in log.splitlines() if spice.ERRORS.search(line)]
    if code != 0 or bad:
        raise spice.SimulationError(f"{folder / 'loop.sp'}: {bad[0] if bad else f'exit code {code}'}")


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
