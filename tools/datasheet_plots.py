#!/usr/bin/env python3
"""Datasheet curves from bench output."""

import argparse
import math
import re
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))

import hogge  # noqa: E402
from dulce import cdr, measure  # noqa: E402
from dulce.waveform import MeasureError, read_table  # noqa: E402

SCRIPT = "tools/datasheet_plots.py"
CORNERS = ("tt", "ss_cold", "ff_hot")
BANDS = range(4)
ARMS = ("arm1", "arm3")
VCTRL = "v(xcdr.vctrl)"
WINDOW_MHZ = (475, 525)
WINDOW_V = (0.6, 1.2)
RATIO_LIMITS = (1.90, 2.10)
SIZE_INCHES = (8, 5)
DPI = 100
PLOTS = ("tuning", "ratio", "lock", "hogge")

FIGURE_LINE = re.compile(r"([A-Za-z_]\w*) = (\S+)")
TUNING_NAME = re.compile(r"f_b(\d)_(\d+)mv_mhz")
RATIO_NAME = re.compile(r"ratio_(arm\d)_(\d+)mv")
SUPPLY_LINE = re.compile(r"^\s*\.param\s+vdd\s*=\s*(\S+)", re.I | re.M)


class InputError(Exception):
    """An input that a plot needs is missing or holds no usable value."""


# Bench output

def read_figures(folder):
    """The figures that a command bench printed in its command.log, nan where it printed no value."""
    log = Path(folder) / "command.log"
    if not log.is_file():
        raise InputError(f"{log}: no such file (run the bench first)")
    found = {}
    for line in log.read_text().splitlines():
        match = FIGURE_LINE.fullmatch(line.strip())
        if match:
            try:
                found[match[1]] = float(match[2])
            except ValueError:
                found[match[1]] = math.nan
    if not found:
        raise InputError(f"{log}: no line 'name = number' (the bench did not finish?)")
    return found


def curves(figures, pattern, source):
    """{key: [(vctrl, value)]} from figure names such as f_b2_900mv_mhz, without the points that have no value."""
    found = {}
    for name, value in figures.items():
        match = pattern.fullmatch(name)
        if not match:
            continue
        key = int(match[1]) if match[1].isdigit() else match[1]
        if math.isnan(value):
            print(f"  {source}: {name} has no value, left out", flush=True)
            continue
        found.setdefault(key, []).append((int(match[2]) / 1000, value))
    return {key: sorted(points) for key, points in sorted(found.items())}


def corner_curves(template, corners, pattern, keys, source):
    """Curves of every corner from the bench folders; each key needs two points or more at every corner."""
    result = {}
    for corner in corners:
        folder = Path(template.format(corner=corner))
        print(f"reading {folder}", flush=True)
        found = curves(read_figures(folder), pattern, f"{source} {corner}")
        short = [str(key) for key in keys if len(found.get(key, [])) < 2]
        if short:
            raise InputError(f"{folder}: fewer than two points for {', '.join(short)}")
        result[corner] = found
    return result


# Waveforms

def supply(folder):
    """The corner's vdd from the header that signoff wrote beside the bench's runs."""
    header = Path(folder) / "header.spice"
    if not header.is_file():
        raise InputError(f"{header}: no such file, so the corner's vdd is unknown (give --vdd)")
    match = SUPPLY_LINE.search(header.read_text())
    if not match:
        raise InputError(f"{header}: no .param vdd line (give --vdd)")
    return float(match[1])


def read_loop(path):
    """Time, sampling clock and vctrl of a whole-loop waveform; the clock is the first data column."""
    path = Path(path)
    if not path.is_file():
        raise InputError(f"{path}: no such waveform file")
    words = path.read_text().split("\n", 1)[0].split()
    if len(words) < 2 or words[0].lower() != "time":
        raise InputError(f"{path}: the first line is not a row of vector names")
    clock = words[1].lower()
    try:
        table = read_table(path, [clock, VCTRL])
    except MeasureError as error:
        raise InputError(str(error)) from None
    return table["time"], table[clock], table[VCTRL]


def edge_deviations(time, clock, vdd, window_start, bits=cdr.WINDOW_BITS, period=cdr.PERIOD):
    """Rising sampling edges and their distance from an ideal grid through the window's mean phase.

    Returns (edges, deviations, window) with the window's first and last edge times."""
    edges = measure.crossings(time, clock, vdd / 2)
    try:
        window = measure.window_edges(edges, window_start, bits, period)
    except MeasureError as error:
        raise InputError(f"no window of {bits} edges: {error}") from None
    reference = measure.mean_phase(window, period)
    deviations = [measure.wrap(edge - reference, period) for edge in edges]
    return edges, deviations, (window[0], window[-1])


