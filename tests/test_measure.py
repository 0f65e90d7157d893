"""Known-answer tests of the waveform measurements."""

import math

import pytest

from dulce.measure import (bit_centre_offset, bit_errors, crossings, frequency, lock_time, mean_phase, mean_power,
                           peak_to_peak, response_lag, sample, settle_time, window_edges)
from dulce.prbs import prbs7, pwl
from dulce.waveform import MeasureError, read_table

PERIOD = 2e-9


def square(frequency_hz, cycles, steps=40, high=1.8, phase=0.0):
    """A sampled square wave with linear edges of a tenth of a period."""
    time, values = [], []
    period = 1 / frequency_hz
    for index in range(cycles * steps + 1):
        moment = index * period / steps
        position = ((moment - phase) / period) % 1
        if position < 0.1:
            level = position / 0.1
        elif position < 0.5:
            level = 1.0
        elif position < 0.6:
            level = 1 - (position - 0.5) / 0.1
        else:
            level = 0.0
        time.append(moment)
        values.append(level * high)
    return time, values


def test_crossings_rise_and_fall():
    time = [0, 1, 2, 3, 4]
    values = [0, 2, 2, 0, 0]
    assert crossings(time, values, 1.0, "rise") == [0.5]
    assert crossings(time, values, 1.0, "fall") == [2.5]
    assert crossings(time, values, 1.0, "both") == [0.5, 2.5]


def test_frequency_of_a_square_wave():
    time, values = square(500e6, 20)
    assert frequency(time, values, 0.9) == pytest.approx(500e6, rel=1e-6)


def test_frequency_tells_double_from_single():
    time, values = square(1e9, 40)
    assert frequency(time, values, 0.9) == pytest.approx(1e9, rel=1e-6)


def test_flat_waveform_has_no_frequency():
    with pytest.raises(MeasureError, match="rising edges"):
        frequency([0, 1e-9, 2e-9], [0.9, 0.9, 0.9], 0.9)


def test_too_few_cycles_give_no_frequency():
    time, values = square(500e6, 5)
    with pytest.raises(MeasureError):
        frequency(time, values, 0.9, cycles=10)


def test_jitter_of_known_deviations():
    deviations = [0, 10e-12, -5e-12, 3e-12] * 40
    edges = [index * PERIOD + deviation for index, deviation in enumerate(deviations)]
    chosen = window_edges(edges, 0.0, 127, PERIOD)
    assert peak_to_peak(chosen, PERIOD) == pytest.approx(15e-12, abs=1e-15)


def test_settling_before_the_window_stays_out_of_the_jitter():
    # a 200 ps exponential that has decayed by 300 ns
    edges = [index * PERIOD + 200e-12 * math.exp(-index * PERIOD / 20e-9) for index in range(400)]
    chosen = window_edges(edges, 300e-9, 127, PERIOD)
    assert peak_to_peak(chosen, PERIOD) < 1e-12
    whole = window_edges(edges, 0.0, 127, PERIOD)
    assert peak_to_peak(whole, PERIOD) > 150e-12


def test_missing_edge_is_refused():
    edges = [index * PERIOD for index in range(200) if index != 150]
    with pytest.raises(MeasureError, match="not one period apart"):
        window_edges(edges, 0.0, 160, PERIOD)


def test_short_window_is_refused():
    edges = [index * PERIOD for index in range(100)]
    with pytest.raises(MeasureError, match="127 are needed"):
        window_edges(edges, 0.0, 127, PERIOD)


def test_lock_time_of_a_settling_phase():
    # 0.4 UI off at first, then 30 ps after edge 50
    edges = [index * PERIOD + (0.8e-9 if index < 50 else 30e-12) for index in range(300)]
    window = window_edges(edges, 300e-9, 127, PERIOD)
    reference = mean_phase(window, PERIOD)
    assert lock_time(edges, reference, window[-1], PERIOD) == pytest.approx(50 * PERIOD + 30e-12)


