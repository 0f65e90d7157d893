#!/usr/bin/env python3
"""Skew between clock and clock_b at the VCO outputs."""

import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from dulce.measure import crossings, half_period_error  # noqa: E402
from dulce.waveform import MeasureError, read_table  # noqa: E402

START = 5e-9
CYCLES = 8


def crossing_offset(time, clock, clock_b, level):
    """Mean time from each clock edge to the nearest opposite edge of clock_b, for rising and falling clock edges."""
    offsets = []
    for direction, opposite in (("rise", "fall"), ("fall", "rise")):
        edges = [edge for edge in crossings(time, clock, level, direction) if edge >= START]
        others = [edge for edge in crossings(time, clock_b, level, opposite) if edge >= START]
        if len(edges) < CYCLES or not others:
            raise MeasureError(f"{len(edges)} {direction} edges of clock after {START * 1e9:g} ns, and {CYCLES} are needed")
        nearest = [min((other - edge for other in others), key=abs) for edge in edges]
        offsets.append(sum(nearest) / len(nearest))
    return offsets


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    vdd = float(os.environ.get("SIGNOFF_VDD", "nan"))
    try:
        table = read_table(folder / "skew.txt", ["v(xcdr.clock)", "v(xcdr.clock_b)"])
        args = (table["time"], table["v(xcdr.clock)"], table["v(xcdr.clock_b)"], vdd / 2)
        skew = half_period_error(*args)
        rising, falling = crossing_offset(*args)
    except (MeasureError, OSError) as error:
        print(f"skew: no value: {error}", file=sys.stderr)
        print("skew_ps = nan")
        return 1
    print(f"skew_ps = {abs(skew) * 1e12:.2f}")
    print(f"skew_signed_ps = {skew * 1e12:.2f}")
    print(f"crossing_ps = {max(abs(rising), abs(falling)) * 1e12:.2f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
