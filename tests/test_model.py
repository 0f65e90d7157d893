"""Known-answer tests of the real-number model and its measurements."""

import math
from pathlib import Path

import pytest

from dulce import measure, model, packet
from dulce.prbs import prbs7
from dulce.waveform import MeasureError

PERIOD = model.PERIOD
R, C1, C2 = 16e3, 4e-12, 1.2e-12


def parameters(vco=None, pump=None, delays=(100e-12, 130e-12, 130e-12), filter=(R, C1, C2), lag=0.0,
               clock=(0.0, 0.0), skew=0.0, flops=None, gates=None, arms=None):
    """Made-up block values: 300 MHz/V through 500 MHz at 0.9 V unless a curve is given, and ideal
    clock buffers, XORs and arms unless their delays are given."""
    vco = vco or [(0.5, 380e6), (0.9, 500e6), (1.3, 620e6)]
    pump = pump or [(0.6, 25e-6, -50e-6, 25e-6), (1.2, 25e-6, -50e-6, 25e-6)]
    buffer, delay, clock_to_q = delays
    flops = {name: (clock_to_q, clock_to_q) for name in ("ff1", "ff2", "ff3")} | (flops or {})
    gates = {name: (0.0,) * 4 for name in model.GATES} | (gates or {})
    arms = {"source": (0.0,) * 4, "sink": (0.0,) * 4} | (arms or {})
    return model.Parameters(1, 8, 9, vco, pump, (buffer, buffer), (delay, delay), flops, filter, lag,
                            {"clock": clock, "clock_b": clock}, skew, gates, arms)


# Parameter text

def test_parameters_survive_their_text():
    made = parameters()
    assert model.Parameters.parse(made.text()) == made


@pytest.mark.parametrize("change, reason", [
    (lambda text: text.replace("filter", "filtre"), "unknown"),
    (lambda text: text.replace("ff2 1.3", "ff2 x1.3"), "not a number"),
    (lambda text: text.replace("band 1", "band 1 2"), "takes 1"),
    (lambda text: "\n".join(line for line in text.splitlines() if not line.startswith("vco_lag")), "no vco_lag"),
    (lambda text: "\n".join(line for line in text.splitlines() if not line.startswith("ff3")), "no ff3"),
    (lambda text: "\n".join(line for line in text.splitlines() if not line.startswith("xor2")), "no xor2"),
    (lambda text: "\n".join(line for line in text.splitlines() if not line.startswith("sink_arm")), "no sink_arm"),
    (lambda text: "\n".join(line for line in text.splitlines() if not line.startswith("clock_skew")), "no clock_skew"),
    (lambda text: text.replace("source_arm 0", "source_arm x0"), "not a number"),
    (lambda text: "\n".join(line for line in text.splitlines() if not line.startswith("vco 0.9")).replace("vco 1.3", "x"), "unknown"),
])
def test_garbled_parameters_fail(change, reason):
    with pytest.raises(model.ModelError, match=reason):
        model.Parameters.parse(change(parameters().text()))


def test_missing_parameter_file_fails(tmp_path):
    with pytest.raises(model.ModelError, match="no such parameter file"):
        model.Parameters.read(tmp_path / "nothing.txt")


# Tuning curve

def test_tuning_curve_and_its_inverse():
    made = parameters(vco=[(0.5, 400e6), (0.8, 460e6), (1.0, 540e6), (1.3, 600e6)])
    assert model.frequency_at(made, 0.9) == pytest.approx(500e6)
    assert model.frequency_at(made, 1.4) == pytest.approx(620e6)
    assert model.frequency_at(made, 0.4) == pytest.approx(380e6)
    assert model.vctrl_at(made, 500e6) == pytest.approx(0.9)
    assert model.vctrl_at(made, 430e6) == pytest.approx(0.65)


# Block measurements

