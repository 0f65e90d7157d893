#!/usr/bin/env python3
"""Trim procedure at the pins."""

import bisect
import math
import os
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from dulce import cdr, measure, model  # noqa: E402
from dulce.prbs import pwl, pwl_text  # noqa: E402
from dulce.spice import SimulationError  # noqa: E402
from dulce.waveform import MeasureError, read_table  # noqa: E402

PROCESSES = 3
CODES = 16
VDD = cdr.TRIM_VDD
FORCE_LEVEL = 0.9

# clock_out runs of the whole CDR, 50 ns long
BAND_SETTLED = 15e-9
BAND_MIDDLE = 32e-9
BAND_DRIFT = 0.005

# Asynchronous runs: rising data edges PERIODS + 1/PHASES clock periods apart, so that PHASES of them
# meet the clock period at evenly spaced phases.
PHASES = 64
PERIODS = 5
CLOCK_FIRST = 1e-9
DATA_START = 20e-9
SETTLE_CYCLES = 2
DATA_EDGE = 100e-12
PUMP_CODES = (4, 12)
DELAY_CODES = (cdr.NOMINAL_CODE, 12)
DELAY_TABLE = 4

# The datasheet's step 3 adds this many codes to the asynchronous null. It is the null in lock less the
# asynchronous null at tt, from this procedure's first run, and it holds more than FF1's setup offset.
LOCK_OFFSET_CODES = 1.0

# FF1 setup sweeps at 500 MHz, one data edge a clock period
SETUP_FIRST = 10e-9
SETUP_COARSE = [200e-12 - 20e-12 * index for index in range(21)]
SETUP_FINE = [-16e-12 + 2e-12 * index for index in range(17)]
CLOCK_MIDDLE = 25e-12

DETECTOR_NETS = ("sample_clock", "sample_data", "q1")


def read_run(conditions, label):
    names = [f"v(xcore.xdet_{net})" for net in DETECTOR_NETS] + ["i(vforce)"]
    table = cdr.read_probes(conditions.folder / label / "procedure.txt", names, conditions.flat)
    return table["time"], dict(zip(DETECTOR_NETS + ("force",), list(table.values())[1:]))


def core_run(conditions, label, sources, pump, delay, end, step):
    bias, files = cdr.core_bias(conditions)
    variables = {"detector": cdr.detector("xcore", conditions.flat), "run_end": f"{end * 1e9:.4f}n", "max_step": step}
    conditions.simulate("procedure.sp", label, "\n".join([cdr.forced_supply(FORCE_LEVEL), *sources]),
                        {"delay_code": delay, "pump_code": pump} | bias, variables, trim=True, files=files)
    return read_run(conditions, label)


# Step 1: band

def band_frequency(conditions, band):
    label = f"procedure_band_{band}"
    conditions.simulate("procedure_band.sp", label, "vdd vdd 0 {vdd}",
                        {"band": band, "pump_code": cdr.NOMINAL_CODE, "delay_code": cdr.NOMINAL_CODE}, trim=True)
    table = read_table(conditions.folder / label / "procedure_band.txt", ["v(clock_out)"])
    time, values = table["time"], table["v(clock_out)"]

    # require the two halves of the settled run to agree
    early = measure.frequency(time, values, VDD / 2, after=BAND_SETTLED, cycles=5)
    late = measure.frequency(time, values, VDD / 2, after=BAND_MIDDLE, cycles=5)
    if abs(late - early) > BAND_DRIFT * late:
        raise MeasureError(f"band {band}: clock_out still moves from {early / 1e6:.1f} to {late / 1e6:.1f} MHz")
    frequency = measure.frequency(time, values, VDD / 2, after=BAND_SETTLED)
    print(f"  band {band}: clock_out {frequency / 1e6:.2f} MHz", flush=True)
    return frequency


def adjacent_band(frequencies, band):
    """The neighbour of a band whose frequency is nearer 500 MHz."""
    return cdr.nearest_band({other: frequencies[other] for other in (band - 1, band + 1) if other in frequencies})


# FF1 setup time

