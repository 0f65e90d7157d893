"""The vco bench's band choice and range figures on waveforms of known frequency."""

import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))

from vco_post import trim_frequency  # noqa: E402

from dulce.waveform import MeasureError  # noqa: E402


def clock_level(moment, period, high):
    """A clock with linear edges of a tenth of a period."""
    position = (moment / period) % 1
    if position < 0.1:
        return position / 0.1 * high
    if position < 0.5:
        return high
    if position < 0.6:
        return (1 - (position - 0.5) / 0.1) * high
    return 0.0


def clock_rows(frequency_hz, stop=34e-9, high=1.8, steps=50):
    period = 1 / frequency_hz
    return [(index * period / steps, clock_level(index * period / steps, period, high))
            for index in range(int(stop / period * steps) + 1)]


def write_clock(path, frequency_hz, high=1.8, skew=0.0):
    """clock_out, with clock beside it and clock_b half a period later plus skew."""
    period = 1 / frequency_hz
    lines = ["time v(clock_out) v(clock) v(clock_b)"]
    for moment, value in clock_rows(frequency_hz, high=high):
        lines.append(f"{moment:.9e} {value:.6f} {value:.6f} {clock_level(moment - period / 2 - skew, period, high):.6f}")
    path.write_text("\n".join(lines) + "\n")


def run_post(folder, vdd="1.71"):
    done = subprocess.run([sys.executable, str(ROOT / "benches" / "vco_post.py")], capture_output=True, text=True,
                          env={"SIGNOFF_DIR": str(folder), "SIGNOFF_VDD": vdd, "PATH": "/usr/bin:/bin"})
    return done.returncode, done.stdout, done.stderr


def test_trim_frequency_of_a_known_clock():
    rows = clock_rows(480e6)
    time, values = [row[0] for row in rows], [row[1] for row in rows]
    assert trim_frequency(time, values, 0.9) == pytest.approx(480e6, rel=1e-4)


def test_trim_frequency_needs_ten_periods():
    rows = [row for row in clock_rows(480e6) if row[0] < 20e-9]
    with pytest.raises(MeasureError):
        trim_frequency([row[0] for row in rows], [row[1] for row in rows], 0.9)


def write_trims(folder, frequencies):
    for band, frequency_hz in enumerate(frequencies):
        write_clock(folder / f"trim_{band}.txt", frequency_hz)


def test_post_reports_the_chosen_band(tmp_path):
    write_trims(tmp_path, (430e6, 480e6, 530e6, 580e6))
    write_clock(tmp_path / "corner_1_0.6.txt", 420e6, high=1.71)
    write_clock(tmp_path / "corner_1_1.2.txt", 600e6, high=1.71)
    code, out, err = run_post(tmp_path)
    assert code == 0, err
    assert "band_code = 1" in out
    assert "f_low_mhz = 420.00" in out
    assert "f_high_mhz = 600.00" in out
    assert "kvco_mhz_per_v = 300.0" in out


def test_post_picks_the_upper_band_when_it_is_nearer(tmp_path):
    write_trims(tmp_path, (420e6, 470e6, 515e6, 560e6))
    write_clock(tmp_path / "corner_2_0.6.txt", 410e6, high=1.71)
    write_clock(tmp_path / "corner_2_1.2.txt", 590e6, high=1.71)
    code, out, err = run_post(tmp_path)
    assert code == 0, err
    assert "band_code = 2" in out
    assert "f_low_mhz = 410.00" in out


def test_post_fails_without_every_band(tmp_path):
    write_trims(tmp_path, (430e6, 480e6, 530e6))
    write_clock(tmp_path / "corner_1_0.6.txt", 420e6, high=1.71)
    write_clock(tmp_path / "corner_1_1.2.txt", 600e6, high=1.71)
    code, out, err = run_post(tmp_path)
    assert code != 0
    assert "f_low_mhz = nan" in out
    assert "no such waveform" in err


def test_post_fails_when_the_corner_runs_used_another_band(tmp_path):
    write_trims(tmp_path, (430e6, 480e6, 530e6, 580e6))
    write_clock(tmp_path / "corner_2_0.6.txt", 420e6, high=1.71)
    write_clock(tmp_path / "corner_2_1.2.txt", 600e6, high=1.71)
    code, out, err = run_post(tmp_path)
    assert code != 0
    assert "f_low_mhz = nan" in out and "f_high_mhz = nan" in out


def test_post_fails_on_a_garbled_waveform(tmp_path):
    write_trims(tmp_path, (430e6, 480e6, 530e6, 580e6))
    (tmp_path / "trim_2.txt").write_text("time v(clock_out)\n0 0\n1e-9 high\n2e-9 0\n")
    code, out, err = run_post(tmp_path)
    assert code != 0
    assert "f_high_mhz = nan" in out
    assert "not a number" in err


def test_post_reports_the_worse_clock_b_skew_in_either_order(tmp_path):
    for low, high, worse in ((-4e-12, 8e-12, "8.00"), (8e-12, -4e-12, "8.00"), (-9e-12, 2e-12, "9.00")):
        write_trims(tmp_path, (430e6, 480e6, 530e6, 580e6))
        write_clock(tmp_path / "corner_1_0.6.txt", 400e6, high=1.71, skew=low)
        write_clock(tmp_path / "corner_1_1.2.txt", 500e6, high=1.71, skew=high)
        code, out, err = run_post(tmp_path)
        assert code == 0, err
        assert f"skew_ps = {worse}" in out
        assert f"skew_0v6_signed_ps = {low * 1e12:.2f}" in out


def test_post_fails_without_clock_b(tmp_path):
    write_trims(tmp_path, (430e6, 480e6, 530e6, 580e6))
    write_clock(tmp_path / "corner_1_0.6.txt", 420e6, high=1.71)
    (tmp_path / "corner_1_1.2.txt").write_text("time v(clock_out)\n" + "".join(
        f"{moment:.9e} {value:.6f}\n" for moment, value in clock_rows(600e6, high=1.71)))
    code, out, err = run_post(tmp_path)
    assert code != 0
    assert "skew_ps = nan" in out
