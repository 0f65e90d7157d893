"""Dump buffer loop break and loop gain figures."""

import cmath
import math
from pathlib import Path

import pytest

from dulce import buffer, measure
from dulce.spice import SimulationError
from dulce.waveform import MeasureError, read_table

CORE = (Path(__file__).parent / "cases" / "buffer_core.spice").read_text()


def devices(text):
    """Each device line's fields by name, inside dulce_core."""
    return {line.split()[0]: line.split() for line in text.splitlines() if line.startswith("X")}


# Loop break

def test_the_inverting_gates_move_to_the_break():
    broken = devices(buffer.break_loop(CORE))
    for name in ("X1", "X2", "X4", "X5"):
        assert broken[name][2] == buffer.BREAK
    for name in ("X0", "X3", "X6", "X7", "X10"):
        assert broken[name] == devices(CORE)[name]


def test_the_break_and_the_xor_outputs_become_ports():
    broken = buffer.break_loop(CORE).splitlines()
    header = broken[1:3]
    assert header[0] == CORE.splitlines()[1]
    assert header[1].split()[1:] == ["pump_trim0", "data_out", *buffer.EXPOSED]
    assert broken[-2:] == [".subckt dulce_bias vdd vss bias_pump bias_buffer bias_delay bias_vco", ".ends dulce_bias"]


def test_a_missing_pmos_pair_is_refused():
    text = CORE.replace("X4 xpump_xbuffer_loade xpump_dump", "X4 xpump_xbuffer_loade vctrl")
    text = text.replace("X5 xpump_xbuffer_tailp xpump_dump", "X5 xpump_xbuffer_tailp vctrl")
    with pytest.raises(SimulationError, match="no pfet"):
        buffer.break_loop(text)


def test_a_missing_nmos_pair_is_refused():
    text = CORE.replace("X1 xpump_xbuffer_loadb xpump_dump", "X1 xpump_xbuffer_loadb vctrl")
    text = text.replace("X2 xpump_xbuffer_tailn xpump_dump", "X2 xpump_xbuffer_tailn vctrl")
    with pytest.raises(SimulationError, match="no nfet"):
        buffer.break_loop(text)


def test_a_pair_of_the_wrong_kind_is_refused():
    text = CORE.replace("xpump_xbuffer_tailp vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=0.5\nX5",
                        "xpump_xbuffer_tailp vdd sky130_fd_pr__nfet_01v8_lvt w=4 l=0.5\nX5")
    with pytest.raises(SimulationError, match="X4 .* is a sky130_fd_pr__nfet"):
        buffer.break_loop(text)


def test_a_missing_xor_output_is_refused():
    text = CORE.replace("xor3_b", "xor3")
    with pytest.raises(SimulationError, match="xor3_b"):
        buffer.break_loop(text)


def test_the_schematic_core_is_refused():
    text = ".subckt dulce_core vdd vss vctrl\nxdet vdd vss dulce_detector\nxpump vdd vss vctrl dulce_pump\n.ends\n"
    with pytest.raises(SimulationError, match="schematic"):
        buffer.break_loop(text)


def test_a_netlist_without_the_core_is_refused():
    with pytest.raises(SimulationError, match="no dulce_core"):
        buffer.break_loop(".subckt dulce_vco vdd vss\n.ends\n")


# Loop gain

def two_pole(gain, first, second, hertz):
    return [gain / ((1 + 1j * f / first) * (1 + 1j * f / second)) for f in hertz]


def sweep(start=10.0, stop=10e9, per_decade=20):
    count = round(math.log10(stop / start) * per_decade)
    return [start * 10 ** (k / per_decade) for k in range(count + 1)]


def exact_two_pole(gain, first, second):
    """Unity frequency and margin of gain / ((1 + s/first)(1 + s/second)), solved in closed form."""
    a, b, c = 1 / (first * second) ** 2, 1 / first ** 2 + 1 / second ** 2, 1 - gain ** 2
    unity = math.sqrt((-b + math.sqrt(b * b - 4 * a * c)) / (2 * a))
    return unity, 180 - math.degrees(math.atan(unity / first) + math.atan(unity / second))


def parts(values):
    return [value.real for value in values], [value.imag for value in values]


