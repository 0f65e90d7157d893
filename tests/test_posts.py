"""The deck benches' post scripts on missing and broken runs."""

import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]


def run_post(name, folder):
    done = subprocess.run([sys.executable, str(ROOT / "benches" / f"{name}.py")], capture_output=True, text=True,
                          env={"SIGNOFF_DIR": str(folder), "SIGNOFF_VDD": "1.8", "PATH": "/usr/bin:/bin"})
    return done.returncode, done.stdout, done.stderr


def write_expected(folder):
    (folder / "run.log").write_text("".join(f"expected_{name} = 5e-06\n" for name in ("pump", "buffer", "delay", "vco")))


def test_vco_post_without_waveforms_gives_no_value(tmp_path):
    code, out, err = run_post("vco_post", tmp_path)
    assert code != 0
    assert "f_low_mhz = nan" in out and "f_high_mhz = nan" in out
    assert "no such waveform" in err


def test_startup_post_without_expected_currents_gives_no_value(tmp_path):
    (tmp_path / "run.log").write_text("Doing analysis at TEMP = 27\n")
    code, out, err = run_post("startup_post", tmp_path)
    assert code != 0
    assert "start_ns = nan" in out
    assert "no expected current" in err


def test_startup_post_with_a_truncated_waveform_gives_no_value(tmp_path):
    write_expected(tmp_path)
    (tmp_path / "startup.txt").write_text("time v(vdd) i(vpump) i(vbuffer) i(vdelay) i(vvco)\n0 0 0 0 0 0\n1e-9 0.1 0 0\n")
    code, out, err = run_post("startup_post", tmp_path)
    assert code != 0
    assert "start_ns = nan" in out
    assert "truncated" in err


def test_startup_post_of_a_clean_start(tmp_path):
    write_expected(tmp_path)
    rows = ["time v(vdd) i(vpump) i(vbuffer) i(vdelay) i(vvco)"]
    for index in range(150):
        moment = index * 10e-9
        supply = min(1.8, moment / 1e-6 * 1.8)
        current = 5e-6 if moment > 1.005e-6 else 0.0
        rows.append(f"{moment:.6e} {supply:.6g} {current:g} {current:g} {current:g} {current:g}")
    (tmp_path / "startup.txt").write_text("\n".join(rows) + "\n")
    code, out, err = run_post("startup_post", tmp_path)
    assert code == 0
    assert "start_ns = 60.000" in out
