#!/usr/bin/env python3
"""Pump ratio over the control voltage bench."""

import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from dulce import cdr  # noqa: E402
from dulce.spice import SimulationError  # noqa: E402
from dulce.waveform import MeasureError  # noqa: E402

LEVELS = tuple(round(0.6 + 0.1 * step, 1) for step in range(7))
ARMS = ("arm1", "arm3")


def figure_name(arm, level):
    return f"ratio_{arm}_{round(level * 1000)}mv"


def main():
    conditions = cdr.Conditions.from_environment()
    print(f"ratio curve bench at {os.environ.get('SIGNOFF_CORNER', '?')}: {conditions.vdd} V, {conditions.temp} C", flush=True)
    try:
        # code from the arm currents at 1.8 V and 27 C
        code, _ = cdr.pump_search(conditions)
        print(f"pump_code = {code}")

        # ratios at the corner with the code held
        for level in LEVELS:
            try:
                currents = cdr.pump_currents(conditions, code, level, trim=False, name="curve")
                print(f"  vctrl {level} V: arm1 {currents['arm1'] * 1e6:.3f} uA, arm3 {currents['arm3'] * 1e6:.3f} uA, "
                      f"sink {-currents['sink'] * 1e6:.3f} uA", flush=True)
                found = cdr.ratios(currents)
            except MeasureError as error:
                print(f"  vctrl {level} V: no value: {error}", flush=True)
                found = dict.fromkeys(ARMS, float("nan"))
            for arm in ARMS:
                print(f"{figure_name(arm, level)} = {found[arm]:.5f}")
    except SimulationError as error:
        print(f"ratio_curve: {error}", file=sys.stderr)
        return 1
    except MeasureError as error:
        print(f"ratio_curve: no code: {error}")
        for level in LEVELS:
            for arm in ARMS:
                print(f"{figure_name(arm, level)} = nan")
    finally:
        print(f"cpu_s = {cdr.cpu_seconds():.1f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
