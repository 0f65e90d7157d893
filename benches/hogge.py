#!/usr/bin/env python3
"""Triwave against Hogge bench."""

import math
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from dulce import cdr  # noqa: E402
from dulce.spice import SimulationError  # noqa: E402
from dulce.waveform import MeasureError  # noqa: E402

START = 0.5
WINDOW = 150e-9
END = WINDOW + (cdr.WINDOW_BITS + 3) * cdr.PERIOD

def main():
    conditions = cdr.Conditions.from_environment()
    print(f"hogge bench: {conditions.vdd} V, {conditions.temp} C", flush=True)
    try:
        codes = cdr.trim(conditions)
        # start at the locked vctrl and phase, so that the window holds the pattern's jitter and not the settling
        preset = cdr.locked_vctrl(conditions, codes.band)
        phase = cdr.start_phase(conditions, codes, preset) + START * cdr.PERIOD

        # both connections side by side
        runs = {}
        for name, deck, flat in (("triwave", "loop.sp", conditions.flat), ("hogge", "hogge.sp", False)):
            folder = conditions.folder / name
            runs[name] = (cdr.run_loop(conditions, codes, preset, phase, folder, deck, END, flat=flat), folder, flat)
        jitter = {}
        for name, (process, folder, flat) in runs.items():
            cdr.finish_loop(process, folder)
            jitter[name] = cdr.loop_figures(folder / "loop.txt", conditions.vdd, WINDOW, flat)["ddj_ps"]
            print(f"ddj_{name}_ps = {jitter[name]:.3f}")
    except SimulationError as error:
        print(f"hogge: {error}", file=sys.stderr)
        return 1
    except MeasureError as error:
        print(f"hogge: no value: {error}")
        print("jitter_ratio = nan")
        return 0
    finally:
        print(f"cpu_s = {cdr.cpu_seconds():.1f}")
    ratio = jitter["triwave"] / jitter["hogge"] if jitter["hogge"] > 0 else math.nan
    print(f"jitter_ratio = {ratio:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
