"""Probes in the core and its bench bias."""

from pathlib import Path

import pytest

from dulce import cdr
from dulce.spice import SimulationError

EXTRACTED = """* dulce_core, extracted by Magic
.subckt dulce_core vdd vss data_in clock clock_b vctrl
X0 xor1_b xdet_xxor1_xor_node vss vss sky130_fd_pr__nfet_01v8 w=1.1 l=0.15
Cw0 vss xdet_sample_clock 1e-15
.ends dulce_core
"""

SCHEMATIC = """.subckt dulce_detector vdd vss data_in
.ends
.subckt dulce_core vdd vss data_in clock clock_b vctrl
xdet vdd vss data_in clock clock_b dulce_detector
xpump vdd vss vctrl dulce_pump
.ends
"""


def test_the_extracted_core_is_flat(tmp_path):
    (tmp_path / "extracted.spice").write_text(EXTRACTED)
    (tmp_path / "schematic.spice").write_text(SCHEMATIC)
    assert cdr.flat_core(tmp_path / "extracted.spice")
    assert not cdr.flat_core(tmp_path / "schematic.spice")


def test_a_netlist_without_the_core_is_refused(tmp_path):
    (tmp_path / "other.spice").write_text(".subckt dulce_vco vdd vss\n.ends\n")
    with pytest.raises(SimulationError, match="no dulce_core"):
        cdr.flat_core(tmp_path / "other.spice")


def test_schematic_probes_reach_into_the_detector():
    names = [f"v({cdr.CLOCK_NODE})", "v(xcdr.vctrl)", "v(xcore.xdet_q1)"]
    assert cdr.simulated(names, True) == names
    assert cdr.simulated(names, False) == ["v(xcdr.xcore.xdet.sample_clock)", "v(xcdr.vctrl)", "v(xcore.xdet.q1)"]


def test_a_schematic_table_is_read_under_the_flat_names(tmp_path):
    (tmp_path / "core.txt").write_text("time v(xcore.xdet.sample_clock) i(vforce)\n0 0 1e-6\n1e-9 1.8 2e-6\n2e-9 0 3e-6\n")
    table = cdr.read_probes(tmp_path / "core.txt", [cdr.CORE_VECTORS[0], "i(vforce)"], False)
    assert list(table) == ["time", cdr.CORE_VECTORS[0], "i(vforce)"]
    assert table[cdr.CORE_VECTORS[0]] == [0.0, 1.8, 0.0]


def test_bench_bias_replaces_the_bias_block():
    block = cdr.core_bias(cdr.Conditions(1.8, 27.0, Path(".")))
    bench = cdr.core_bias(cdr.Conditions(1.8, 27.0, Path("."), bench_bias=5e-6))
    assert block[0] == {} and "dulce_bias" in block[1]["bias.sp"] and "ibias_pump" not in block[1]["bias.sp"]
    assert bench[0] == {"bench_bias": "5e-06"}
    assert "dulce_bias" not in bench[1]["bias.sp"] and "vco_load" not in bench[1]["bias.sp"]
    for net in ("bias_pump", "bias_buffer", "bias_delay"):
        assert f"i{net} vdd {net} {{bench_bias}}" in bench[1]["bias.sp"]


def test_the_detector_prefix_follows_the_netlist():
    assert cdr.detector("xcore", True) == "xcore.xdet_"
    assert cdr.detector("xcdr.xcore", False) == "xcdr.xcore.xdet."