def test_filter_elements_from_two_frequencies():
    def admittance(frequency, resistance, c1, c2):
        s = 2j * math.pi * frequency
        return s * c2 + s * c1 / (1 + s * resistance * c1)

    for resistance, c1, c2 in ((R, C1, C2), (R, C2, C1), (12e3, 10e-12, 1.5e-12)):
        found = model.filter_elements(1e3, admittance(1e3, resistance, c1, c2), 2.5e6, admittance(2.5e6, resistance, c1, c2))
        assert found == pytest.approx((resistance, c1, c2), rel=1e-4)


def test_filter_elements_refuse_a_plain_capacitor():
    with pytest.raises(MeasureError, match="not that of"):
        model.filter_elements(1e3, complex(0, 2 * math.pi * 1e3 * 5e-12), 2.5e6, complex(0, 2 * math.pi * 2.5e6 * 5e-12))


def test_printed_values_from_a_log():
    log = "Doing analysis\nlow_real = 1.213535e-11\nlow_imag = 3.272519e-08\nmid_real = x\n"
    assert model.printed_values(log, ["low_real", "low_imag"]) == {"low_real": 1.213535e-11, "low_imag": 3.272519e-08}
    with pytest.raises(MeasureError, match="mid_real"):
        model.printed_values(log, ["mid_real"])
    with pytest.raises(MeasureError, match="printed no mid_imag"):
        model.printed_values(log, ["low_real", "mid_imag"])


def test_propagation_delays_from_the_latest_cause():
    assert model.propagation_delays([0.0, 2e-9, 4e-9], [2.13e-9, 4.1e-9], 1e-9) == pytest.approx([0.13e-9, 0.1e-9])
    with pytest.raises(MeasureError, match="no cause"):
        model.propagation_delays([1e-9], [0.5e-9], 1e-9)
    with pytest.raises(MeasureError, match="after its cause"):
        model.propagation_delays([0.0], [1.5e-9], 1e-9)
    with pytest.raises(MeasureError, match="no output"):
        model.propagation_delays([0.0], [], 1e-9)


def step_wave(changes, stop, step=1e-12, vdd=1.8):
    """A sampled logic waveform with 20 ps linear edges centred on the given (time, level) changes."""
    time, values = [], []
    for index in range(int(stop / step) + 1):
        moment = index * step
        level = 0.0
        for at, high in changes:
            share = min(max((moment - at) / 20e-12 + 0.5, 0.0), 1.0)
            level = level + (high * vdd - level) * share if share > 0 else level
        time.append(moment)
        values.append(level)
    return time, values


@pytest.mark.parametrize("rise, fall", [(140e-12, 120e-12), (120e-12, 140e-12)])
def test_rise_and_fall_delays_are_kept_apart(rise, fall):
    clocks = [index * PERIOD for index in range(1, 10)]
    changes = [(clocks[index] + (rise if index % 2 == 0 else fall), 1 if index % 2 == 0 else 0) for index in range(8)]
    time, values = step_wave(changes, 20e-9)
    found = model.rise_and_fall(clocks, time, values, 0.9, 0.0, PERIOD / 2)
    assert found == pytest.approx((rise, fall), abs=0.5e-12)


def test_rise_and_fall_need_transitions():
    time, values = step_wave([(2.1e-9, 1)], 10e-9)
    with pytest.raises(MeasureError, match="1 rise transitions"):
        model.rise_and_fall([2e-9], time, values, 0.9, 0.0, PERIOD / 2)


# Figures of a run

def test_worst_in_either_order():
    def outcome(start, value):
        return model.Outcome(start, 0.01, {"ddj_ps": value, "offset_ps": -value})

    outcomes = [outcome(0.0, 5.0), outcome(0.5, 9.0), outcome(0.75, 7.0)]
    for ordered in (outcomes, outcomes[::-1]):
        value, chosen = model.worst(ordered, "ddj_ps")
        assert (value, chosen.start) == (9.0, 0.5)
        value, chosen = model.worst(ordered, "offset_ps", magnitude=True)
        assert (value, chosen.start) == (9.0, 0.5)
    value, chosen = model.worst(outcomes + [outcome(0.25, math.nan)], "ddj_ps")
    assert math.isnan(value) and chosen.start == 0.25
    with pytest.raises(MeasureError):
        model.worst([], "ddj_ps")


