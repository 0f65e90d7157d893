#!/usr/bin/env python3
"""Whole-loop bench."""

import math
import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from dulce import cdr, model  # noqa: E402
from dulce.spice import SimulationError  # noqa: E402
from dulce.waveform import MeasureError  # noqa: E402

FIGURES = ("lock_ns", "bit_errors", "ddj_ps", "offset_ps", "power_mw", "vctrl_v")
PRESETS = {"above": cdr.PRESET_OFFSET, "below": -cdr.PRESET_OFFSET}
START_COUNT = 32

# The untrimmed run starts locked, so its window can open early.
UNTRIMMED_START = 0.5
UNTRIMMED_WINDOW = 150e-9
UNTRIMMED_END = UNTRIMMED_WINDOW + (cdr.WINDOW_BITS + 3) * cdr.PERIOD


def model_worst_starts(parameters):
    """The start with the model's worst jitter for each preset sign."""
    outcomes = model.start_sweep(parameters, count=START_COUNT)
    starts = {}
    for name, offset in PRESETS.items():
        mine = [outcome for outcome in outcomes if outcome.preset_offset == offset]
        value, outcome = model.worst(mine, "ddj_ps")
        lock, _ = model.worst(mine, "lock_ns")
        print(f"  model, preset {name}: worst jitter {value:.2f} ps from start {outcome.start:.4f} UI, "
              f"worst lock {lock:.1f} ns", flush=True)
        print(f"model_ddj_{name}_ps = {value:.3f}")
        starts[name] = outcome.start
    return starts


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
        starts = model_worst_starts(parameters)
        model_vctrl = model.locked_vctrl(parameters)
        print(f"model_vctrl_v = {model_vctrl:.4f}")

        # transistor loop from the model's worst start, each preset sign side by side
        locked = cdr.locked_vctrl(conditions, codes.band)
        print(f"vco_vctrl_v = {locked:.4f}")
        for name, offset in PRESETS.items():
            folder = conditions.folder / f"loop_{name}"
            preset = locked + offset
            phase = cdr.start_phase(conditions, codes, preset, folder=folder / "start")
            process = cdr.run_loop(conditions, codes, preset, phase + starts[name] * cdr.PERIOD, folder)
            runs[name] = (process, folder, cdr.WINDOW_START)

        # untrimmed codes beside them, started near lock
        folder = conditions.folder / "loop_untrimmed"
        nominal = cdr.Codes(band=codes.band)
        phase = cdr.start_phase(conditions, nominal, locked, folder=folder / "start")
        process = cdr.run_loop(conditions, nominal, locked, phase + UNTRIMMED_START * cdr.PERIOD, folder,
                               end=UNTRIMMED_END)
        runs["untrimmed"] = (process, folder, UNTRIMMED_WINDOW)

        # figures of each run, then the worse of the two trimmed runs
        results = {}
        for name, (process, folder, window) in runs.items():
            cdr.finish_loop(process, folder)
            results[name] = cdr.loop_figures(folder / "loop.txt", conditions.vdd, window)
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
