"""Known-answer tests of the trim procedure's stimulus and code choices."""

import math
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))

import trim_procedure as procedure  # noqa: E402
from dulce.waveform import MeasureError  # noqa: E402


def waits(edges, period, setup):
    """Wait of each data edge for the first clock edge at least the setup time later."""
    found = []
    for moment in edges:
        count = math.ceil((moment + setup - procedure.CLOCK_FIRST) / period)
        found.append(procedure.CLOCK_FIRST + count * period - moment)
    return found


@pytest.mark.parametrize("period", [1.937e-9, 2.112e-9])
@pytest.mark.parametrize("setups", [(-18.9e-12, 61.2e-12), (40e-12, 5e-12)])
def test_window_edges_meet_every_phase_half_a_step_from_setup(period, setups):
    rises, falls, (start, stop), cycle = procedure.data_edges(period, setups)
    step = period / procedure.PHASES
    assert cycle == pytest.approx(procedure.PERIODS * period + step)
    assert (stop - start) / period == pytest.approx(procedure.PHASES * procedure.PERIODS + 1)
    for edges, setup in ((rises, setups[0]), (falls, setups[1])):
        inside = [moment for moment in edges if start <= moment < stop]
        assert len(inside) == procedure.PHASES
        found = sorted(waits(inside, period, setup))
        expected = [setup + (index + 0.5) * step for index in range(procedure.PHASES)]
        assert found == pytest.approx(expected, abs=1e-15)
        assert sum(found) / len(found) == pytest.approx(setup + period / 2, abs=1e-15)


def test_falling_edge_near_half_a_cycle():
    rises, falls, _, cycle = procedure.data_edges(2e-9, (-18.9e-12, 61.2e-12))
    for rise, fall in zip(rises, falls):
        assert abs(fall - rise - cycle / 2) <= 2e-9 / procedure.PHASES / 2 + 1e-15


def test_zero_code_between_the_bracketing_codes():
    assert procedure.zero_code({4: -2.0, 12: 6.0}) == pytest.approx(6.0)
    assert procedure.zero_code({4: -2.0, 6: -0.5, 7: 0.5, 12: 6.0}) == pytest.approx(6.5)


def test_zero_code_beyond_the_measured_codes():
    assert procedure.zero_code({8: 2.0, 12: 1.0}) == pytest.approx(16.0)


def test_zero_code_refuses_two_sign_changes_and_a_flat_figure():
    with pytest.raises(MeasureError):
        procedure.zero_code({4: -1.0, 8: 1.0, 12: -1.0})
    with pytest.raises(MeasureError):
        procedure.zero_code({4: 1.0, 12: 1.0})


def test_bracketing_codes_not_yet_measured():
    assert procedure.bracketing({4: 0.0, 12: 0.0}, 6.3) == [6, 7]
    assert procedure.bracketing({6: 0.0, 12: 0.0}, 6.3) == [7]
    assert procedure.bracketing({4: 0.0}, 17.2) == [14, 15]


def test_setup_point_half_way_between_captures():
    offsets = [-20e-12, -10e-12, 0.0, 10e-12]
    assert procedure.setup_point(offsets, [0.0, 0.0, 0.5, 1.0]) == pytest.approx(0.0)
    assert procedure.setup_point(offsets, [0.0, 0.2, 0.8, 1.0]) == pytest.approx(-5e-12)


def test_setup_point_refuses_a_wrong_or_missing_flip():
    with pytest.raises(MeasureError):
        procedure.setup_point([0.0, 1e-11], [1.0, 0.0])
    with pytest.raises(MeasureError):
        procedure.setup_point([0.0, 1e-11], [0.0, 0.1])


def test_delay_table_both_ways():
    table = {6: 300e-12, 7: 310e-12, 8: 322e-12}
    assert procedure.along(table, 7.5) == pytest.approx(316e-12)
    assert procedure.along(table, 316e-12, inverse=True) == pytest.approx(7.5)
    assert procedure.along(table, 9.0) == pytest.approx(334e-12)
