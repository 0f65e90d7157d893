#!/usr/bin/env python3
"""Model against transistor loop at several starts."""

import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from dulce import cdr, model  # noqa: E402
from dulce.spice import SimulationError  # noqa: E402
from dulce.waveform import MeasureError  # noqa: E402

# starts in UI with the preset sign of each
CASES = ((0.0, 1), (0.25, -1), (0.5, 1), (0.75, -1), (0.95, -1))
COMPARED = ("lock_ns", "ddj_ps", "offset_ps", "vctrl_v")


def label(start, sign):
    return f"start_{round(start * 100):02d}_{'above' if sign > 0 else 'below'}"


def main():
    conditions = cdr.Conditions.from_environment()
    print(f"compare bench at {os.environ.get('SIGNOFF_CORNER', '?')}: {conditions.vdd} V, {conditions.temp} C", flush=True)
    runs = {}
    try:
        # codes and block parameters as the loop bench takes them
        codes = cdr.trim(conditions)
        parameters = model.measure_parameters(conditions, codes)
        locked = cdr.locked_vctrl(conditions, codes.band)

        # transistor runs side by side
        for start, sign in CASES:
            name = label(start, sign)
            folder = conditions.folder / name
            preset = locked + sign * cdr.PRESET_OFFSET
            phase = cdr.start_phase(conditions, codes, preset, folder=folder / "start")
            runs[name] = (cdr.run_loop(conditions, codes, preset, phase + start * cdr.PERIOD, folder), folder)

        # model at the same starts while they run
        predicted = {label(start, sign): model.simulate(parameters, start, sign * cdr.PRESET_OFFSET)
                     for start, sign in CASES}

        # both, case by case
        for name, (process, folder) in runs.items():
            cdr.finish_loop(process, folder)
            try:
                measured = cdr.loop_figures(folder / "loop.txt", conditions.vdd, flat=conditions.flat)
            except MeasureError as error:
                print(f"  {name}: transistors give no value: {error}", flush=True)
                measured = dict.fromkeys(COMPARED, float("nan"))
            for figure in COMPARED:
                print(f"{name}_{figure}_transistors = {measured[figure]:.4f}")
                print(f"{name}_{figure}_model = {predicted[name][figure]:.4f}")
    except (SimulationError, MeasureError) as error:
        print(f"compare: {error}", file=sys.stderr)
        return 1
    finally:
        for process, _ in runs.values():
            if process.poll() is None:
                process.kill()
                process.wait()
        print(f"cpu_s = {cdr.cpu_seconds():.1f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