def window_spread(edges, deviations, window):
    """Peak-to-peak deviation of the edges inside the window."""
    inside = [deviation for edge, deviation in zip(edges, deviations) if window[0] <= edge <= window[1]]
    return max(inside) - min(inside)


# Drawing

def new_figure(rows=1, columns=1, **options):
    return plt.subplots(rows, columns, figsize=SIZE_INCHES, dpi=DPI, **options)


def finish(figure, title, run, path):
    figure.suptitle(f"{title}\n{run}", fontsize=10)
    figure.text(0.01, 0.01, f"made by {SCRIPT}", fontsize=7, color="0.35")
    figure.tight_layout(rect=(0, 0.03, 1, 1))
    path.parent.mkdir(parents=True, exist_ok=True)
    figure.savefig(path, dpi=DPI)
    plt.close(figure)
    print(f"wrote {path} ({path.stat().st_size / 1024:.0f} kB)", flush=True)


def plot_tuning(data, title, run, path):
    figure, axes = new_figure(1, len(data), sharey=True)
    axes = list(axes) if len(data) > 1 else [axes]
    for axis, (corner, bands) in zip(axes, data.items()):
        axis.fill_between(WINDOW_V, *WINDOW_MHZ, color="0.85", label="specification")
        for band, points in bands.items():
            axis.plot(*zip(*points), marker=".", label=f"band {band:02b}")
        axis.set_title(corner, fontsize=10)
        axis.set_xlabel("vctrl (V)")
        axis.grid(alpha=0.3)
    axes[0].set_ylabel("clock_out frequency (MHz)")
    axes[0].legend(fontsize=8, loc="upper left")
    finish(figure, title, run, path)


def plot_ratio(data, title, run, path):
    figure, axis = new_figure()
    styles = {"arm1": "-", "arm3": "--"}
    for index, (corner, arms) in enumerate(data.items()):
        for arm, points in arms.items():
            axis.plot(*zip(*points), styles.get(arm, ":"), marker="o", markersize=4, color=f"C{index}",
                      label=f"{corner}, sink over {arm}")
    for limit in RATIO_LIMITS:
        axis.axhline(limit, color="0.3", linestyle=":", linewidth=1)
    axis.set_ylim(RATIO_LIMITS[0] - 0.02, RATIO_LIMITS[1] + 0.02)
    axis.set_xlabel("vctrl (V)")
    axis.set_ylabel("sink over source current")
    axis.grid(alpha=0.3)
    axis.legend(fontsize=8, ncol=2, loc="upper left")
    finish(figure, title, run, path)


def plot_lock(waveform, vdd, window_start, title, run, path):
    time, clock, vctrl = waveform
    edges, deviations, window = edge_deviations(time, clock, vdd, window_start)
    print(f"  {len(edges)} sampling edges, window {window[0] * 1e9:.1f} to {window[1] * 1e9:.1f} ns, "
          f"{window_spread(edges, deviations, window) * 1e12:.1f} ps peak to peak", flush=True)
    figure, (upper, lower) = new_figure(2, 1, sharex=True)
    upper.plot([moment * 1e9 for moment in time], vctrl, linewidth=0.6)
    upper.set_ylabel("vctrl (V)")
    lower.plot([edge * 1e9 for edge in edges], [deviation * 1e12 for deviation in deviations], ".", markersize=2)
    lower.set_ylabel("edge deviation (ps)")
    lower.set_xlabel("time (ns)")
    for axis in (upper, lower):
        axis.axvspan(window[0] * 1e9, window[1] * 1e9, color="0.9", label=f"{cdr.WINDOW_BITS}-bit window")
        axis.grid(alpha=0.3)
    lower.legend(fontsize=8, loc="lower right")
    finish(figure, title, run, path)


def plot_hogge(waveforms, vdd, window_start, title, run, path):
    figure, axis = new_figure()
    for name, (time, clock, _) in waveforms.items():
        edges, deviations, window = edge_deviations(time, clock, vdd, window_start)
        spread = window_spread(edges, deviations, window)
        print(f"  {name}: {spread * 1e12:.1f} ps peak to peak over the window", flush=True)
        inside = [(edge, deviation) for edge, deviation in zip(edges, deviations) if window[0] <= edge <= window[1]]
        axis.plot([edge * 1e9 for edge, _ in inside], [deviation * 1e12 for _, deviation in inside], marker=".",
                  markersize=3, linewidth=0.7, label=f"{name}, {spread * 1e12:.1f} ps peak to peak")
    axis.set_xlabel("time (ns)")
    axis.set_ylabel("sampling edge deviation (ps)")
    axis.grid(alpha=0.3)
    axis.legend(fontsize=8, loc="upper right")
    finish(figure, title, run, path)