def setup_point(offsets, fractions):
    """The data-to-clock time at which FF1 captures half way between the old and the new value."""
    ordered = sorted(zip(offsets, fractions))
    crossings = [(low, high) for low, high in zip(ordered, ordered[1:]) if (low[1] < 0.5) != (high[1] < 0.5)]
    if len(crossings) != 1:
        raise MeasureError(f"the captured value flips {len(crossings)} times between "
                           f"{ordered[0][0] * 1e12:.1f} and {ordered[-1][0] * 1e12:.1f} ps")
    (low, low_fraction), (high, high_fraction) = crossings[0]
    if low_fraction > high_fraction:
        raise MeasureError(f"more setup time captures the old value near {low * 1e12:.1f} ps")
    return low + (0.5 - low_fraction) * (high - low) / (high_fraction - low_fraction)


def first_after(moments, start):
    index = bisect.bisect_left(moments, start)
    if index == len(moments):
        raise MeasureError(f"no crossing after {start * 1e9:.4f} ns")
    return moments[index]


def setup_sweep(conditions, label, rise_offsets, fall_offsets):
    """Captured value of FF1 against the data-to-clock time at the sources and at its pins.

    The data toggles once a clock period, rising first, each edge the given time ahead of its clock
    edge at the sources."""
    trials = [item for pair in zip([(offset, True) for offset in rise_offsets],
                                   [(offset, False) for offset in fall_offsets]) for item in pair]
    points, level = [(0.0, 0.0)], 0.0
    for index, (offset, _) in enumerate(trials):
        middle = SETUP_FIRST + index * cdr.PERIOD - offset
        points += [(middle - DATA_EDGE / 2, level), (middle + DATA_EDGE / 2, VDD - level)]
        level = VDD - level
    data = f"vdata_source data_source 0 pwl({pwl_text(points)})\nrdata data_source data_in 50"
    end = SETUP_FIRST + len(trials) * cdr.PERIOD
    time, waves = core_run(conditions, label, [cdr.fast_clock_lines(SETUP_FIRST - CLOCK_MIDDLE), data],
                           cdr.NOMINAL_CODE, cdr.NOMINAL_CODE, end, "10p")
    edges = measure.crossings(time, waves["sample_clock"], VDD / 2)
    moves = measure.crossings(time, waves["sample_data"], VDD / 2, "both")

    # capture of each trial half a period after its edge
    found = {True: ([], [], []), False: ([], [], [])}
    for index, (offset, rising) in enumerate(trials):
        source_edge = SETUP_FIRST + index * cdr.PERIOD
        edge = first_after(edges, source_edge)
        move = first_after(moves, source_edge - offset)
        level = measure.sample(time, waves["q1"], [edge + cdr.PERIOD / 2])[0] / VDD
        sources, pins, fractions = found[rising]
        sources.append(offset)
        pins.append(edge - move)
        fractions.append(level if rising else 1 - level)
    return found


def setup_times(conditions):
    """FF1's setup time for rising and falling data, at its pins and between the sources."""
    coarse = setup_sweep(conditions, "procedure_setup_coarse", SETUP_COARSE, SETUP_COARSE)
    centres = {rising: setup_point(sources, fractions) for rising, (sources, _, fractions) in coarse.items()}
    fine = setup_sweep(conditions, "procedure_setup_fine", [centres[True] + step for step in SETUP_FINE],
                       [centres[False] + step for step in SETUP_FINE])
    pins = tuple(setup_point(fine[rising][1], fine[rising][2]) for rising in (True, False))
    sources = tuple(setup_point(fine[rising][0], fine[rising][2]) for rising in (True, False))
    print(f"  FF1 setup at its pins: {pins[0] * 1e12:+.1f} ps for rising data, {pins[1] * 1e12:+.1f} ps for falling data",
          flush=True)
    return pins, sources


# Steps 2 and 3: charge a data transition with asynchronous data

