"""Waveform tables written by ngspice."""

import math
from pathlib import Path


class MeasureError(Exception):
    """The waveform cannot give the figure asked for."""


def read_table(path, names, scale="time"):
    """Columns of an ngspice wrdata file written with wr_singlescale and wr_vecnames.

    Returns {name: list of floats}, with the scale ("time", or "frequency" for an AC sweep) first.
    Every name asked for must be present."""
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"{path}: no such waveform file")
    lines = [line.split() for line in path.read_text().splitlines() if line.strip()]
    if len(lines) < 3:
        raise MeasureError(f"{path}: the waveform is empty")

    # header row of vector names
    header = [word.lower() for word in lines[0]]
    wanted = [scale, *[name.lower() for name in names]]
    missing = [name for name in wanted if name not in header]
    if missing:
        raise MeasureError(f"{path}: no column {', '.join(missing)} (found {', '.join(header)})")

    # numeric rows
    columns = {name: [] for name in wanted}
    for number, words in enumerate(lines[1:], 2):
        if len(words) != len(header):
            raise MeasureError(f"{path}:{number}: {len(words)} fields where {len(header)} were expected (truncated?)")
        try:
            row = [float(word) for word in words]
        except ValueError:
            raise MeasureError(f"{path}:{number}: a field is not a number") from None
        if not all(math.isfinite(value) for value in row):
            raise MeasureError(f"{path}:{number}: a field is not finite")
        for name in wanted:
            columns[name].append(row[header.index(name)])

    steps = columns[scale]
    if any(later < earlier for earlier, later in zip(steps, steps[1:])):
        raise MeasureError(f"{path}: {scale} runs backwards")
    return columns
