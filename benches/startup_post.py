#!/usr/bin/env python3
"""Bias start-up time from the ramp run."""

import os
import re
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from dulce.measure import settle_time  # noqa: E402
from dulce.waveform import MeasureError, read_table  # noqa: E402

OUTPUTS = ("pump", "buffer", "delay", "vco")


def expected_currents(log):
    found = {}
    for name in OUTPUTS:
        match = re.search(rf"(?m)^expected_{name} = (\S+)\s*$", log)
        if not match:
            raise MeasureError(f"the run printed no expected current for {name}")
        found[name] = float(match[1])
    return found


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    print(f"reading {folder / 'startup.txt'}", file=sys.stderr)
    try:
        expected = expected_currents((folder / "run.log").read_text())
        table = read_table(folder / "startup.txt", ["v(vdd)", *(f"i(v{name})" for name in OUTPUTS)])
        outputs = {name: (table[f"i(v{name})"], expected[name]) for name in OUTPUTS}
        seconds = settle_time(table["time"], table["v(vdd)"], 1.71, outputs)
    except (MeasureError, OSError, ValueError) as error:
        print(f"startup: {error}", file=sys.stderr)
        print("start_ns = nan")
        return 1
    print(f"start_ns = {seconds * 1e9:.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
