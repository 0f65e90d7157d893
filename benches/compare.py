#!/usr/bin/env python3
"""Model against transistor loop at several starts."""

import math
import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from dulce import cdr, model  # noqa: E402
from dulce.spice import SimulationError  # noqa: E402
from dulce.sweep import PRESETS, model_worst_starts  # noqa: E402
from dulce.waveform import MeasureError  # noqa: E402

# starts away from the model's worst, in UI, with their preset and rotation
SPREAD = ((0.25, "below", 0), (0.75, "above", 0))
COMPARED = ("lock_ns", "ddj_ps", "floor_ps", "offset_ps", "vctrl_v")


def label(start, preset, rotation):
    return f"start_{round(start * 1000):03d}_{preset}_{rotation}"


def main():
    conditions = cdr.Conditions.from_environment()
    print(f"compare bench at {os.environ.get('SIGNOFF_CORNER', '?')}: {conditions.vdd} V, {conditions.temp} C", flush=True)
    runs = {}
    try:
        # codes, block parameters and the model's worst starts as the loop bench takes them
        codes = cdr.trim(conditions)
        parameters = model.measure_parameters(conditions, codes)
        parameters.write(conditions.folder / "model_parameters.txt")
        starts, _ = model_worst_starts(parameters)
        cases = [(*starts[preset], preset) for preset in PRESETS]
        cases += [(start, rotation, preset) for start, preset, rotation in SPREAD]
        locked = cdr.locked_vctrl(conditions, codes.band)

        # transistor runs side by side
        for start, rotation, preset in cases:
            name = label(start, preset, rotation)
            folder = conditions.folder / name
            level = locked + PRESETS[preset]
            phase = cdr.start_phase(conditions, codes, level, folder=folder / "start", rotation=rotation)
            process = cdr.run_loop(conditions, codes, level, phase + start * cdr.PERIOD, folder, rotation=rotation)
            runs[name] = (process, folder, start, rotation, preset)

        # the model at the same starts while they run, then both case by case
        print("case  figure  transistors  model", flush=True)
        for name, (process, folder, start, rotation, preset) in runs.items():
            predicted = model.simulate(parameters, start, PRESETS[preset], rotation=rotation)
            cdr.finish_loop(process, folder)
            try:
                measured = cdr.loop_figures(folder / "loop.txt", conditions.vdd, flat=conditions.flat)
            except MeasureError as error:
                print(f"  {name}: the transistors give no value: {error}", flush=True)
                measured = dict.fromkeys(COMPARED, math.nan)
            for figure in COMPARED:
                print(f"{name}_{figure}_transistors = {measured[figure]:.4f}")
                print(f"{name}_{figure}_model = {predicted[figure]:.4f}")
            for figure in ("floor_ps", "offset_ps"):
                print(f"{name}_{figure}_error = {predicted[figure] - measured[figure]:.4f}")
    except (SimulationError, MeasureError) as error:
        print(f"compare: {error}", file=sys.stderr)
        return 1
    finally:
        for process, *_ in runs.values():
            if process.poll() is None:
                process.kill()
                process.wait()
        print(f"cpu_s = {cdr.cpu_seconds():.1f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
