"""Measurements and inputs of the datasheet plots."""

import math
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "tools"))

from datasheet_plots import (InputError, TUNING_NAME, corner_curves, curves, edge_deviations, main,  # noqa: E402
                             read_figures, read_loop, supply, window_spread)

PERIOD = 2e-9
VDD = 1.8


def clock_from_edges(edges, edge=50e-12):
    """A clock whose rising edges cross vdd/2 at the given times, each high for half a period."""
    time, values = [0.0], [0.0]
    for moment in edges:
        time += [moment - edge, moment + edge, moment + PERIOD / 2 - edge, moment + PERIOD / 2 + edge]
        values += [0.0, VDD, VDD, 0.0]
    return time, values


def jittered_edges():
    """40 edges on a 2 ns grid from 0.3 ns, one early edge 100 ps late, and +-5 ps from 20 ns on."""
    shifts = [0.0] * 40
    shifts[3] = 100e-12
    for index in range(10, 40):
        shifts[index] = 5e-12 if index % 2 == 0 else -5e-12
    return [0.3e-9 + index * PERIOD + shift for index, shift in enumerate(shifts)], shifts


def write_loop(path, header):
    edges, _ = jittered_edges()
    time, values = clock_from_edges(edges)
    rows = [" ".join(header)] + [f"{moment:.6e} {value:.6e} 0.9 0.85" for moment, value in zip(time, values)]
    path.write_text("\n".join(rows) + "\n")


def test_deviations_from_the_window_mean_phase():
    edges, shifts = jittered_edges()
    time, clock = clock_from_edges(edges)
    found, deviations, window = edge_deviations(time, clock, VDD, 20e-9, bits=16)
    assert found == pytest.approx(edges, abs=1e-15)
    assert deviations == pytest.approx(shifts, abs=1e-15)
    assert window == pytest.approx((edges[10], edges[25]))
    assert window_spread(found, deviations, window) == pytest.approx(10e-12, abs=1e-15)
    print("deviations match the planted shifts")


def test_too_short_a_run_has_no_window():
    edges, _ = jittered_edges()
    time, clock = clock_from_edges(edges)
    with pytest.raises(InputError, match="no window"):
        edge_deviations(time, clock, VDD, 20e-9, bits=127)


def test_clock_is_the_first_data_column(tmp_path):
    path = tmp_path / "loop.txt"
    write_loop(path, ["time", "v(xcdr.xcore.clock_extracted)", "v(other)", "v(xcdr.vctrl)"])
    time, clock, vctrl = read_loop(path)
    assert max(clock) == VDD
    assert set(vctrl) == {0.85}
    assert len(time) == len(clock)


def test_missing_waveform_fails(tmp_path):
    with pytest.raises(InputError, match="no such waveform file"):
        read_loop(tmp_path / "loop.txt")


def test_waveform_without_vctrl_fails(tmp_path):
    path = tmp_path / "loop.txt"
    write_loop(path, ["time", "v(clock)", "v(other)", "v(vctrl)"])
    with pytest.raises(InputError, match="xcdr.vctrl"):
        read_loop(path)


def test_figures_and_curves_from_a_log(tmp_path):
    (tmp_path / "command.log").write_text("tuning bench at tt\n  ngspice tuning_b0_0.5.sp\n"
                                          "f_b0_500mv_mhz = 304.0\nf_b0_1300mv_mhz = 541.1\n"
                                          "f_b0_900mv_mhz = nan\nf_b1_500mv_mhz = 351.8\ncpu_s = 12.5\n")
    figures = read_figures(tmp_path)
    assert figures["cpu_s"] == 12.5
    assert math.isnan(figures["f_b0_900mv_mhz"])
    assert curves(figures, TUNING_NAME, "test") == {0: [(0.5, 304.0), (1.3, 541.1)], 1: [(0.5, 351.8)]}


def test_missing_bench_log_fails(tmp_path):
    with pytest.raises(InputError, match="command.log: no such file"):
        read_figures(tmp_path)


def test_a_curve_of_one_point_fails(tmp_path):
    folder = tmp_path / "tt"
    folder.mkdir()
    (folder / "command.log").write_text("f_b0_500mv_mhz = 304.0\nf_b0_600mv_mhz = 330.0\nf_b1_500mv_mhz = 351.8\n")
    with pytest.raises(InputError, match="fewer than two points for 1"):
        corner_curves(str(tmp_path / "{corner}"), ["tt"], TUNING_NAME, [0, 1], "tuning")


def test_supply_from_the_header(tmp_path):
    (tmp_path / "header.spice").write_text("* tt\n.temp 27\n.param vdd=1.71\n")
    assert supply(tmp_path) == 1.71
    with pytest.raises(InputError, match="vdd"):
        supply(tmp_path / "elsewhere")


def test_missing_inputs_draw_nothing(tmp_path, capsys):
    out = tmp_path / "doc"
    status = main(["--tuning", str(tmp_path / "{corner}"), "--ratio", str(tmp_path / "{corner}"),
                   "--loop", str(tmp_path / "loop.txt"), "--hogge", str(tmp_path / "hogge"), "--out", str(out)])
    assert status == 1
    assert not out.exists() or not list(out.iterdir())
    assert "not drawn: tuning, ratio, lock, hogge" in capsys.readouterr().err
