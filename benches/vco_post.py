#!/usr/bin/env python3
"""VCO range for the band chosen at 1.8 V and 27 C."""

import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from dulce.cdr import nearest_band  # noqa: E402
from dulce.measure import crossings, frequency, half_period_error  # noqa: E402
from dulce.waveform import MeasureError, read_table  # noqa: E402

TRIM_VDD = 1.8
START = 5e-9
PERIODS = 10


def trim_frequency(time, values, level):
    """Frequency over the first ten periods after the start, as the deck's band choice reads it."""
    edges = [edge for edge in crossings(time, values, level) if edge >= START]
    if len(edges) < PERIODS + 1:
        raise MeasureError(f"{len(edges)} rising edges after {START * 1e9:g} ns, and {PERIODS + 1} are needed")
    return PERIODS / (edges[PERIODS] - edges[0])


def clock_table(path):
    return read_table(path, ["v(clock_out)"])


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    vdd = float(os.environ.get("SIGNOFF_VDD", "nan"))
    try:
        # trim runs at 1.8 V and 27 C
        trim = {}
        for band in range(4):
            table = clock_table(folder / f"trim_{band}.txt")
            trim[band] = trim_frequency(table["time"], table["v(clock_out)"], TRIM_VDD / 2)
        band = nearest_band(trim)

        # corner runs of the chosen band only
        stray = sorted(path.name for path in folder.glob("corner_*.txt") if not path.name.startswith(f"corner_{band}_"))
        if stray:
            raise MeasureError(f"the deck ran another band than band {band}: {', '.join(stray)}")
        results, skews = {}, {}
        for level in ("0.6", "1.2"):
            table = read_table(folder / f"corner_{band}_{level}.txt", ["v(clock_out)", "v(clock)", "v(clock_b)"])
            results[level] = frequency(table["time"], table["v(clock_out)"], vdd / 2, after=START, cycles=PERIODS)
            skews[level] = half_period_error(table["time"], table["v(clock)"], table["v(clock_b)"], vdd / 2, start=START)
    except (MeasureError, OSError, ValueError) as error:
        print(f"vco: no value: {error}", file=sys.stderr)
        print("f_low_mhz = nan")
        print("f_high_mhz = nan")
        print("skew_ps = nan")
        return 1

    for number, value in sorted(trim.items()):
        print(f"band{number}_trim_mhz = {value / 1e6:.2f}")
    print(f"band_code = {band}")
    print(f"f_low_mhz = {results['0.6'] / 1e6:.2f}")
    print(f"f_high_mhz = {results['1.2'] / 1e6:.2f}")
    print(f"kvco_mhz_per_v = {(results['1.2'] - results['0.6']) / 0.6 / 1e6:.1f}")
    for level, skew in skews.items():
        print(f"skew_{level.replace('.', 'v')}_signed_ps = {skew * 1e12:.2f}")
    print(f"skew_ps = {max(abs(skew) for skew in skews.values()) * 1e12:.2f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