def test_mean_from_running_integral():
    # 0.9 V for 10 ns, then 1.0 V
    areas = [(index * 1e-9, 0.9 * index * 1e-9 if index <= 10 else 9e-9 + (index - 10) * 1e-9) for index in range(21)]
    assert model.mean_from_area(areas, 5e-9, 15e-9) == pytest.approx(0.95)
    assert model.mean_from_area(areas, 12.5e-9, 17.5e-9) == pytest.approx(1.0)
    with pytest.raises(MeasureError, match="outside"):
        model.mean_from_area(areas, 5e-9, 25e-9)


def test_edge_rate_of_a_known_clock():
    edges = [index / 503e6 for index in range(1, 40)]
    assert model.edge_rate(edges) == pytest.approx(503e6)
    assert model.edge_rate(edges[:5] + [edges[4] + index / 250e6 for index in range(1, 30)], after=edges[5]) == \
        pytest.approx(250e6)
    with pytest.raises(MeasureError, match="11 are needed"):
        model.edge_rate(edges[:10])


def test_level_at_a_moment():
    changes = [(1e-9, 1), (3e-9, 0)]
    assert [model.level_at(changes, moment) for moment in (1e-9, 2e-9, 4e-9)] == [1, 1, 0]
    with pytest.raises(MeasureError, match="no retimed data"):
        model.level_at(changes, 0.5e-9)


def events_text(lines, done=True):
    return "\n".join(["dulce model run, start 0.5 UI, hogge 0", *lines] + (["done 100.0"] if done else [])) + "\n"


@pytest.mark.parametrize("lines, done, reason", [
    (["rise 10.0 0.9 1e-9"], False, "did not finish"),
    (["rise 10.0 0.9"], True, "cannot read"),
    (["rise 10.0 0.9 abc"], True, "cannot read"),
    (["rise 20.0 0.9 1e-9", "fall 10.0 0.9 1e-9"], True, "backwards"),
    (["edge 10.0 0.9 1e-9"], True, "cannot read"),
])
def test_garbled_model_output_fails(lines, done, reason):
    with pytest.raises(model.ModelError, match=reason):
        model.parse_events(events_text(lines, done))
    with pytest.raises(model.ModelError, match="not a model run"):
        model.parse_events("")


# Icarus runs on made-up parameters

def test_model_refuses_a_garbled_or_missing_parameter_file(tmp_path):
    settings = {"start": 0.5, "stop": 10e-9, "band": 1, "pump_code": 8, "delay_code": 9}
    path = tmp_path / "parameters.txt"
    path.write_text(parameters().text().replace("ff2 1.3", "ff2 x1.3"))
    with pytest.raises(model.ModelError, match="FATAL"):
        model.execute(path, tmp_path / "events.txt", settings)
    path.write_text(parameters().text().replace("filter", "# filter"))
    with pytest.raises(model.ModelError, match="FATAL"):
        model.execute(path, tmp_path / "events.txt", settings)
    with pytest.raises(model.ModelError, match="FATAL"):
        model.execute(tmp_path / "none.txt", tmp_path / "events.txt", settings)


def test_model_refuses_pins_that_differ_from_the_codes(tmp_path):
    path = tmp_path / "parameters.txt"
    parameters().write(path)
    settings = {"start": 0.5, "stop": 10e-9, "band": 2, "pump_code": 8, "delay_code": 9}
    with pytest.raises(model.ModelError, match="trim pins"):
        model.execute(path, tmp_path / "events.txt", settings)


def test_forced_vco_follows_the_tuning_curve():
    made = parameters(vco=[(0.5, 400e6), (0.8, 460e6), (1.0, 540e6), (1.3, 600e6)])
    for level in (0.6, 0.9, 1.2):
        assert model.vco_frequency(made, level) == pytest.approx(model.frequency_at(made, level), rel=1e-7)