def data_edges(period, setups):
    """Middles of the rising and falling data edges at the source, the averaging window and the cycle.

    A tester averages the vctrl current over millions of transitions at every phase. A run holds
    2 * PHASES of them, so each data edge is placed half a phase step away from FF1's setup point of
    its own direction, and the mean wait for the capturing edge is then exactly that of evenly spread
    phases. The stimulus repeats after PHASES cycles, an exact number of clock periods, so a window
    of that length is one whole repetition."""
    step = period / PHASES
    cycle = PERIODS * period + step
    rise_setup, fall_setup = setups
    first = CLOCK_FIRST - rise_setup - step / 2
    first += math.ceil((DATA_START - first) / period) * period
    high = rise_setup - fall_setup + round((cycle / 2 - rise_setup + fall_setup) / step) * step
    start = first + SETTLE_CYCLES * cycle - DATA_EDGE
    stop = start + PHASES * cycle
    count = SETTLE_CYCLES + PHASES + 1
    rises = [first + index * cycle for index in range(count)]
    return rises, [moment + high for moment in rises], (start, stop), cycle


def stimulus(period, setups):
    """Clock and data sources for a clock period, with the averaging window and the cycle."""
    rises, falls, window, cycle = data_edges(period, setups)
    points = [(0.0, 0.0)]
    for rise, fall in zip(rises, falls):
        points += [(rise - DATA_EDGE / 2, 0.0), (rise + DATA_EDGE / 2, VDD),
                   (fall - DATA_EDGE / 2, VDD), (fall + DATA_EDGE / 2, 0.0)]
    data = f"vdata_source data_source 0 pwl({pwl_text(points)})\nrdata data_source data_in 50"
    width = f"{period / 2 - 50e-12:.6e} {period:.6e}"
    delay = f"{CLOCK_FIRST - CLOCK_MIDDLE:.6e}"
    clock = (f"vclock_source clock_source 0 pulse(0 {{vdd}} {delay} 50p 50p {width})\nrclock clock_source clock 50\n"
             f"vclock_b_source clock_b_source 0 pulse({{vdd}} 0 {delay} 50p 50p {width})\nrclock_b clock_b_source clock_b 50")
    return [clock, data], window, cycle


def charge(conditions, band, period, setups, pump, delay):
    """Net pump charge a data transition, from the mean current into the force at vctrl."""
    label = f"procedure_band{band}_pump{pump}_delay{delay}"
    sources, (start, stop), cycle = stimulus(period, setups)
    time, waves = core_run(conditions, label, sources, pump, delay, stop + 1e-9, "20p")

    # every transition in the window must reach q1
    for net in ("sample_data", "q1"):
        count = len([edge for edge in measure.crossings(time, waves[net], VDD / 2, "both") if start <= edge < stop])
        if count != 2 * PHASES:
            raise MeasureError(f"{label}: {count} transitions of {net} in the window, and {2 * PHASES} are expected")
    found = measure.mean(time, waves["force"], start, stop) * (stop - start) / (2 * PHASES)
    print(f"  band {band}, pump code {pump}, delay code {delay}: {found * 1e15:+.4f} fC a transition "
          f"({2 / cycle / 1e6:.1f} M transitions a second)", flush=True)
    return found


def zero_code(points):
    """The fractional code at which a figure measured at a few codes crosses zero, on the line through
    the two codes that bracket it, or through the two nearest zero where none does."""
    ordered = sorted(points.items())
    pairs = [(low, high) for low, high in zip(ordered, ordered[1:]) if (low[1] < 0) != (high[1] < 0)]
    if len(pairs) > 1:
        raise MeasureError(f"the figure changes sign {len(pairs)} times over codes {[code for code, _ in ordered]}")
    if pairs:
        (low, low_value), (high, high_value) = pairs[0]
    else:
        (low, low_value), (high, high_value) = sorted(sorted(ordered, key=lambda point: abs(point[1]))[:2])
    if low_value == high_value:
        raise MeasureError(f"the figure is the same at codes {low} and {high}")
    return low + low_value * (high - low) / (low_value - high_value)


def clamped(fraction, name):
    code = round(fraction)
    if not 0 <= code < CODES:
        print(f"  {name} lies at code {fraction:.2f}, outside the codes", flush=True)
    return min(CODES - 1, max(0, code))


def bracketing(points, fraction):
    """The codes next to a fractional zero that are not yet measured."""
    low = min(CODES - 2, max(0, math.floor(fraction)))
    return [code for code in (low, low + 1) if code not in points]


