"""Start sweeps of the loop model on made-up outcomes."""

import math

import pytest

from dulce import model, sweep
from dulce.waveform import MeasureError


def case(start, offset, lock, ddj=5.0, rotation=0):
    figures = {"lock_ns": lock, "ddj_ps": ddj, "offset_ps": 0.0, "bit_errors": 0, "vctrl_v": 0.9, "reasons": {}}
    return sweep.Case(model.Outcome(start, offset, figures), rotation)


def test_late_starts_count_a_late_lock_and_no_lock():
    cases = [case(0.0, 0.01, 120.0), case(0.25, 0.01, 300.0), case(0.5, -0.01, 300.5), case(0.75, -0.01, math.nan)]
    for ordered in (cases, cases[::-1]):
        late = sweep.late_starts(ordered)
        assert sorted(found.outcome.start for found in late) == [0.5, 0.75]


def test_late_starts_of_a_clean_sweep_is_empty():
    assert sweep.late_starts([case(index / 4, 0.01, 150.0) for index in range(4)]) == []


def fake_simulate(parameters, start, offset, rotation=0, failing=None):
    """Jitter peaks at 0.3 UI for the preset above and at 0.7 UI below, highest at rotation 96."""
    if failing and (abs(start - failing[0]) < 1e-9 and rotation == failing[1] and offset < 0):
        raise MeasureError("no window")
    centre = 0.3 if offset > 0 else 0.7
    distance = min(abs(start - centre), 1 - abs(start - centre))
    return {"ddj_ps": 30.0 - 40 * distance + rotation / 32, "lock_ns": 100 + 50 * start, "offset_ps": 0.0,
            "bit_errors": 0, "vctrl_v": 0.9}


@pytest.fixture
def fake_model(monkeypatch):
    monkeypatch.setattr(model, "compile_model", lambda: None)
    return monkeypatch


def test_worst_starts_are_refined_for_each_preset(fake_model):
    fake_model.setattr(model, "simulate", fake_simulate)
    starts, cases = sweep.model_worst_starts(None)
    assert starts["above"] == (pytest.approx(0.3, abs=1 / 256), 96)
    assert starts["below"] == (pytest.approx(0.7, abs=1 / 256), 96)
    assert starts["slowest_above"] == starts["slowest_below"] == pytest.approx(31 / 32)
    assert len(cases) == 2 * 4 * sweep.START_COUNT + 2 * (2 * sweep.REFINE - 1)
    assert sweep.late_starts(cases) == []


def test_a_start_that_never_locks_is_chosen_and_counted(fake_model):
    fake_model.setattr(model, "simulate", lambda *args, **keys: fake_simulate(*args, **keys, failing=(3 / 32, 32)))
    starts, cases = sweep.model_worst_starts(None)
    assert starts["below"][1] == 32
    assert starts["below"][0] == pytest.approx(3 / 32, abs=1 / 32)
    assert starts["above"] == (pytest.approx(0.3, abs=1 / 256), 96)
    late = sweep.late_starts(cases)
    assert len(late) >= 1
    assert all(math.isnan(found.outcome.figures["lock_ns"]) for found in late)