def late_intercept(made, stop=110e-9):
    """Intercept of a line through the late rising edges of a VCO forced to 0.9 V from a 0.88 V start."""
    events = model.run(made, 0.5, 0.88, stop, force=0.9, lead=0.0)
    late = [(index, edge) for index, edge in enumerate(events.rising, 1) if edge > 80e-9]
    return measure.line_fit(late)


@pytest.mark.parametrize("lag", [3e-9, 6e-9])
def test_vco_lag_leaves_the_expected_phase_behind(lag):
    made = parameters(lag=lag)
    start, period = late_intercept(made)
    assert 1 / period == pytest.approx(500e6, rel=1e-6)
    change = 500e6 - model.frequency_at(made, 0.88)
    assert start * 500e6 / change == pytest.approx(lag, rel=0.01)


def test_no_vco_lag_leaves_no_phase_behind():
    start, _ = late_intercept(parameters())
    assert abs(start) < 1e-15


def test_locked_vctrl_is_the_inverse_of_the_tuning_curve():
    made = parameters(vco=[(0.5, 400e6), (0.8, 460e6), (1.0, 540e6), (1.3, 600e6)])
    assert model.nominal_vctrl(made) == pytest.approx(0.9)
    assert model.locked_vctrl(made) == pytest.approx(0.9, abs=0.003)
    steep = parameters(vco=[(0.5, 300e6), (1.1, 480e6), (1.2, 510e6), (1.3, 540e6)])
    assert model.locked_vctrl(steep) == pytest.approx(model.vctrl_at(steep, 500e6), abs=0.003)


def packets(transitions, rising, falling, delays):
    """Pump pulses (start, stop, current) for data transitions, with the clock edges known."""
    buffer, delay, clock_to_q = delays
    pulses = []
    for moment in transitions:
        arrival = moment + buffer
        edge = next((edge for edge in rising if edge > arrival), math.inf)
        middle = next((edge_b for edge_b in falling if edge_b > edge), math.inf)
        late = next((later for later in rising if later > edge), math.inf)
        pulses += [(arrival + delay, edge + clock_to_q, 25e-6), (edge + clock_to_q, middle + clock_to_q, -50e-6),
                   (middle + clock_to_q, late + clock_to_q, 25e-6)]
    return pulses


def step_response(current, since):
    """vctrl and its integral after a current step into R + C1 parallel with C2."""
    if since <= 0:
        return 0.0, 0.0
    total, tau = C1 + C2, R * C1 * C2 / (C1 + C2)
    share = R * (C1 / total) ** 2
    level = current * (since / total + share * (1 - math.exp(-since / tau)))
    area = current * (since ** 2 / (2 * total) + share * (since - tau * (1 - math.exp(-since / tau))))
    return level, area


def pulse_response(pulses, moment):
    level = area = 0.0
    for start, stop, current in pulses:
        for at, sign in ((start, 1), (stop, -1)):
            step_level, step_area = step_response(sign * current, moment - at)
            level, area = level + step_level, area + step_area
    return level, area


def test_filter_follows_the_hand_solution(tmp_path):
    # flat VCO, so the clock stays on a 2 ns grid and the pulses are known in advance
    made = parameters(vco=[(0.5, 500e6 - 0.5), (1.3, 500e6 + 0.5)])
    start = 0.25
    events = model.run(made, start, 0.9, 23e-9, folder=tmp_path, lead=0.0)
    boundaries = [(start + index) * PERIOD for index in (6, 7)]
    pulses = packets(boundaries, [index * PERIOD for index in range(20)], [(index + 0.5) * PERIOD for index in range(20)],
                     (100e-12, 130e-12, 130e-12))
    lines = [line.split() for line in (tmp_path / "events.txt").read_text().splitlines() if line.startswith(("rise", "fall"))]
    checked = 0
    for _, moment, level, _ in lines:
        moment = float(moment) * 1e-12
        expected, _ = pulse_response(pulses, moment)
        assert float(level) - 0.9 == pytest.approx(expected, abs=1e-7), f"vctrl at {moment * 1e9:.3f} ns"
        checked += abs(expected) > 1e-3
    assert checked >= 3


