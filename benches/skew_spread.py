#!/usr/bin/env python3
"""Spread of the skew deck's figures over mismatch samples."""

import math
import re
import sys
from pathlib import Path

NAMES = ("skew_signed_ps", "crossing_ps")


def read_sample(path):
    """The figures that one sample's post script printed."""
    found = {}
    for line in path.read_text().splitlines():
        match = re.fullmatch(r"(\w+) = (\S+)", line.strip())
        if match and match[1] in NAMES:
            value = float(match[2])
            if not math.isfinite(value):
                raise ValueError(f"{path}: {match[1]} has no value")
            found[match[1]] = value
    missing = [name for name in NAMES if name not in found]
    if missing:
        raise ValueError(f"{path}: no {', '.join(missing)}")
    return found


def spread(values):
    """Mean, sample standard deviation, least and greatest."""
    if len(values) < 2:
        raise ValueError(f"{len(values)} samples, and at least 2 are needed for a spread")
    mean = sum(values) / len(values)
    sigma = math.sqrt(sum((value - mean) ** 2 for value in values) / (len(values) - 1))
    return mean, sigma, min(values), max(values)


def main(arguments):
    if len(arguments) != 1:
        print("usage: skew_spread.py RUN_FOLDER", file=sys.stderr)
        return 2
    logs = sorted(Path(arguments[0]).glob("*_sample_*/post.log"))
    try:
        samples = [read_sample(path) for path in logs]
        print(f"{len(samples)} mismatch samples from {arguments[0]}")
        for name in NAMES:
            mean, sigma, least, greatest = spread([sample[name] for sample in samples])
            print(f"{name}: mean {mean:.2f}, sigma {sigma:.2f}, from {least:.2f} to {greatest:.2f}")
        worst = max(abs(sample["skew_signed_ps"]) for sample in samples)
        print(f"worst skew magnitude: {worst:.2f} ps")
    except (OSError, ValueError) as error:
        print(f"skew spread: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
