#!/usr/bin/env python3
"""Loop model bench."""

import math
import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from dulce import cdr, model  # noqa: E402
from dulce.spice import SimulationError  # noqa: E402
from dulce.waveform import MeasureError  # noqa: E402

WORST = (("ddj", "ddj_ps", "_ps", False), ("lock", "lock_ns", "_ns", False), ("offset", "offset_ps", "_ps", True),
         ("bit_errors", "bit_errors", "", False))
SIGNS = {1: "high", -1: "low"}


def figure_names():
    names = ["nominal_vctrl_v", "locked_vctrl_v"]
    for label, _, unit, _ in WORST:
        names += [f"worst_{label}{unit}", f"worst_{label}_start_ui", f"worst_{label}_preset_mv"]
        for name in SIGNS.values():
            names += [f"{label}_{name}{unit}", f"{label}_{name}_start_ui"]
    return names + [f"acquire_{name}_ns" for name in SIGNS.values()] + ["acquire_ns"]


def sweep_figures(outcomes):
    """Worst figures over every start, and for each preset sign, with the start that gave each."""
    found = {}
    for label, key, unit, magnitude in WORST:
        value, outcome = model.worst(outcomes, key, magnitude)
        found |= {f"worst_{label}{unit}": value, f"worst_{label}_start_ui": outcome.start,
                  f"worst_{label}_preset_mv": outcome.preset_offset * 1e3}
        for sign, name in SIGNS.items():
            value, outcome = model.worst([item for item in outcomes if item.preset_offset * sign > 0], key, magnitude)
            found |= {f"{label}_{name}{unit}": value, f"{label}_{name}_start_ui": outcome.start}
    return found


def print_sweep(outcomes):
    print("  start_ui  preset_mv  lock_ns  ddj_ps  offset_ps  errors  vctrl_v")
    for outcome in outcomes:
        values = outcome.figures
        print(f"  {outcome.start:8.4f}  {outcome.preset_offset * 1e3:+9.0f}  {values['lock_ns']:7.1f}  {values['ddj_ps']:6.2f}"
              f"  {values['offset_ps']:9.2f}  {values['bit_errors']:6.0f}  {values['vctrl_v']:7.4f}")
        for name, reason in values["reasons"].items():
            print(f"    no {name}: {reason}")


def main():
    conditions = cdr.Conditions.from_environment()
    print(f"model bench at {os.environ.get('SIGNOFF_CORNER', '?')}: {conditions.vdd} V, {conditions.temp} C", flush=True)
    figures = dict.fromkeys(figure_names(), math.nan)
    try:
        # trim at 1.8 V and 27 C, then the block runs at the corner
        codes = cdr.trim(conditions)
        print(f"band_code = {codes.band}")
        print(f"pump_code = {codes.pump}")
        print(f"delay_code = {codes.delay}")
        parameters = model.measure_parameters(conditions, codes)
        path = conditions.folder / "model_parameters.txt"
        parameters.write(path)
        print(f"model parameters ({path}):")
        print("".join(f"  {line}\n" for line in parameters.text().splitlines()), end="", flush=True)

        figures["nominal_vctrl_v"] = model.nominal_vctrl(parameters)

        # start sweep with the preset 10 mV above and below
        print("start sweep: 32 starts, preset 10 mV above and below", flush=True)
        outcomes = model.start_sweep(parameters, count=32)
        print_sweep(outcomes)
        figures |= sweep_figures(outcomes)
        figures["locked_vctrl_v"] = model.locked_vctrl(parameters)

        # acquisition from 0.5% off, each sign from its worst start
        starts = {sign: figures[f"lock_{name}_start_ui"] for sign, name in SIGNS.items()}
        print(f"acquisition from 0.5% off 500 MHz over 3 us, from starts {starts[1]:.4f} and {starts[-1]:.4f} UI", flush=True)
        locks = model.acquisition(parameters, starts)
        for sign, name in SIGNS.items():
            figures[f"acquire_{name}_ns"] = locks[sign]
        figures["acquire_ns"] = max(locks.values()) if not any(map(math.isnan, locks.values())) else math.nan
    except SimulationError as error:
        print(f"model: {error}", file=sys.stderr)
        return 1
    except MeasureError as error:
        print(f"model: no value: {error}", flush=True)
    finally:
        print(f"cpu_s = {cdr.cpu_seconds():.1f}")
    for name, value in figures.items():
        print(f"{name} = nan" if math.isnan(value) else f"{name} = {value:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