def test_lock_sees_a_late_excursion():
    edges = [index * PERIOD + (0.3e-9 if index == 120 else 0.0) for index in range(300)]
    window = window_edges(edges, 300e-9, 127, PERIOD)
    reference = mean_phase(window, PERIOD)
    assert lock_time(edges, reference, window[-1], PERIOD) == pytest.approx(121 * PERIOD)


def test_no_lock_when_the_end_is_off():
    edges = [index * PERIOD for index in range(299)] + [299 * PERIOD + 0.5e-9]
    with pytest.raises(MeasureError, match="not locked"):
        lock_time(edges, 0.0, edges[-1], PERIOD)


def test_offset_sign_and_size():
    transitions = [index * PERIOD + 0.3e-9 for index in range(0, 200, 3)]
    late = [index * PERIOD + 0.3e-9 + 1.0e-9 + 40e-12 for index in range(100, 150)]
    early = [edge - 80e-12 for edge in late]
    assert bit_centre_offset(late, transitions, PERIOD) == pytest.approx(40e-12, abs=1e-15)
    assert bit_centre_offset(early, transitions, PERIOD) == pytest.approx(-40e-12, abs=1e-15)


def test_offset_needs_transitions():
    with pytest.raises(MeasureError):
        bit_centre_offset([1e-9], [], PERIOD)


def test_prbs7_period_and_balance():
    bits = prbs7(254)
    assert bits[:127] == bits[127:]
    assert sum(bits[:127]) == 64
    assert len(set(tuple(bits[shift:shift + 7]) for shift in range(127))) == 127


def test_bit_errors_with_alignment():
    sent = prbs7(127)
    shifted = sent[40:] + sent[:40]
    assert bit_errors(shifted, sent) == 0
    broken = list(shifted)
    broken[10] ^= 1
    broken[90] ^= 1
    assert bit_errors(broken, sent) == 2
    assert bit_errors([1 - bit for bit in shifted], sent) > 40
    assert bit_errors([0] * 127, sent) == 64


def test_pwl_edges():
    points = pwl([0, 1, 1, 0], 2e-9, 100e-12, 1.8)
    expected = [(0.0, 0.0), (2e-9, 0.0), (2.1e-9, 1.8), (6e-9, 1.8), (6.1e-9, 0.0)]
    assert len(points) == len(expected)
    for point, wanted in zip(points, expected):
        assert point == pytest.approx(wanted, abs=1e-15)


def test_sample_interpolates():
    assert sample([0, 1, 2], [0, 10, 20], [0.5, 1.5]) == [5, 15]


def test_mean_power_of_a_known_current():
    time = [0, 1e-9, 2e-9, 3e-9, 4e-9]
    current = [-1e-3, -1e-3, -3e-3, -3e-3, -3e-3]
    assert mean_power(time, current, 1.8, 2e-9, 4e-9) == pytest.approx(5.4e-3)
    assert mean_power(time, current, 1.8, 0.0, 1e-9) == pytest.approx(1.8e-3)


def test_power_window_outside_the_run_is_refused():
    with pytest.raises(MeasureError):
        mean_power([0, 1e-9], [0, 0], 1.8, 0, 2e-9)


def ramp_case(delay_a, delay_b):
    time = [index * 10e-9 for index in range(200)]
    supply = [min(1.8, moment / 1e-6 * 1.8) for moment in time]
    first = [5e-6 if moment > 950e-9 + delay_a else 0.0 for moment in time]
    second = [5e-6 if moment > 950e-9 + delay_b else 0.0 for moment in time]
    return time, supply, {"a": (first, 5e-6), "b": (second, 5e-6)}


def test_start_up_takes_the_slowest_output_in_either_order():
    time, supply, outputs = ramp_case(105e-9, 305e-9)
    slow_second = settle_time(time, supply, 1.71, outputs)
    time, supply, outputs = ramp_case(305e-9, 105e-9)
    slow_first = settle_time(time, supply, 1.71, outputs)
    assert slow_second == pytest.approx(slow_first)
    assert slow_second == pytest.approx(1.26e-6 - 0.95e-6, abs=1e-12)