# Command line

def arguments(argv):
    build = "build/signoff"
    parser = argparse.ArgumentParser(description="draw the datasheet's curves from bench output")
    parser.add_argument("--tuning", default=f"{build}/datasheet.sim.tuning.{{corner}}/spec/tuning/{{corner}}",
                        help="tuning bench folder, {corner} standing for the corner's name")
    parser.add_argument("--ratio", default=f"{build}/datasheet.sim.ratio_curve.{{corner}}/spec/ratio_curve/{{corner}}",
                        help="ratio_curve bench folder, {corner} standing for the corner's name")
    parser.add_argument("--loop", default=f"{build}/dulce.sim.loop/spec/loop/tt/loop_below/loop.txt",
                        help="whole-loop waveform of the loop bench")
    parser.add_argument("--hogge", default=f"{build}/dulce.sim.hogge/spec/hogge/tt",
                        help="hogge bench folder that holds triwave/ and hogge/")
    parser.add_argument("--corners", default=",".join(CORNERS), help="corners of the tuning and ratio curves")
    parser.add_argument("--netlist", default="schematic", help="netlist the benches ran on, for the titles")
    parser.add_argument("--curves-run", help="words naming the tuning and ratio runs (default: their folders)")
    parser.add_argument("--loop-run", help="words naming the loop run (default: its file)")
    parser.add_argument("--hogge-run", help="words naming the hogge run (default: its folder)")
    parser.add_argument("--vdd", type=float, help="supply of the waveforms, in place of their header.spice")
    parser.add_argument("--only", default=",".join(PLOTS), help=f"some of {', '.join(PLOTS)}")
    parser.add_argument("--out", default="doc", help="folder for the PNG files")
    return parser.parse_args(argv)


def make(name, options):
    out = Path(options.out)
    corners = options.corners.split(",")
    names = " and ".join([", ".join(corners[:-1]), corners[-1]] if len(corners) > 1 else corners)
    if name == "tuning":
        data = corner_curves(options.tuning, corners, TUNING_NAME, list(BANDS), "tuning")
        run = options.curves_run or options.tuning.replace("{corner}", "*")
        plot_tuning(data, f"{options.netlist}, tuning bench, {names}", run, out / "vco_tuning.png")
    elif name == "ratio":
        data = corner_curves(options.ratio, corners, RATIO_NAME, list(ARMS), "ratio_curve")
        run = options.curves_run or options.ratio.replace("{corner}", "*")
        plot_ratio(data, f"{options.netlist}, ratio_curve bench, {names}", run, out / "pump_ratio.png")
    elif name == "lock":
        path = Path(options.loop)
        print(f"reading {path}", flush=True)
        waveform = read_loop(path)
        corner = path.parent.parent.name
        vdd = options.vdd or supply(path.parent.parent)
        plot_lock(waveform, vdd, cdr.WINDOW_START, f"{options.netlist}, loop bench, {corner} ({path.parent.name})",
                  options.loop_run or str(path), out / "lock_transient.png")
    elif name == "hogge":
        folder = Path(options.hogge)
        waveforms = {}
        for connection in ("triwave", "hogge"):
            print(f"reading {folder / connection / 'loop.txt'}", flush=True)
            waveforms[connection] = read_loop(folder / connection / "loop.txt")
        vdd = options.vdd or supply(folder)
        plot_hogge(waveforms, vdd, hogge.WINDOW, f"{options.netlist}, hogge bench, {folder.name}",
                   options.hogge_run or str(folder), out / "triwave_hogge.png")


def main(argv):
    options = arguments(argv)
    chosen = options.only.split(",")
    unknown = [name for name in chosen if name not in PLOTS]
    if unknown:
        print(f"datasheet_plots: no plot {', '.join(unknown)} (there are {', '.join(PLOTS)})", file=sys.stderr)
        return 2

    # draw each plot, and go on past one whose input is missing
    failed = []
    for name in chosen:
        print(f"{name} plot", flush=True)
        try:
            make(name, options)
        except InputError as error:
            print(f"datasheet_plots: {name}: {error}", file=sys.stderr)
            failed.append(name)
    if failed:
        print(f"datasheet_plots: not drawn: {', '.join(failed)}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
