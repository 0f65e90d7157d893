#!/usr/bin/env python3
"""Dump buffer loop gain bench."""

import dataclasses
import os
import re
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from dulce import buffer, cdr, measure  # noqa: E402
from dulce.spice import SimulationError  # noqa: E402
from dulce.waveform import MeasureError, read_table  # noqa: E402

POINT = re.compile(r"point state (\d) vctrl (\S+) tracking_mv (\S+) file (\S+)$")
STATES = 3
LEVELS = 13


def main():
    conditions = cdr.Conditions.from_environment()
    print(f"buffer bench at {os.environ.get('SIGNOFF_CORNER', '?')}, loop broken in the extracted core, "
          f"bias from dulce_bias", flush=True)
    try:
        # core with its buffer loop broken
        conditions.folder.mkdir(parents=True, exist_ok=True)
        broken = conditions.folder / "core_broken.spice"
        broken.write_text(buffer.break_loop(Path(conditions.netlist).read_text()))
        conditions = dataclasses.replace(conditions, netlist=str(broken))

        # every arm state and vctrl level in one run
        _, files = cdr.core_bias(conditions)
        log = conditions.simulate("buffer.sp", "buffer", "vdd vdd 0 {vdd}", files=files)
    except SimulationError as error:
        print(f"buffer: {error}", file=sys.stderr)
        return 1

    # margin of each point
    points = []
    try:
        for line in log.splitlines():
            match = POINT.match(line.strip())
            if not match:
                continue
            table = read_table(conditions.folder / "buffer" / match[4], ["loop_real", "loop_imaginary"], "frequency")
            gain, margin, unity = measure.loop_margin(table["frequency"], table["loop_real"], table["loop_imaginary"])
            point = buffer.Point(int(match[1]), float(match[2]), float(match[3]), gain, margin, unity / 1e6)
            print(f"  state {point.state} vctrl {point.level:.2f} V: {point.dc_gain_db:.1f} dB, "
                  f"{point.margin_deg:.1f} degrees at {point.unity_mhz:.1f} MHz, dump {point.tracking_mv:+.2f} mV "
                  "from vctrl", flush=True)
            points.append(point)
        if len(points) != STATES * LEVELS:
            raise MeasureError(f"{len(points)} points in the log, and {STATES * LEVELS} were expected")
    except MeasureError as error:
        print(f"buffer: {error}", file=sys.stderr)
        return 1

    for name, value in buffer.figures(points).items():
        print(f"{name} = {value:.4g}")
    print(f"cpu_s = {cdr.cpu_seconds():.1f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
