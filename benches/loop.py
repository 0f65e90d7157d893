#!/usr/bin/env python3
"""Whole-loop bench."""

import math
import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from dulce import cdr  # noqa: E402
from dulce.spice import SimulationError  # noqa: E402
from dulce.waveform import MeasureError  # noqa: E402

FIGURES = ("lock_ns", "bit_errors", "ddj_ps", "offset_ps", "power_mw", "vctrl_v")


def main():
    conditions = cdr.Conditions.from_environment()
    print(f"loop bench at {os.environ.get('SIGNOFF_CORNER', '?')}: {conditions.vdd} V, {conditions.temp} C", flush=True)
    figures = dict.fromkeys(FIGURES, math.nan)
    try:
        # trim at 1.8 V and 27 C
        codes = cdr.trim(conditions)
        print(f"band_code = {codes.band}")
        print(f"pump_code = {codes.pump}")
        print(f"delay_code = {codes.delay}")
        print(f"offset_untrimmed_ps = {-codes.notes['untrimmed_fc'] / codes.notes['arm_ua'] * 1e3:.2f}")

        # preset and start phase at the corner
        locked = cdr.locked_vctrl(conditions, codes.band)
        preset = locked + cdr.PRESET_OFFSET
        phase = cdr.start_phase(conditions, codes, preset)
        print(f"vco_vctrl_v = {locked:.4f}")

        # whole loop
        folder = conditions.folder / "loop"
        cdr.finish_loop(cdr.run_loop(conditions, codes, preset, phase, folder), folder)
        figures = cdr.loop_figures(folder / "loop.txt", conditions.vdd)
    except SimulationError as error:
        print(f"loop: {error}", file=sys.stderr)
        return 1
    except MeasureError as error:
        print(f"loop: no value: {error}", flush=True)
    finally:
        print(f"cpu_s = {cdr.cpu_seconds():.1f}")
    for name in FIGURES:
        value = figures[name]
        print(f"{name} = {value:.4f}" if not math.isnan(value) else f"{name} = nan")
    return 0


if __name__ == "__main__":
    sys.exit(main())