@pytest.mark.parametrize("second", [20e6, 60e6])
def test_margin_of_a_two_pole_loop(second):
    hertz = sweep()
    gain, margin, unity = measure.loop_margin(hertz, *parts(two_pole(3000, 10e3, second, hertz)))
    expected_unity, expected_margin = exact_two_pole(3000, 10e3, second)
    assert gain == pytest.approx(20 * math.log10(3000), abs=0.01)
    assert unity == pytest.approx(expected_unity, rel=0.02)
    assert margin == pytest.approx(expected_margin, abs=0.5)


def test_a_later_pole_gives_more_margin():
    hertz = sweep()
    near = measure.loop_margin(hertz, *parts(two_pole(3000, 10e3, 20e6, hertz)))[1]
    far = measure.loop_margin(hertz, *parts(two_pole(3000, 10e3, 60e6, hertz)))[1]
    assert far - near > 20


def test_a_phase_past_180_degrees_is_followed():
    hertz = sweep()
    values = [value * cmath.exp(-2j * math.pi * f * 8e-9) for value, f in zip(two_pole(3000, 10e3, 60e6, hertz), hertz)]
    margin = measure.loop_margin(hertz, *parts(values))[1]
    assert margin < 0


def test_positive_feedback_is_refused():
    hertz = sweep()
    values = [-value for value in two_pole(3000, 10e3, 60e6, hertz)]
    with pytest.raises(MeasureError, match="not a negative feedback"):
        measure.loop_margin(hertz, *parts(values))


def test_swapped_parts_are_refused():
    hertz = sweep()
    real, imaginary = parts(two_pole(3000, 10e3, 60e6, hertz))
    with pytest.raises(MeasureError, match="not a negative feedback"):
        measure.loop_margin(hertz, imaginary, real)


def test_a_loop_that_never_falls_to_unity_is_refused():
    hertz = sweep(stop=1e6)
    with pytest.raises(MeasureError, match="stays above unity"):
        measure.loop_margin(hertz, *parts(two_pole(3000, 10e3, 60e6, hertz)))


def test_a_loop_below_unity_is_refused():
    hertz = sweep()
    with pytest.raises(MeasureError, match="dB"):
        measure.loop_margin(hertz, *parts(two_pole(0.5, 10e3, 60e6, hertz)))


def test_unequal_lengths_are_refused():
    hertz = sweep()
    real, imaginary = parts(two_pole(3000, 10e3, 60e6, hertz))
    with pytest.raises(MeasureError):
        measure.loop_margin(hertz, real[:-1], imaginary)


def test_an_ac_table_is_read_by_frequency(tmp_path):
    path = tmp_path / "loop.txt"
    path.write_text(" frequency loop_real loop_imaginary\n 10 3000 -1\n 11.2 2999 -1.2\n 12.6 2998 -1.4\n")
    table = read_table(path, ["loop_real", "loop_imaginary"], "frequency")
    assert list(table) == ["frequency", "loop_real", "loop_imaginary"]
    assert table["loop_imaginary"] == [-1.0, -1.2, -1.4]
    with pytest.raises(MeasureError, match="no column time"):
        read_table(path, ["loop_real"])


# Figures over the points

def point(state, margin, gain=70.0, tracking=0.5, unity=40.0):
    return buffer.Point(state, 0.9, tracking, gain, margin, unity)


def test_the_worst_point_in_either_order():
    low, high = point(2, 55.0, tracking=-1.5), point(0, 66.0, tracking=0.8)
    for points in ([low, high], [high, low]):
        found = buffer.figures(points)
        assert found["phase_margin_deg"] == 55.0
        assert found["tracking_mv"] == 1.5
        assert found["tracking_idle_mv"] == 0.8


def test_low_gain_gives_no_margin():
    for points in ([point(0, 70.0, gain=39.0), point(1, 65.0)], [point(1, 65.0), point(0, 70.0, gain=39.0)]):
        found = buffer.figures(points)
        assert math.isnan(found["phase_margin_deg"])
        assert found["dc_gain_db"] == 39.0


def test_no_points_give_no_figures():
    with pytest.raises(ValueError):
        buffer.figures([])
