#!/usr/bin/env python3
"""VCO tuning curve bench."""

import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from dulce import cdr  # noqa: E402
from dulce.spice import SimulationError  # noqa: E402
from dulce.waveform import MeasureError  # noqa: E402

BANDS = range(4)
LEVELS = tuple(round(0.5 + 0.1 * step, 1) for step in range(9))


def figure_name(band, level):
    return f"f_b{band}_{round(level * 1000)}mv_mhz"


def main():
    conditions = cdr.Conditions.from_environment()
    print(f"tuning bench at {os.environ.get('SIGNOFF_CORNER', '?')}: {conditions.vdd} V, {conditions.temp} C", flush=True)
    try:
        for band in BANDS:
            print(f"band {band}", flush=True)
            for level in LEVELS:
                # measure one level at a time, so that a VCO stopped at one end leaves the others
                try:
                    frequency = cdr.vco_frequencies(conditions, band, (level,), f"tuning_b{band}")[level]
                    print(f"{figure_name(band, level)} = {frequency / 1e6:.3f}")
                except MeasureError as error:
                    print(f"  band {band} at {level} V: no value: {error}", flush=True)
                    print(f"{figure_name(band, level)} = nan")
    except SimulationError as error:
        print(f"tuning: {error}", file=sys.stderr)
        return 1
    finally:
        print(f"cpu_s = {cdr.cpu_seconds():.1f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