def test_edges_follow_the_hand_solution():
    # 300 MHz/V from a 10 mV preset, with the pulses of the first two transitions
    made = parameters()
    start, preset, gain = 0.25, 0.01, 300e6
    events = model.run(made, start, 0.9 + preset, 23e-9, lead=0.0)
    boundaries = [(start + index) * PERIOD for index in (6, 7)]

    # half-cycle edges one after another, each pulse ending after the edge that ends it
    rising, falling, moment = [], [], 0.0
    for count in range(1, 23):
        pulses = packets(boundaries, rising, falling, (100e-12, 130e-12, 130e-12))

        def phase(time):
            return (500e6 + gain * preset) * time + gain * pulse_response(pulses, time)[1]

        low, high = moment, moment + PERIOD
        for _ in range(80):
            middle = (low + high) / 2
            low, high = (middle, high) if phase(middle) < count / 2 else (low, middle)
        moment = (low + high) / 2
        (rising if count % 2 == 0 else falling).append(moment)
    edges = rising
    assert len(events.rising) == len(edges)
    for mine, theirs in zip(events.rising, edges):
        assert mine == pytest.approx(theirs, abs=0.01e-12)

    # the last edges must have moved off the free-running grid
    assert abs(edges[-1] - 11 / (500e6 + gain * preset)) > 1e-12


def test_phase_step_settles_back():
    made = parameters()
    events = model.run(made, 0.5, model.nominal_vctrl(made) + 0.01, 1200e-9, step=(600e-9, 0.25))
    before, after = model.figures(events, 300e-9), model.figures(events, 900e-9)
    assert 600 < after["lock_ns"] < 900
    assert after["offset_ps"] == pytest.approx(before["offset_ps"], abs=3)
    assert after["bit_errors"] == 0 and after["ddj_ps"] < 20
    moved = measure.wrap(measure.mean_phase(measure.window_edges(events.rising, 900e-9, 127, PERIOD), PERIOD)
                         - measure.mean_phase(measure.window_edges(events.rising, 300e-9, 127, PERIOD), PERIOD), PERIOD)
    assert moved == pytest.approx(0.25 * PERIOD, abs=5e-12)


def test_triwave_jitter_is_well_under_half_of_hogge():
    made = parameters()
    triwave = model.simulate(made, 0.5, 0.01)
    hogge = model.simulate(made, 0.5, 0.01, hogge=True)
    assert triwave["bit_errors"] == 0
    assert triwave["ddj_ps"] < 0.4 * hogge["ddj_ps"]


def test_start_sweep_is_ordered_and_repeatable():
    made = parameters()
    first = model.start_sweep(made, count=4, processes=4)
    again = model.start_sweep(made, count=4, processes=2)
    assert [(outcome.start, outcome.preset_offset) for outcome in first] == \
        [(start, offset) for offset in (0.01, -0.01) for start in (0.0, 0.25, 0.5, 0.75)]
    assert [outcome.figures for outcome in first] == [outcome.figures for outcome in again]


def test_acquisition_from_half_a_percent():
    made = parameters()
    found = model.acquisition(made, {1: 0.5, -1: 0.5}, stop=1.2e-6)
    assert set(found) == {1, -1}
    assert all(0 < value < 900 for value in found.values())


def test_prbs_matches_the_bench_sequence(tmp_path):
    made = parameters()
    events = model.run(made, 0.3, 0.9, 60e-9, lead=0.0)
    bits = prbs7(30)
    expected = [(0.3 + index) * PERIOD + 100e-12 for index in range(1, 30) if bits[index] != bits[index - 1]]
    assert events.transitions[:len(expected)] == pytest.approx(expected, abs=1e-15)


