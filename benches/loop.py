#!/usr/bin/env python3
"""Whole-loop bench."""

import math
import os
import sys
from collections import namedtuple
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from dulce import cdr, model  # noqa: E402
from dulce.spice import SimulationError  # noqa: E402
from dulce.waveform import MeasureError  # noqa: E402

FIGURES = ("lock_ns", "bit_errors", "ddj_ps", "offset_ps", "power_mw", "vctrl_v")
PRESETS = {"above": cdr.PRESET_OFFSET, "below": -cdr.PRESET_OFFSET}
START_COUNT = 32
REFINE = 8
ROTATIONS = (0, 32, 64, 96)

Case = namedtuple("Case", "outcome rotation")

# The untrimmed run starts where the model locks soonest, which the transistors reach within about 140 ns.
UNTRIMMED_WINDOW = 160e-9
UNTRIMMED_END = UNTRIMMED_WINDOW + (cdr.WINDOW_BITS + 3) * cdr.PERIOD


def outcome(parameters, start, offset, rotation):
    try:
        figures = model.simulate(parameters, start, offset, rotation=rotation)
    except MeasureError as error:
        figures = model.unmeasured(error)
    return Case(model.Outcome(start, offset, figures), rotation)


def model_worst_starts(parameters):
    """The start and rotation with the model's worst jitter for each preset sign, and the quickest lock.

    The jitter rises toward the start at which the loop slips a cycle and falls past it, so the
    coarse sweep's worst is refined at eight times its spacing."""
    model.compile_model()
    jobs = [(index / START_COUNT, offset, rotation)
            for rotation in ROTATIONS for offset in PRESETS.values() for index in range(START_COUNT)]
    with ThreadPoolExecutor(max_workers=model.PROCESSES) as pool:
        cases = list(pool.map(lambda job: outcome(parameters, *job), jobs))
    print(f"  model: {len(cases)} runs over {START_COUNT} starts, both presets and rotations {ROTATIONS}", flush=True)
    starts = {}
    for name, offset in PRESETS.items():
        mine = [case for case in cases if case.outcome.preset_offset == offset]
        _, coarse = worst_case(mine)
        step = 1 / START_COUNT / REFINE
        near = [((coarse.outcome.start + index * step) % 1, offset, coarse.rotation) for index in range(-REFINE + 1, REFINE)]
        with ThreadPoolExecutor(max_workers=model.PROCESSES) as pool:
            refined = list(pool.map(lambda job: outcome(parameters, *job), near))
        value, chosen = worst_case(refined + [coarse])
        lock, _ = model.worst([case.outcome for case in mine], "lock_ns")
        print(f"  model, preset {name}: worst jitter {value:.2f} ps from start {chosen.outcome.start:.4f} UI, "
              f"rotation {chosen.rotation}, worst lock {lock:.1f} ns", flush=True)
        print(f"model_ddj_{name}_ps = {value:.3f}")
        print(f"model_lock_{name}_ns = {lock:.3f}")
        starts[name] = (chosen.outcome.start, chosen.rotation)
    quickest = min(cases, key=lambda case: case.outcome.figures["lock_ns"]
                   if not math.isnan(case.outcome.figures["lock_ns"]) else math.inf)
    starts["untrimmed"] = (quickest.outcome.start, quickest.rotation)
    print(f"  model: quickest lock {quickest.outcome.figures['lock_ns']:.1f} ns from start {quickest.outcome.start:.4f} UI",
          flush=True)
    return starts


def worst_case(cases):
    value, chosen = model.worst([case.outcome for case in cases], "ddj_ps")
    return value, next(case for case in cases if case.outcome is chosen)


def main():
    conditions = cdr.Conditions.from_environment()
    print(f"loop bench at {os.environ.get('SIGNOFF_CORNER', '?')}: {conditions.vdd} V, {conditions.temp} C", flush=True)
    figures = dict.fromkeys(FIGURES, math.nan)
    untrimmed = error = math.nan
    runs = {}
    try:
        # trim at 1.8 V and 27 C
        codes = cdr.trim(conditions)
        print(f"band_code = {codes.band}")
        print(f"pump_code = {codes.pump}")
        print(f"delay_code = {codes.delay}")

        # model at the bench's own block parameters
        parameters = model.measure_parameters(conditions, codes)
        parameters.write(conditions.folder / "model_parameters.txt")
        starts = model_worst_starts(parameters)
        model_vctrl = model.locked_vctrl(parameters)
        print(f"model_vctrl_v = {model_vctrl:.4f}")

        # transistor loop from the model's worst start, each preset sign side by side
        locked = cdr.locked_vctrl(conditions, codes.band)
        print(f"vco_vctrl_v = {locked:.4f}")
        for name, offset in PRESETS.items():
            folder = conditions.folder / f"loop_{name}"
            preset = locked + offset
            start, rotation = starts[name]
            phase = cdr.start_phase(conditions, codes, preset, folder=folder / "start", rotation=rotation)
            process = cdr.run_loop(conditions, codes, preset, phase + start * cdr.PERIOD, folder, rotation=rotation)
            runs[name] = (process, folder, cdr.WINDOW_START)

        # untrimmed codes beside them, from the model's quickest start
        folder = conditions.folder / "loop_untrimmed"
        nominal = cdr.Codes(band=codes.band)
        start, rotation = starts["untrimmed"]
        phase = cdr.start_phase(conditions, nominal, locked, folder=folder / "start", rotation=rotation)
        process = cdr.run_loop(conditions, nominal, locked, phase + start * cdr.PERIOD, folder, end=UNTRIMMED_END,
                               rotation=rotation)
        runs["untrimmed"] = (process, folder, UNTRIMMED_WINDOW)

        # figures of each run, then the worse of the two trimmed runs
        results = {}
        for name, (process, folder, window) in runs.items():
            cdr.finish_loop(process, folder)
            results[name] = cdr.loop_figures(folder / "loop.txt", conditions.vdd, window, conditions.flat)
            print(f"  {name}: " + ", ".join(f"{key} {value:.4g}" for key, value in results[name].items()), flush=True)
        untrimmed = results["untrimmed"]["offset_ps"]
        figures = cdr.worse([results[name] for name in PRESETS])
        error = max(abs(model_vctrl - results[name]["vctrl_v"]) for name in PRESETS) * 1e3
    except SimulationError as error_:
        print(f"loop: {error_}", file=sys.stderr)
        return 1
    except MeasureError as error_:
        print(f"loop: no value: {error_}", flush=True)
    finally:
        for process, _, _ in runs.values():
            if process.poll() is None:
                process.kill()
                process.wait()
        print(f"cpu_s = {cdr.cpu_seconds():.1f}")
    for name in FIGURES:
        value = figures[name]
        print(f"{name} = {value:.4f}" if not math.isnan(value) else f"{name} = nan")
    print(f"offset_untrimmed_ps = {untrimmed:.4f}" if not math.isnan(untrimmed) else "offset_untrimmed_ps = nan")
    print(f"vctrl_error_mv = {error:.3f}" if not math.isnan(error) else "vctrl_error_mv = nan")
    return 0


if __name__ == "__main__":
    sys.exit(main())
