"""The skew deck's figures on clock pairs of known skew."""

import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))

from skew_post import crossing_offset, half_period_error  # noqa: E402

from dulce.waveform import MeasureError  # noqa: E402

PERIOD = 2e-9
STEP = 1e-12


def clock(delay, high_time, stop=28e-9, edge=100e-12, level=1.8):
    """A clock with linear edges, rising at delay plus whole periods and high for high_time."""
    time, values = [], []
    for index in range(int(stop / STEP) + 1):
        moment = index * STEP
        position = (moment - delay) % PERIOD
        if position < edge:
            value = position / edge
        elif position < high_time:
            value = 1.0
        elif position < high_time + edge:
            value = 1 - (position - high_time) / edge
        else:
            value = 0.0
        time.append(moment)
        values.append(value * level)
    return time, values


def test_clock_b_late_by_seven_picoseconds():
    time, first = clock(0.0, PERIOD / 2)
    _, second = clock(PERIOD / 2 + 7e-12, PERIOD / 2)
    assert half_period_error(time, first, second, 0.9) == pytest.approx(7e-12, abs=0.1e-12)


def test_clock_b_early_gives_the_opposite_sign():
    time, first = clock(0.0, PERIOD / 2)
    _, second = clock(PERIOD / 2 - 4e-12, PERIOD / 2)
    assert half_period_error(time, first, second, 0.9) == pytest.approx(-4e-12, abs=0.1e-12)


def test_equal_duty_error_moves_crossings_but_not_rising_edges():
    time, first = clock(0.0, PERIOD / 2 - 10e-12)
    _, second = clock(PERIOD / 2, PERIOD / 2 - 10e-12)
    assert half_period_error(time, first, second, 0.9) == pytest.approx(0.0, abs=0.1e-12)
    rising, falling = crossing_offset(time, first, second, 0.9)
    assert rising == pytest.approx(-10e-12, abs=0.1e-12)
    assert falling == pytest.approx(10e-12, abs=0.1e-12)


def test_too_short_a_run_fails():
    time, first = clock(0.0, PERIOD / 2, stop=12e-9)
    _, second = clock(PERIOD / 2, PERIOD / 2, stop=12e-9)
    with pytest.raises(MeasureError):
        half_period_error(time, first, second, 0.9)


def test_clock_b_at_twice_the_frequency_fails():
    time, first = clock(0.0, PERIOD / 2)
    fast = [(moment, 1.8 if (moment % (PERIOD / 2)) < PERIOD / 4 else 0.0) for moment in time]
    with pytest.raises(MeasureError):
        half_period_error(time, first, [value for _, value in fast], 0.9)


def test_post_without_a_waveform_gives_no_value(tmp_path):
    done = subprocess.run([sys.executable, str(ROOT / "benches" / "skew_post.py")], capture_output=True, text=True,
                          env={"SIGNOFF_DIR": str(tmp_path), "SIGNOFF_VDD": "1.8", "PATH": "/usr/bin:/bin"})
    assert done.returncode != 0
    assert "skew_ps = nan" in done.stdout
    assert "no such waveform" in done.stderr


def test_post_prints_the_magnitude(tmp_path):
    time, first = clock(0.0, PERIOD / 2, stop=24e-9)
    _, second = clock(PERIOD / 2 - 3e-12, PERIOD / 2, stop=24e-9)
    rows = ["time v(xcdr.clock) v(xcdr.clock_b)"]
    rows += [f"{moment:.6e} {a:.4f} {b:.4f}" for moment, a, b in zip(time[::5], first[::5], second[::5])]
    (tmp_path / "skew.txt").write_text("\n".join(rows) + "\n")
    done = subprocess.run([sys.executable, str(ROOT / "benches" / "skew_post.py")], capture_output=True, text=True,
                          env={"SIGNOFF_DIR": str(tmp_path), "SIGNOFF_VDD": "1.8", "PATH": "/usr/bin:/bin"})
    assert done.returncode == 0, done.stderr
    assert "skew_ps = 3.00" in done.stdout
    assert "skew_signed_ps = -3.00" in done.stdout