def test_rotation_and_lead_move_the_sequence_as_the_transistor_source_does():
    made = parameters()
    events = model.run(made, 0.3, 0.9, 80e-9, lead=16e-9, rotation=45)
    bits = prbs7(45 + 40)[45:]
    expected = [16e-9 + (0.3 + index) * PERIOD + 100e-12 for index in range(1, 30) if bits[index] != bits[index - 1]]
    assert events.transitions[:len(expected)] == pytest.approx(expected, abs=1e-15)
    assert events.transitions[0] > 16e-9


# Detector timing and packets

def test_arm_current_follows_the_pump_table():
    points = [(0.6, 20e-6, -40e-6, 22e-6), (1.2, 26e-6, -52e-6, 28e-6)]
    assert model.arm_current(points, 0.9) == pytest.approx(24e-6)
    assert model.arm_current(points, 1.5) == pytest.approx(27e-6)
    assert model.arm_current(points[:1], 1.5) == pytest.approx(21e-6)


def test_pump_lines_are_read_and_checked():
    events = model.parse_events(events_text(["pump 10.0 2.5e-05", "pump 20.0 -5e-05"]))
    assert [value for change in events.pump for value in change] == pytest.approx([10e-12, 25e-6, 20e-12, -50e-6])
    with pytest.raises(model.ModelError, match="cannot read"):
        model.parse_events(events_text(["pump 10.0"]))


ARM = 25e-6


def model_packets(made, null=True, start=0.5):
    run = model.packet_waveform(made, start, 0.9, null=null)
    found = model.model_packets(run, made, 0.9)
    assert len(found) == 7 and run.rising == [False, True] * 3 + [False]
    return run, found


def equal_delays(gates=None, arms=None, **changes):
    """Every gate and arm alike, with the gates and arms given replacing their own entries."""
    gates = {name: (200e-12,) * 4 for name in model.GATES} | (gates or {})
    arms = {"source": (20e-12,) * 4, "sink": (20e-12,) * 4} | (arms or {})
    return parameters(**({"delays": (100e-12, 130e-12, 130e-12), "clock": (60e-12, 60e-12)} | changes), gates=gates, arms=arms)


def test_equal_delays_give_packets_of_no_charge_and_no_area():
    run, found = model_packets(equal_delays())
    print(f"  start moved to {run.start:.4f} UI")
    for item in found:
        assert abs(item.charge) < 1e-20 and abs(item.area) < 1e-27 and abs(item.x) < 1e-15
        assert [later - earlier for earlier, later in zip(item.times, item.times[1:])] == pytest.approx([PERIOD / 2] * 3)


@pytest.mark.parametrize("late", [15e-12, 30e-12])
def test_a_late_ff2_leaves_the_expected_area(late):
    _, found = model_packets(equal_delays(flops={"ff2": (130e-12 + late, 130e-12 + late)}))
    for item in found:
        print(f"  x {item.x * 1e12:.2f} ps, area {item.area * 1e24:.4f} fC ns")
        assert abs(item.charge) < 1e-20
        assert item.x == pytest.approx(2 * late, abs=1e-15)
        assert abs(item.area) == pytest.approx(1.5 * PERIOD * ARM * 2 * late, rel=2 * late / PERIOD + 1e-3)


def edges_from_b1(item):
    return [edge - item.times[1] for edge in item.times]


def test_xor_slower_from_b_moves_b2():
    slow = 25e-12
    _, even = model_packets(equal_delays())
    gates = {name: (200e-12, 200e-12, 200e-12 + slow, 200e-12 + slow) for name in ("xor2", "xor3")}
    _, both = model_packets(equal_delays(gates=gates))
    _, sink = model_packets(equal_delays(gates={"xor2": gates["xor2"]}))
    for reference, moved, sink_alone in zip(even, both, sink):
        shift = [later - earlier for earlier, later in zip(edges_from_b1(reference), edges_from_b1(moved))]
        assert shift[2:] == pytest.approx([slow, 0.0], abs=1e-16)
        # the sink alone carries two thirds of the step at B2
        assert edges_from_b1(sink_alone)[2] - edges_from_b1(reference)[2] == pytest.approx(slow * 2 / 3, abs=1e-16)


