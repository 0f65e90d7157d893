#!/usr/bin/env python3
"""VCO range for the band chosen at 1.8 V and 27 C."""

import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from dulce.cdr import nearest_band  # noqa: E402
from dulce.measure import frequency  # noqa: E402
from dulce.waveform import MeasureError, read_table  # noqa: E402

TRIM_VDD = 1.8


def clock_frequency(path, vdd):
    table = read_table(path, ["v(clock_out)"])
    return frequency(table["time"], table["v(clock_out)"], vdd / 2, after=8e-9)


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    vdd = float(os.environ.get("SIGNOFF_VDD", "nan"))
    try:
        trim = {band: clock_frequency(folder / f"trim_{band}.txt", TRIM_VDD) for band in range(4)}
        band = nearest_band(trim)
        low = clock_frequency(folder / f"corner_{band}_0.6.txt", vdd)
        high = clock_frequency(folder / f"corner_{band}_1.2.txt", vdd)
    except (MeasureError, OSError) as error:
        print(f"vco: no value: {error}", file=sys.stderr)
        print("f_low_mhz = nan")
        print("f_high_mhz = nan")
        return 1
    for number, value in sorted(trim.items()):
        print(f"band{number}_trim_mhz = {value / 1e6:.2f}")
    print(f"band_code = {band}")
    print(f"f_low_mhz = {low / 1e6:.2f}")
    print(f"f_high_mhz = {high / 1e6:.2f}")
    print(f"kvco_mhz_per_v = {(high - low) / 0.6 / 1e6:.1f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