# Data delay near the null

def data_delay(conditions, code, pump):
    """Mean of the rising and falling delay from sample_data to data_delayed at a code."""
    label = f"procedure_delay_{code}"
    bias, files = cdr.core_bias(conditions)
    pattern = [1, 1, 0, 0] * 12
    data = (f"vdata_source data_source 0 pwl({pwl_text(pwl(pattern, cdr.PERIOD, DATA_EDGE, VDD, start=model.PATTERN_START))})\n"
            "rdata data_source data_in 50")
    sources = "\n".join([cdr.forced_supply(FORCE_LEVEL), cdr.fast_clock_lines(model.CLOCK_PHASE), data])
    conditions.simulate("delay.sp", label, sources, {"delay_code": code, "pump_code": pump} | bias,
                        {"detector": cdr.detector("xcore", conditions.flat)}, trim=True, files=files)
    nets = ["sample_clock", "sample_clock_b", "sample_data", "data_delayed", "q1", "q2", "q3"]
    vectors = [f"v({model.DETECTOR}{net})" for net in nets]
    table = cdr.read_probes(conditions.folder / label / "delay.txt", vectors, conditions.flat)
    rise, fall = model.delays_from_table(table, VDD, model.pattern_boundaries(pattern, model.PATTERN_START))["data_delay"]
    print(f"  delay code {code}: data delay {rise * 1e12:.1f} ps rising, {fall * 1e12:.1f} ps falling", flush=True)
    return (rise + fall) / 2


def along(table, at, inverse=False):
    """Linear interpolation in a table of code and delay, either way, extended along its end segments."""
    ordered = sorted(table.items())
    if inverse:
        ordered = [(delay, code) for code, delay in ordered]
    keys = [key for key, _ in ordered]
    index = min(max(bisect.bisect_right(keys, at) - 1, 0), len(ordered) - 2)
    (low, low_value), (high, high_value) = ordered[index], ordered[index + 1]
    if high == low:
        raise MeasureError(f"the data delay does not change between two measured codes near {at:.3g}")
    return low_value + (at - low) * (high_value - low_value) / (high - low)


def lock_null(conditions, codes):
    """The benches' null in lock as a fractional code, from the net charge with the clock at bit centre
    at the codes about their choice. Each code is run again here, apart from the delay search's own runs."""
    phase = codes.notes["phase"]
    charges = {code: cdr.core_point(conditions, f"delay_{code}", phase, code, codes.pump, True)[1]
               for code in range(max(0, codes.delay - 1), min(CODES, codes.delay + 2))}
    return zero_code(charges)


# Procedure

