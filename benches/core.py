#!/usr/bin/env python3
"""Core pump weight bench."""

import dataclasses
import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from dulce import cdr  # noqa: E402
from dulce.spice import SimulationError  # noqa: E402
from dulce.waveform import MeasureError  # noqa: E402

LEVELS = (0.6, 0.9, 1.2)
BIAS = 5e-6


def main():
    conditions = dataclasses.replace(cdr.Conditions.from_environment(), bench_bias=BIAS)
    print(f"core bench at {os.environ.get('SIGNOFF_CORNER', '?')}, bias inputs from {BIAS * 1e6:g} uA sources, "
          f"{'extracted' if conditions.flat else 'schematic'} core", flush=True)
    try:
        # code from the arm currents at 1.8 V and 27 C
        code, _ = cdr.pump_search(conditions)
        print(f"pump_code = {code}")

        # ratios at the corner with the code held
        for level in LEVELS:
            currents = cdr.pump_currents(conditions, code, level, trim=False, name="corner")
            print(f"  vctrl {level} V: arm1 {currents['arm1'] * 1e6:.3f} uA, arm3 {currents['arm3'] * 1e6:.3f} uA, "
                  f"sink {-currents['sink'] * 1e6:.3f} uA", flush=True)
            for ratio in cdr.ratios(currents).values():
                print(f"ratio = {ratio:.5f}")
        print(f"cpu_s = {cdr.cpu_seconds():.1f}")
    except SimulationError as error:
        print(f"core: {error}", file=sys.stderr)
        return 1
    except MeasureError as error:
        print(f"core: no value: {error}")
        print("ratio = nan")
    return 0


if __name__ == "__main__":
    sys.exit(main())