def test_start_up_already_there_reads_zero():
    time, supply, outputs = ramp_case(-500e-9, -400e-9)
    assert settle_time(time, supply, 1.71, outputs) == 0


def test_bias_that_never_starts_gives_no_value():
    time, supply, outputs = ramp_case(105e-9, 5e-6)
    with pytest.raises(MeasureError, match="never starts"):
        settle_time(time, supply, 1.71, outputs)


def write(path, text):
    path.write_text(text)
    return path


def test_table_reads_columns(tmp_path):
    path = write(tmp_path / "wave.txt", "time v(a) v(b)\n0 0 1\n1e-9 0.5 1\n2e-9 1 1\n")
    table = read_table(path, ["v(a)"])
    assert table["time"] == [0, 1e-9, 2e-9]
    assert table["v(a)"] == [0, 0.5, 1]


def test_table_missing_file(tmp_path):
    with pytest.raises(MeasureError, match="no such waveform"):
        read_table(tmp_path / "none.txt", ["v(a)"])


def test_table_empty(tmp_path):
    with pytest.raises(MeasureError, match="empty"):
        read_table(write(tmp_path / "wave.txt", ""), ["v(a)"])


def test_table_truncated(tmp_path):
    path = write(tmp_path / "wave.txt", "time v(a)\n0 0\n1e-9 0.5\n2e-9\n")
    with pytest.raises(MeasureError, match="truncated"):
        read_table(path, ["v(a)"])


def test_table_garbled(tmp_path):
    path = write(tmp_path / "wave.txt", "time v(a)\n0 0\n1e-9 zz\n2e-9 1\n")
    with pytest.raises(MeasureError, match="not a number"):
        read_table(path, ["v(a)"])


def test_table_missing_column(tmp_path):
    path = write(tmp_path / "wave.txt", "time v(a)\n0 0\n1e-9 1\n2e-9 1\n")
    with pytest.raises(MeasureError, match="no column v\\(b\\)"):
        read_table(path, ["v(b)"])


def lagged_edges(lag, delay=0.0, low=500e6, high=510e6, step=30e-9, stop=90e-9):
    """Rising edges of an oscillator whose frequency follows a step through a delay and a first-order lag."""
    edges, phase, moment, dt = [], 0.0, 0.0, 1e-12
    while moment < stop:
        since = moment - step - delay
        rate = low if since < 0 else high - (high - low) * (math.exp(-since / lag) if lag > 0 else 0.0)
        new_phase = phase + rate * dt
        if math.floor(new_phase) > math.floor(phase):
            edges.append(moment + (math.floor(new_phase) - phase) / rate)
        phase, moment = new_phase, moment + dt
    return edges


def test_response_lag_of_a_first_order_lag():
    edges = lagged_edges(3e-9)
    assert response_lag(edges, 30e-9, 8e-9, 60e-9) == pytest.approx(3e-9, rel=0.02)


def test_response_lag_tells_a_longer_lag_and_a_delay():
    assert response_lag(lagged_edges(6e-9), 30e-9, 8e-9, 75e-9) == pytest.approx(6e-9, rel=0.02)
    assert response_lag(lagged_edges(0.0, delay=2e-9), 30e-9, 8e-9, 50e-9) == pytest.approx(2e-9, rel=0.02)


def test_response_lag_of_a_downward_step():
    edges = lagged_edges(3e-9, low=510e6, high=500e6)
    assert response_lag(edges, 30e-9, 8e-9, 60e-9) == pytest.approx(3e-9, rel=0.02)


def test_response_lag_needs_edges_on_both_sides():
    with pytest.raises(MeasureError):
        response_lag(lagged_edges(3e-9, stop=40e-9), 30e-9, 8e-9, 60e-9)
    with pytest.raises(MeasureError):
        response_lag(lagged_edges(3e-9, high=500e6), 30e-9, 8e-9, 60e-9)