def procedure(conditions, pool):
    figures = {}
    bench = pool.submit(cdr.trim, conditions)
    bands = {band: pool.submit(band_frequency, conditions, band) for band in range(4)}
    setup = pool.submit(setup_times, conditions)

    # step 1: band nearest 500 MHz, and its neighbour
    print("step 1: band at the pins, vctrl_pin forced to 0.9 V", flush=True)
    frequencies = {band: future.result() for band, future in bands.items()}
    band = cdr.nearest_band(frequencies)
    other = adjacent_band(frequencies, band)
    periods = {chosen: 1 / frequencies[chosen] for chosen in (band, other)}
    figures |= {f"band{number}_mhz": found / 1e6 for number, found in frequencies.items()}
    figures |= {"band_code": band, "other_band": other}
    print(f"  band {band}, with band {other} beside it", flush=True)
    pins, sources = setup.result()
    setup_mean = sum(pins) / 2
    figures |= {"setup_rise_ps": pins[0] * 1e12, "setup_fall_ps": pins[1] * 1e12, "setup_ps": setup_mean * 1e12}

    readings = {}

    def measure_all(jobs):
        futures = {job: pool.submit(charge, conditions, job[0], periods[job[0]], sources, job[1], job[2])
                   for job in jobs if job not in readings}
        readings.update({job: future.result() for job, future in futures.items()})

    # step 2: pump code at which both bands give the same charge
    print(f"step 2: pump code from the charge a transition at bands {band} and {other}", flush=True)

    def differences():
        codes = {job[1] for job in readings if job[2] == cdr.NOMINAL_CODE}
        return {code: readings[(band, code, cdr.NOMINAL_CODE)] - readings[(other, code, cdr.NOMINAL_CODE)]
                for code in codes if (band, code, cdr.NOMINAL_CODE) in readings and (other, code, cdr.NOMINAL_CODE) in readings}

    measure_all([(chosen, code, cdr.NOMINAL_CODE) for code in PUMP_CODES for chosen in (band, other)])
    estimate = zero_code(differences())
    measure_all([(chosen, code, cdr.NOMINAL_CODE) for code in bracketing(differences(), estimate) for chosen in (band, other)])
    pump_zero = zero_code(differences())
    pump = clamped(pump_zero, "the pump zero")
    for code, value in sorted(differences().items()):
        print(f"  pump code {code}: band {band} less band {other} {value * 1e15:+.4f} fC", flush=True)
        figures[f"difference_pump{code}_fc"] = value * 1e15
    figures |= {"pump_zero": pump_zero, "pump_code": pump}
    print(f"  zero at code {pump_zero:.2f}: pump code {pump}", flush=True)

    # step 3: delay code that nulls the charge, less the setup offset
    print(f"step 3: delay code from the charge a transition at band {band}, pump code {pump}", flush=True)

    def nulls():
        return {job[2]: value for job, value in readings.items() if job[0] == band and job[1] == pump}

    measure_all([(band, pump, code) for code in DELAY_CODES])
    estimate = zero_code(nulls())
    measure_all([(band, pump, code) for code in bracketing(nulls(), estimate)])
    null = zero_code(nulls())
    for code, value in sorted(nulls().items()):
        print(f"  delay code {code}: {value * 1e15:+.4f} fC", flush=True)
        figures[f"charge_delay{code}_fc"] = value * 1e15

    # setup offset in codes, along the data delay measured below the null
    top = min(CODES - 1, max(DELAY_TABLE, math.ceil(null)))
    steps = {code: pool.submit(data_delay, conditions, code, pump) for code in range(top - DELAY_TABLE, top + 1)}
    delays = {code: future.result() for code, future in steps.items()}
    corrected = along(delays, along(delays, null) - setup_mean, inverse=True)
    delay = clamped(null + LOCK_OFFSET_CODES, "the delay null with the lock offset")
    figures |= {f"data_delay_code{code}_ps": value * 1e12 for code, value in delays.items()}
    figures |= {"delay_null": null, "setup_corrected": corrected, "setup_codes": null - corrected,
                "delay_code_setup_rule": clamped(corrected, "the setup-corrected delay null"), "delay_code": delay}
    print(f"  null at code {null:.2f}: delay code {delay} with the datasheet's {LOCK_OFFSET_CODES:+.1f} codes, "
          f"and {figures['delay_code_setup_rule']} with {null - corrected:.2f} codes of setup offset taken off", flush=True)

    # benches' own codes beside them, and their null in lock
    codes = bench.result()
    locked = lock_null(conditions, codes)
    figures |= {"bench_band_code": codes.band, "bench_pump_code": codes.pump, "bench_delay_code": codes.delay,
                "bench_lock_null": locked, "lock_offset_codes": locked - null}
    print(f"  benches' null in lock at code {locked:.2f}, {locked - null:+.2f} codes from the asynchronous null", flush=True)
    print(f"procedure: band {band}, pump {pump}, delay {delay}; benches: band {codes.band}, pump {codes.pump}, "
          f"delay {codes.delay}", flush=True)
    return figures


def main():
    conditions = cdr.Conditions.from_environment()
    print(f"trim procedure at {os.environ.get('SIGNOFF_CORNER', '?')}: {VDD} V, {cdr.TRIM_TEMP} C", flush=True)
    pool = ThreadPoolExecutor(max_workers=PROCESSES)
    try:
        figures = procedure(conditions, pool)
    except (SimulationError, MeasureError) as error:
        pool.shutdown(cancel_futures=True)
        print(f"trim_procedure: {error}", file=sys.stderr)
        return 1
    finally:
        pool.shutdown()
        print(f"cpu_s = {cdr.cpu_seconds():.1f}")
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