def test_clock_b_skew_enters_as_ff2_delay():
    skew = 12e-12
    _, skewed = model_packets(equal_delays(skew=skew))
    _, late = model_packets(equal_delays(flops={"ff2": (130e-12 + skew, 130e-12 + skew)}))
    for one, other in zip(skewed, late):
        assert one.times == pytest.approx(other.times, abs=1e-16)
        assert one.area == pytest.approx(other.area, rel=1e-6)


def test_clock_buffer_moves_the_sampling_edges_and_the_data_with_them():
    plain, _ = model_packets(equal_delays(), null=False)
    buffered, _ = model_packets(equal_delays(clock=(160e-12, 160e-12)), null=False)
    assert [later - earlier for earlier, later in zip(plain.edges, buffered.edges)] == pytest.approx([100e-12] * len(plain.edges))
    assert [later - earlier for earlier, later in zip(plain.transitions, buffered.transitions)] == \
        pytest.approx([100e-12] * len(plain.transitions))


def test_arm_delay_follows_the_direction_of_the_data():
    _, even = model_packets(equal_delays(), null=False)
    _, later = model_packets(equal_delays(arms={"source": (50e-12, 20e-12, 20e-12, 20e-12), "sink": (20e-12,) * 4}),
                             null=False)
    moved = [after.times[0] - before.times[0] for before, after in zip(even, later)]
    assert moved == pytest.approx([0.0, 30e-12] * 3 + [0.0], abs=1e-16)


def test_narrow_xor_pulse_does_not_reach_the_arm():
    # a sink turn-on 1.2 ns later than its turn-off swallows the 1 ns pulse of XOR2
    run = model.packet_waveform(equal_delays(arms={"source": (20e-12,) * 4, "sink": (1.22e-9, 1.22e-9, 20e-12, 20e-12)}),
                                0.5, 0.9, null=False)
    assert min(run.current) >= 0 and max(run.current) == pytest.approx(ARM)


def made_packet(times, levels):
    """A measured packet with the given absolute edges and the arm currents between them."""
    return packet.Packet(times[0], True, 0.0, 0.0, 0.0, 0.0, times[0], tuple(times), tuple(times),
                         2 * times[2] - times[1] - times[3], tuple(levels))


def test_arm_delays_from_known_packets():
    levels = (25e-6, -50e-6, 25e-6)
    wanted = {"rise": {"source": (10e-12, 30e-12), "sink": (15e-12, -5e-12)},
              "fall": {"source": (4e-12, 22e-12), "sink": (40e-12, -35e-12)}}
    found, outputs = {}, {name: ([], []) for name in model.GATES}
    for offset, direction in ((10e-9, "rise"), (20e-9, "fall")):
        (source_on, source_off), (sink_on, sink_off) = wanted[direction]["source"], wanted[direction]["sink"]
        xor = [offset + index * 1e-9 for index in range(4)]
        for name, on, off in (("xor1", xor[0], xor[1]), ("xor2", xor[1], xor[2]), ("xor3", xor[2], xor[3])):
            outputs[name][0].append(on)
            outputs[name][1].append(off)
        edges = (xor[0] + source_on, (25 * (xor[1] + source_off) + 50 * (xor[1] + sink_on)) / 75,
                 (50 * (xor[2] + sink_off) + 25 * (xor[2] + source_on)) / 75, xor[3] + source_off)
        found[direction] = [made_packet(edges, levels)]
    delays = model.arm_delays(found, outputs)
    for name in ("source", "sink"):
        expected = (wanted["rise"][name][0], wanted["fall"][name][0], wanted["rise"][name][1], wanted["fall"][name][1])
        assert delays[name] == pytest.approx(expected, abs=1e-16)
    with pytest.raises(MeasureError, match="no packet of a rise"):
        model.arm_delays({"rise": [], "fall": found["fall"]}, outputs)


