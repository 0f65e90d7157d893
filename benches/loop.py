#!/usr/bin/env python3
"""Whole-loop bench."""

import math
import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from dulce import cdr, model  # noqa: E402
from dulce.sweep import LATE_LOCK_NS, PRESETS, late_starts, model_worst_starts  # noqa: E402
from dulce.spice import SimulationError  # noqa: E402
from dulce.waveform import MeasureError  # noqa: E402

FIGURES = ("lock_ns", "bit_errors", "ddj_ps", "floor_ps", "offset_ps", "power_mw", "vctrl_v")


def main():
    conditions = cdr.Conditions.from_environment()
    print(f"loop bench at {os.environ.get('SIGNOFF_CORNER', '?')}: {conditions.vdd} V, {conditions.temp} C", flush=True)
    figures = dict.fromkeys(FIGURES, math.nan)
    untrimmed = error = acquire = late = math.nan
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
        starts, cases = model_worst_starts(parameters)
        late = len(late_starts(cases))
        print(f"  model: {late} of {len(cases)} starts lock later than {LATE_LOCK_NS} ns or never", flush=True)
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
            runs[name] = (process, folder)

        # while they run: the model's acquisition from 0.5% off, from each sign's slowest start
        slowest = {1: starts["slowest_above"], -1: starts["slowest_below"]}
        locks = model.acquisition(parameters, slowest)
        for sign, value in locks.items():
            print(f"acquire_{'high' if sign > 0 else 'low'}_ns = {value:.4f}")
        acquire = max(locks.values()) if not any(map(math.isnan, locks.values())) else math.nan

        # and the core's offset at the untrimmed codes, from the zero of its net charge at the corner
        try:
            untrimmed = cdr.null_offset(conditions, cdr.NOMINAL_CODE, cdr.NOMINAL_CODE, codes.notes["phase"],
                                        "untrimmed", codes.notes["arm_ua"] * 1e-6) * 1e12
        except MeasureError as error_:
            print(f"loop: no untrimmed offset: {error_}", flush=True)

        # figures of each run, then the worse of the two
        results = {}
        for name, (process, folder) in runs.items():
            cdr.finish_loop(process, folder)
            results[name] = cdr.loop_figures(folder / "loop.txt", conditions.vdd, flat=conditions.flat)
            print(f"  {name}: " + ", ".join(f"{key} {value:.4g}" for key, value in results[name].items()), flush=True)
        figures = cdr.worse([results[name] for name in PRESETS])
        error = max(abs(model_vctrl - results[name]["vctrl_v"]) for name in PRESETS) * 1e3
    except SimulationError as error_:
        print(f"loop: {error_}", file=sys.stderr)
        return 1
    except MeasureError as error_:
        print(f"loop: no value: {error_}", flush=True)
    finally:
        for process, _ in runs.values():
            if process.poll() is None:
                process.kill()
                process.wait()
        print(f"cpu_s = {cdr.cpu_seconds():.1f}")
    for name in FIGURES:
        print(f"{name} = {number(figures[name])}")
    for name, value in (("offset_untrimmed_ps", untrimmed), ("vctrl_error_mv", error), ("acquire_ns", acquire),
                        ("late_starts", late)):
        print(f"{name} = {number(value)}")
    return 0


def number(value):
    return "nan" if math.isnan(value) else f"{value:.4f}"


if __name__ == "__main__":
    sys.exit(main())
