#!/usr/bin/env python3
"""Core sampling offset bench."""

import math
import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from dulce import cdr  # noqa: E402
from dulce.spice import SimulationError  # noqa: E402
from dulce.waveform import MeasureError  # noqa: E402


def main():
    conditions = cdr.Conditions.from_environment()
    print(f"core offset bench at {os.environ.get('SIGNOFF_CORNER', '?')}: {conditions.vdd} V, {conditions.temp} C, "
          f"seed {os.environ.get('SIGNOFF_SEED') or 'none'}", flush=True)
    figures = {"offset_ps": math.nan, "offset_untrimmed_ps": math.nan}
    try:
        # pump and delay codes at 1.8 V and 27 C, as the loop bench chooses them
        pump, chosen = cdr.pump_search(conditions)
        delay, phase = cdr.delay_search(conditions, pump)
        print(f"pump_code = {pump}")
        print(f"delay_code = {delay}")
        slope = (chosen["arm1"] + chosen["arm3"]) / 2

        # zero net charge at the corner, trimmed and untrimmed
        trimmed = cdr.null_offset(conditions, delay, pump, phase, "trimmed", slope)
        figures["offset_ps"] = trimmed * 1e12
        untrimmed = cdr.null_offset(conditions, cdr.NOMINAL_CODE, cdr.NOMINAL_CODE, phase, "untrimmed", slope)
        figures["offset_untrimmed_ps"] = untrimmed * 1e12
    except SimulationError as error:
        print(f"core_offset: {error}", file=sys.stderr)
        return 1
    except MeasureError as error:
        print(f"core_offset: no value: {error}", flush=True)
    finally:
        print(f"cpu_s = {cdr.cpu_seconds():.1f}")
    for name, value in figures.items():
        print(f"{name} = {value:.2f}" if not math.isnan(value) else f"{name} = nan")
    return 0


if __name__ == "__main__":
    sys.exit(main())