def test_arm_currents_at_a_level():
    points = [(0.6, 20e-6, -40e-6, 22e-6), (1.2, 26e-6, -52e-6, 28e-6)]
    assert model.arm_currents(points, 0.9) == pytest.approx((23e-6, -46e-6, 25e-6))


def test_model_refuses_an_arm_lead_larger_than_the_gates(tmp_path):
    made = equal_delays(arms={"source": (-300e-12, 20e-12, 20e-12, 20e-12), "sink": (20e-12,) * 4})
    with pytest.raises(model.ModelError, match="lead"):
        model.run(made, 0.5, 0.9, 20e-9, folder=tmp_path)


def test_model_refuses_a_parameter_file_without_a_new_key(tmp_path):
    text = "\n".join(line for line in equal_delays().text().splitlines() if not line.startswith("xor3"))
    (tmp_path / "parameters.txt").write_text(text + "\n")
    with pytest.raises(model.ModelError):
        model.execute(tmp_path / "parameters.txt", tmp_path / "events.txt",
                      {"start": "0.5", "stop": "2e-8", "band": 1, "pump_code": 8, "delay_code": 9})


def test_floor_is_the_last_64_bits_of_the_window():
    # edges settling from 40 ps off, halving every 40 bits, on a clean 2 ns grid
    events = model.Events(rising=[index * PERIOD + 40e-12 * 2 ** (-index / 40) for index in range(400)],
                          transitions=[index * PERIOD + PERIOD / 2 for index in range(400)],
                          outputs=[(0.0, 0)], areas=[(0.0, 0.0), (800e-9, 0.72e-6)], stop=800e-9)
    found = model.figures(events, 300e-9)
    window = measure.window_edges(events.rising, 300e-9, 127, PERIOD)
    assert found["ddj_ps"] == pytest.approx(measure.peak_to_peak(window, PERIOD) * 1e12)
    assert found["floor_ps"] == pytest.approx(measure.peak_to_peak(window[-64:], PERIOD) * 1e12)
    assert found["floor_ps"] < found["ddj_ps"] / 2


def test_gate_outputs_are_the_mean_of_true_and_inverted_crossings():
    # true output rises at 2 ns and falls at 5 ns, the inverted one 40 ps earlier each time
    time, true = step_wave([(2e-9, 1), (5e-9, 0)], 8e-9)
    _, inverted = step_wave([(0.0, 1), (1.96e-9, 0), (4.96e-9, 1)], 8e-9)
    rising, falling = model.gate_outputs(time, true, inverted, 0.9)
    assert rising == pytest.approx([1.98e-9], abs=0.5e-12)
    assert falling == pytest.approx([4.98e-9], abs=0.5e-12)
    with pytest.raises(MeasureError, match="never switches"):
        model.gate_outputs(time, true, [1.8] * len(time), 0.9)


def test_gate_delays_put_each_output_down_to_its_latest_input():
    a = ([1e-9, 21e-9], [11e-9, 31e-9])
    b = ([6e-9, 26e-9], [16e-9, 36e-9])
    delays = {"a_rise": 100e-12, "a_fall": 150e-12, "b_rise": 250e-12, "b_fall": 300e-12}
    outputs = sorted([edge + delays["a_rise"] for edge in a[0]] + [edge + delays["a_fall"] for edge in a[1]]
                     + [edge + delays["b_rise"] for edge in b[0]] + [edge + delays["b_fall"] for edge in b[1]])
    assert model.gate_delays(a, b, outputs, 1e-9) == pytest.approx(tuple(delays.values()), abs=1e-18)
    swapped = model.gate_delays(b, a, outputs, 1e-9)
    assert swapped == pytest.approx((250e-12, 300e-12, 100e-12, 150e-12), abs=1e-18)
    with pytest.raises(MeasureError, match="2 are needed"):
        model.gate_delays(a, b, outputs[:-1], 1e-9)
    with pytest.raises(MeasureError, match="after its input"):
        model.gate_delays(a, b, outputs, 50e-12)
