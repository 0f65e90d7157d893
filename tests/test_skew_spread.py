"""The skew spread over mismatch samples."""

import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))

from skew_spread import read_sample, spread  # noqa: E402


def write_sample(folder, number, skew, crossing):
    sample = folder / f"tt_sample_{number}"
    sample.mkdir()
    (sample / "post.log").write_text(f"skew_ps = {abs(skew)}\nskew_signed_ps = {skew}\ncrossing_ps = {crossing}\n")


def test_spread_of_known_values():
    mean, sigma, least, greatest = spread([1.0, 3.0, -2.0, 2.0])
    assert mean == pytest.approx(1.0)
    assert sigma == pytest.approx(2.160247, rel=1e-5)
    assert (least, greatest) == (-2.0, 3.0)


def test_spread_needs_two_samples():
    with pytest.raises(ValueError):
        spread([1.0])


def test_sample_without_a_value_fails(tmp_path):
    path = tmp_path / "post.log"
    path.write_text("skew_ps = nan\nskew_signed_ps = nan\ncrossing_ps = 1.0\n")
    with pytest.raises(ValueError):
        read_sample(path)


def test_script_reports_the_worst_magnitude(tmp_path):
    write_sample(tmp_path, 1, 1.5, 2.0)
    write_sample(tmp_path, 2, -3.25, 0.5)
    write_sample(tmp_path, 3, 0.5, 1.0)
    done = subprocess.run([sys.executable, str(ROOT / "benches" / "skew_spread.py"), str(tmp_path)],
                          capture_output=True, text=True)
    assert done.returncode == 0, done.stderr
    assert "3 mismatch samples" in done.stdout
    assert "worst skew magnitude: 3.25 ps" in done.stdout
    assert "from -3.25 to 1.50" in done.stdout


def test_script_without_samples_fails(tmp_path):
    done = subprocess.run([sys.executable, str(ROOT / "benches" / "skew_spread.py"), str(tmp_path)],
                          capture_output=True, text=True)
    assert done.returncode != 0
