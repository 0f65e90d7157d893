"""Known-answer tests of the pump packet measurements."""

import math

import pytest

from dulce import cdr
from dulce.packet import (Trace, bias_error, charge_and_area, clock_to_q, column, hogge_area, largest, measure_packet,
                          measure_packets, polarity_means, steering_excursion, step_edges)
from dulce.waveform import MeasureError

PERIOD = 2e-9
HALF = PERIOD / 2
ARM = 25e-6
LEVELS = (ARM, -2 * ARM, ARM)
END = 68e-9
TRANSITIONS = cdr.packet_transitions()
RISING = [index % 2 == 1 for index in range(len(TRANSITIONS))]

# The capturing clock edge sits one half period after each transition, and arm1 turns on 400 ps before it.
CLOCK_EDGES = [PERIOD / 2 + 50e-12 + index * PERIOD for index in range(int(END / PERIOD))]
B0 = HALF - 400e-12


def ideal_edges(transition, late=(0.0, 0.0, 0.0, 0.0)):
    start = transition + B0
    return [start + index * HALF + shift for index, shift in enumerate(late)]


def steps(edges, levels=LEVELS):
    """Points of one packet with sharp steps: two points at each edge."""
    points = []
    for edge, before, after in zip(edges, (0.0, *levels), (*levels, 0.0)):
        points += [(edge, before), (edge, after)]
    return points


def ramps(edges, levels=LEVELS, width=40e-12, spike=0.0):
    """Points of one packet with linear edges, each followed by a spike up and down of equal charge."""
    points = []
    for edge, before, after in zip(edges, (0.0, *levels), (*levels, 0.0)):
        points += [(edge - width / 2, before), (edge + width / 2, after)]
        if spike:
            start = edge + width / 2
            points += [(start + 25e-12, after + spike), (start + 50e-12, after), (start + 75e-12, after - spike),
                       (start + 100e-12, after)]
    return points


def waveform(packets, idle=0.0, ripple=0.0):
    """A pump current from 0 to END holding the given packets' points, with an idle current and clock ripple."""
    points = [(0.0, 0.0)] + [point for packet in packets for point in packet] + [(END, 0.0)]
    time = [moment for moment, _ in points]
    current = [value + idle for _, value in points]
    if not ripple:
        return time, current

    # add a 1 ps grid to the points, keeping each step's pair, then a sine at the clock frequency
    trace = Trace(time, current)
    known = set(time)
    grid = [index * 1e-12 for index in range(int(END / 1e-12) + 1)]
    points = sorted([*zip(time, current), *((moment, trace.at(moment)) for moment in grid if moment not in known)],
                    key=lambda point: point[0])
    return ([moment for moment, _ in points],
            [value + ripple * math.sin(2 * math.pi * moment / PERIOD) for moment, value in points])


def packets_of(shape=steps, late=(0.0, 0.0, 0.0, 0.0), **options):
    packets = [shape(ideal_edges(transition, late)) for transition in TRANSITIONS]
    return waveform(packets, **options)


def measured(time, current, arm=ARM, currents=LEVELS):
    return measure_packets(time, current, TRANSITIONS, RISING, CLOCK_EDGES, arm, currents)


# Waveforms


def test_a_step_integrates_exactly():
    trace = Trace([0, 1, 1, 2, 3, 3, 4], [0, 0, 2, 2, 2, -1, -1])
    assert trace.integral(0, 4) == pytest.approx(3.0)
    assert trace.integral(1, 2) == pytest.approx(2.0)
    assert trace.mean(0.5, 1.5) == pytest.approx(1.0)
    assert trace.at(1) == 2
    assert trace.at(3) == -1


def test_a_ramp_integrates_by_the_trapezoid_rule():
    trace = Trace([0, 2], [0, 4])
    assert trace.integral(0, 1) == pytest.approx(1.0)
    assert trace.integral(1, 2) == pytest.approx(3.0)


@pytest.mark.parametrize("time, values", [
    ([0, 2, 1], [0, 1, 2]),
    ([0, 1, 2], [0, math.nan, 2]),
    ([0, 1, 2], [0, 1]),
    ([0], [1]),
    ([], []),
    ([0, 1, 2], [0, "x", 1]),
    ([1, 1], [0, 1]),
])
def test_a_garbled_waveform_is_refused(time, values):
    with pytest.raises(MeasureError):
        Trace(time, values)


def test_a_window_outside_the_waveform_is_refused():
    with pytest.raises(MeasureError):
        Trace([0, 1], [0, 1]).integral(0.5, 1.5)


# Charge and area


def test_an_ideal_triwave_packet_has_no_charge_and_no_area():
    time, current = packets_of()
    for found in measured(time, current):
        assert found.charge == pytest.approx(0, abs=1e-21)
        assert found.area_pct == pytest.approx(0, abs=1e-6)
        assert found.x == pytest.approx(0, abs=1e-15)


def test_a_hogge_packet_reads_one_hundred_percent():
    time, current = waveform([[(10e-9, 0), (10e-9, ARM), (11e-9, ARM), (11e-9, -ARM), (12e-9, -ARM), (12e-9, 0)]])
    charge, area = charge_and_area(Trace(time, current), 9e-9, 14e-9, 0.0, 12e-9)
    assert charge == pytest.approx(0, abs=1e-21)
    assert 100 * area / hogge_area(ARM) == pytest.approx(100.0)


def test_the_area_is_the_running_charge_integrated_to_the_reference():
    # a lone pulse of charge q, 0.5 ns before the reference, leaves an area of q times 0.5 ns
    time, current = waveform([[(10e-9, 0), (10e-9, ARM), (10.1e-9, ARM), (10.1e-9, 0)]])
    charge, area = charge_and_area(Trace(time, current), 9e-9, 12e-9, 0.0, 10.55e-9)
    assert charge == pytest.approx(ARM * 0.1e-9)
    assert area == pytest.approx(ARM * 0.1e-9 * 0.5e-9)


def test_a_late_b2_with_the_charge_nulled_reads_one_and_a_half_t_i_x():
    delay = 10e-12
    # B2 and B3 late by d, B0 early by 2d: x = d and the charge stays zero
    time, current = packets_of(late=(-2 * delay, 0.0, delay, delay))
    for found in measured(time, current):
        assert found.charge == pytest.approx(0, abs=1e-21)
        assert found.x == pytest.approx(delay, abs=1e-15)
        area = 3 * ARM * (HALF + delay) * delay
        assert found.area == pytest.approx(area, rel=1e-6)
        assert found.area == pytest.approx(1.5 * PERIOD * ARM * found.x, rel=0.02)
        assert found.area_pct == pytest.approx(3.0, rel=0.02)


def test_each_edge_moves_x_by_its_own_weight_and_sign():
    delay = 10e-12
    for index, weight in ((0, 0), (1, -1), (2, 2), (3, -1)):
        late = [0.0] * 4
        late[index] = delay
        time, current = packets_of(late=tuple(late))
        found = measured(time, current)[3]
        assert found.x == pytest.approx(weight * delay, abs=1e-15), index
        assert found.edges[index] == pytest.approx(B0 - HALF + index * HALF + delay, abs=1e-15)


def test_a_late_b2_alone_takes_charge_and_area_with_their_signs():
    delay = 10e-12
    time, current = packets_of(late=(0.0, 0.0, delay, 0.0))
    found = measured(time, current)[2]
    assert found.charge == pytest.approx(-3 * ARM * delay)
    assert found.area == pytest.approx(-3 * ARM * delay * HALF + 1.5 * ARM * delay ** 2, rel=1e-6)
    time, current = packets_of(late=(delay, 0.0, 0.0, 0.0))
    found = measured(time, current)[2]
    assert found.charge == pytest.approx(-ARM * delay)
    assert found.x == pytest.approx(0, abs=1e-15)


def test_the_idle_current_and_clock_ripple_are_taken_off():
    # The windows span whole periods, so the ripple leaves no charge, but its moment stays in the area:
    # 50 nA of ripple, twice what the core shows, reads below 0.5%.
    time, current = packets_of(idle=0.3e-6, ripple=1e-6)
    for found in measured(time, current):
        assert found.idle == pytest.approx(0.3e-6, rel=1e-3)
        assert found.charge == pytest.approx(0, abs=2e-19)
    time, current = packets_of(idle=0.3e-6, ripple=50e-9)
    for found in measured(time, current):
        assert found.area_pct == pytest.approx(0, abs=0.5)


# Edges


def test_edges_lie_within_a_picosecond_on_ramps_with_spikes():
    late = (7e-12, -13e-12, 21e-12, -4e-12)
    time, current = packets_of(lambda edges: ramps(edges, spike=3 * ARM), late=late)
    for found in measured(time, current):
        for index, edge in enumerate(found.times):
            assert edge == pytest.approx(ideal_edges(found.transition, late)[index], abs=1e-12)


def test_edges_on_a_drooping_sink_carry_the_packet_charge():
    packets = []
    for transition in TRANSITIONS:
        b0, b1, b2, b3 = ideal_edges(transition)
        packets.append([(b0 - 50e-12, 0.0), (b0 + 50e-12, ARM), (b1 - 50e-12, ARM), (b1 + 50e-12, -2.4 * ARM),
                        (b1 + 150e-12, -3.5 * ARM), (b1 + 250e-12, -2.4 * ARM), (b2 - 50e-12, -1.6 * ARM),
                        (b2 + 50e-12, ARM), (b3 - 50e-12, ARM), (b3 + 50e-12, 0.0)])
    time, current = waveform(packets)
    trace = Trace(time, current)
    for found in measured(time, current):
        times = found.times
        levels = [trace.mean(first + (second - first) / 4, second - (second - first) / 4)
                  for first, second in zip(times, times[1:])]
        steps_charge = sum(level * (second - first) for level, first, second in zip(levels, times, times[1:]))
        assert steps_charge == pytest.approx(found.charge, rel=1e-4)


def test_edges_that_keep_moving_are_refused():
    time, current = packets_of(lambda edges: ramps(edges, spike=3 * ARM))
    transition = TRANSITIONS[2]
    trace = Trace(time, current)
    edges, levels = step_edges(trace, 0.0, transition - 0.5e-9, transition + 5.5e-9, ARM, PERIOD, LEVELS)
    assert len(edges) == 4 and len(levels) == 3
    with pytest.raises(MeasureError, match="still move"):
        step_edges(trace, 0.0, transition - 0.5e-9, transition + 5.5e-9, ARM, PERIOD, LEVELS, passes=1)


def test_edges_count_from_the_capturing_clock_edge():
    time, current = packets_of()
    for found in measured(time, current):
        assert found.clock == pytest.approx(found.transition + HALF, abs=1e-15)
        expected = [B0 - HALF + index * HALF for index in range(4)]
        assert list(found.edges) == pytest.approx(expected, abs=1e-15)


def test_a_spike_moves_its_edge_by_its_charge_over_the_step():
    charge = 2e-15
    spiked = []
    for transition in TRANSITIONS:
        edges = ideal_edges(transition)
        points = steps(edges)
        # a positive 50 ps triangle just after B1, where the step is 3 arm currents down
        start = edges[1] + 100e-12
        points[4:4] = []
        points += [(start, -2 * ARM), (start + 25e-12, -2 * ARM + 2 * charge / 50e-12), (start + 50e-12, -2 * ARM)]
        spiked.append(sorted(points, key=lambda point: point[0]))
    time, current = waveform(spiked)
    found = measured(time, current)[2]
    assert found.times[1] - ideal_edges(found.transition)[1] == pytest.approx(charge / (3 * ARM), abs=1e-14)


def test_a_packet_of_swapped_sign_is_refused():
    time, current = packets_of()
    with pytest.raises(MeasureError):
        measured(time, [-value for value in current])


def test_a_packet_with_the_sink_first_is_refused():
    packets = [steps(ideal_edges(transition), (-2 * ARM, ARM, ARM)) for transition in TRANSITIONS]
    with pytest.raises(MeasureError):
        measured(*waveform(packets))


def test_a_hogge_packet_has_no_triwave_edges():
    packets = [steps(ideal_edges(transition)[:2] + [ideal_edges(transition)[2]] * 2, (ARM, -ARM, 0.0))
               for transition in TRANSITIONS]
    with pytest.raises(MeasureError):
        measured(*waveform(packets))


def test_a_missing_packet_is_refused():
    packets = [steps(ideal_edges(transition)) for transition in TRANSITIONS[:-1]]
    with pytest.raises(MeasureError):
        measured(*waveform(packets))


def test_a_weak_arm_is_refused():
    packets = [steps(ideal_edges(transition), (ARM / 3, -2 * ARM, ARM)) for transition in TRANSITIONS]
    with pytest.raises(MeasureError):
        measured(*waveform(packets))


@pytest.mark.parametrize("arm", [0.0, -ARM, math.nan])
def test_an_arm_current_that_is_not_positive_is_refused(arm):
    time, current = packets_of()
    with pytest.raises(MeasureError):
        measured(time, current, arm)


def test_transitions_too_close_for_two_packets_are_refused():
    time, current = packets_of()
    with pytest.raises(MeasureError, match="too close"):
        measure_packets(time, current, [20e-9, 26e-9], [True, False], CLOCK_EDGES, ARM, LEVELS)


def test_polarities_must_match_the_transitions():
    time, current = packets_of()
    with pytest.raises(MeasureError):
        measure_packets(time, current, TRANSITIONS, RISING[:-1], CLOCK_EDGES, ARM, LEVELS)


def test_no_transition_is_refused():
    time, current = packets_of()
    with pytest.raises(MeasureError):
        measure_packets(time, current, [], [], CLOCK_EDGES, ARM, LEVELS)


def test_a_transition_without_a_clock_edge_is_refused():
    time, current = packets_of()
    with pytest.raises(MeasureError, match="clock edge"):
        measure_packets(time, current, TRANSITIONS, RISING, CLOCK_EDGES[:10], ARM, LEVELS)


def test_a_packet_past_the_waveform_is_refused():
    time, current = packets_of()
    with pytest.raises(MeasureError):
        measure_packet(Trace(time[:len(time) // 2], current[:len(time) // 2]), TRANSITIONS[-1], True, CLOCK_EDGES, ARM, LEVELS)


# Polarity means


def test_the_means_leave_out_the_first_pair_in_either_polarity_order():
    for first in (True, False):
        rising = [(index % 2 == 0) == first for index in range(len(TRANSITIONS))]
        time, current = packets_of()
        found = measure_packets(time, current, TRANSITIONS, rising, CLOCK_EDGES, ARM, LEVELS)
        for index, item in enumerate(found):
            item.charge = 1e-15 * (index + 1)
        summaries = polarity_means(found)
        kept = {True: [index + 1 for index in range(2, len(found)) if rising[index]],
                False: [index + 1 for index in range(2, len(found)) if not rising[index]]}
        assert summaries["rise"].charge == pytest.approx(1e-15 * sum(kept[True]) / len(kept[True]))
        assert summaries["fall"].charge == pytest.approx(1e-15 * sum(kept[False]) / len(kept[False]))
        assert summaries["rise"].count + summaries["fall"].count == len(found) - 2


def test_the_polarity_means_differ_when_the_packets_do():
    time, current = packets_of()
    found = measured(time, current)
    late = measured(*packets_of(late=(0.0, 0.0, 10e-12, 0.0)))
    mixed = [late[index] if found[index].rising else found[index] for index in range(len(found))]
    summaries = polarity_means(mixed)
    assert summaries["rise"].x == pytest.approx(20e-12, abs=1e-15)
    assert summaries["fall"].x == pytest.approx(0, abs=1e-15)
    area = -3 * ARM * 10e-12 * HALF + 1.5 * ARM * 10e-12 ** 2
    assert summaries["rise"].area_pct == pytest.approx(100 * area / hogge_area(ARM), rel=1e-6)
    assert summaries["fall"].area_pct == pytest.approx(0, abs=1e-6)


def test_too_few_packets_are_refused():
    time, current = packets_of()
    found = measured(time, current)
    with pytest.raises(MeasureError, match="rising"):
        polarity_means(found[:3])
    with pytest.raises(MeasureError):
        polarity_means(found[:2])
    with pytest.raises(MeasureError):
        polarity_means([])


# Worst values


@pytest.mark.parametrize("values, worst", [([1, -3, 2], -3), ([2, -3, 1], -3), ([-1, 3], 3), ([3, -1], 3),
                                           ([0.5, 2], 2), ([2, 0.5], 2)])
def test_the_largest_magnitude_keeps_its_sign_in_either_order(values, worst):
    assert largest(values) == worst


def test_no_value_has_no_largest():
    with pytest.raises(MeasureError):
        largest([])


def node(excursions, level=1.0):
    """A node at level with a triangle of each given height 1 ns into each packet."""
    points = [(0.0, level)]
    for transition, height in zip(TRANSITIONS, excursions):
        points += [(transition + 0.9e-9, level), (transition + 1e-9, level + height), (transition + 1.1e-9, level)]
    points.append((END, level))
    time = [moment for moment, _ in points]
    return time, [value for _, value in points]


def test_the_steering_excursion_is_the_worst_packet_in_either_order():
    time, current = packets_of()
    found = measured(time, current)
    for heights, worst in (([0.01, -0.2, 0.05, 0.0, 0.0, 0.0, 0.0], -0.2), ([0.0, 0.0, 0.0, 0.0, 0.05, -0.2, 0.01], -0.2),
                           ([0.03, 0.0, 0.0, 0.0, 0.0, 0.0, 0.08], 0.08), ([0.08, 0.0, 0.0, 0.0, 0.0, 0.0, 0.03], 0.08)):
        assert steering_excursion(*node(heights), found) == pytest.approx(abs(worst))


def test_the_steering_level_is_the_one_before_each_packet():
    time, current = packets_of()
    found = measured(time, current)
    time, values = node([0.1] * len(TRANSITIONS))
    # a node drifting by 1 mV/ns reads the triangle and its drift from the middle of the idle window
    drift = [value + 1e-3 * moment / 1e-9 for moment, value in zip(time, values)]
    assert steering_excursion(time, drift, found) == pytest.approx(0.1 + 1e-3 * 2.5, rel=1e-6)


def line(steps_after, ripple=0.01):
    """A bias line with clock ripple that steps by each given amount 200 ps after each packet's B3."""
    grid = [index * 1e-12 for index in range(int(END / 1e-12) + 1)]
    values = []
    for moment in grid:
        value = 0.6 + ripple * math.sin(2 * math.pi * moment / PERIOD)
        for transition, step in zip(TRANSITIONS, steps_after):
            if moment >= ideal_edges(transition)[3] + 200e-12:
                value += step
        values.append(value)
    return grid, values


def test_the_bias_error_is_seen_one_period_after_b3_in_either_order():
    time, current = packets_of()
    found = measured(time, current)
    for steps_after, worst in (([0.0, 0.0, 2e-3, 0.0, -5e-3, 0.0, 0.0], -5e-3),
                               ([0.0, 0.0, -5e-3, 0.0, 2e-3, 0.0, 0.0], -5e-3),
                               ([0.0, 0.0, 4e-3, 0.0, 1e-3, 0.0, 0.0], 4e-3)):
        time, values = line(steps_after)
        # the ripple is seen at one phase, so only each packet's own step is read
        assert bias_error(time, values, found[2:]) == pytest.approx(worst, abs=1e-6)


# Clock to Q


def clocked(delays, period=PERIOD, cycles=30):
    """A clock and a q that toggles on every rising edge, rising after delays[0] and falling after delays[1]."""
    time, clock, q = [0.0], [0.0], [0.0]
    level = 0.0
    for cycle in range(1, cycles):
        edge = cycle * period
        level = 1.8 - level
        delay = delays[0] if level else delays[1]
        for moment, values in ((edge - 25e-12, (0.0, 1.8 - level)), (edge + 25e-12, (1.8, 1.8 - level)),
                               (edge + delay - 25e-12, (1.8, 1.8 - level)), (edge + delay + 25e-12, (1.8, level)),
                               (edge + period / 2 - 25e-12, (1.8, level)), (edge + period / 2 + 25e-12, (0.0, level))):
            time.append(moment)
            clock.append(values[0])
            q.append(values[1])
    return time, clock, q


def test_clock_to_q_in_each_direction_and_either_order():
    for delays in ((300e-12, 350e-12), (350e-12, 300e-12)):
        time, clock, q = clocked(delays)
        found = clock_to_q(time, clock, q, 0.9, 10e-9)
        assert found["rise"] == pytest.approx(delays[0], abs=1e-15)
        assert found["fall"] == pytest.approx(delays[1], abs=1e-15)


def test_a_q_that_never_falls_is_refused():
    time, clock, _ = clocked((300e-12, 350e-12))
    q = [0.0 if moment < 20e-9 else 1.8 for moment in time]
    with pytest.raises(MeasureError, match="fall"):
        clock_to_q(time, clock, q, 0.9, 10e-9)


def test_a_q_edge_without_a_clock_edge_is_refused():
    time, clock, q = clocked((300e-12, 350e-12))
    with pytest.raises(MeasureError, match="clock edge"):
        clock_to_q(time, [0.0] * len(time), q, 0.9, 10e-9)


# Nets


def test_a_missing_net_is_refused():
    table = {"time": [0.0, 1.0], "i(vforce)": [0.0, 1.0]}
    assert column(table, "i(vforce)", 2) == [0.0, 1.0]
    with pytest.raises(MeasureError, match="no v"):
        column(table, "v(xcore.xdet_q1)")
    with pytest.raises(MeasureError):
        column({"time": [0.0, 1.0], "i(vforce)": [0.0]}, "i(vforce)", 2)


def test_a_packet_table_without_a_net_is_refused(tmp_path):
    names = [name for name in cdr.PACKET_NETS if name != "v(xcore.xpump_xsink_nsteer)"]
    rows = [" ".join(["time", *names])] + [" ".join(["0"] * (len(names) + 1)), " ".join(["1e-9"] * (len(names) + 1))]
    (tmp_path / "packet.txt").write_text("\n".join(rows) + "\n")
    with pytest.raises(MeasureError, match="xsink_nsteer"):
        cdr.read_probes(tmp_path / "packet.txt", cdr.PACKET_NETS, True)


def test_transitions_a_buffer_skew_apart_are_kept():
    time, current = packets_of()
    found = measure_packets(time, current, [TRANSITIONS[0], TRANSITIONS[0] + 4 * PERIOD - 20e-12],
                            [True, False], CLOCK_EDGES, ARM, LEVELS)
    assert len(found) == 2
    with pytest.raises(MeasureError, match="too close"):
        measure_packets(time, current, [TRANSITIONS[0], TRANSITIONS[0] + 4 * PERIOD - 60e-12], [True, False],
                        CLOCK_EDGES, ARM, LEVELS)


def charge_spike(edges, after_edge, charge, width=20e-12, levels=LEVELS):
    """Steps with a square spike of the given charge just after one edge, inside the level that follows it."""
    points = steps(edges, levels)
    edge = edges[after_edge]
    height = charge / width
    level = (*levels, 0.0)[after_edge]
    extra = [(edge + 30e-12, level), (edge + 30e-12, level + height), (edge + 30e-12 + width, level + height),
             (edge + 30e-12 + width, level)]
    index = points.index((edge, level)) + 1
    return points[:index] + extra + points[index:]


def test_given_currents_put_a_spike_into_its_edge():
    # 0.5 fC after B2 moves B2 earlier by its charge over the 75 uA step, whatever the plateau looks like
    time, current = waveform([charge_spike(ideal_edges(transition), 2, 0.5e-15) for transition in TRANSITIONS])
    found = measure_packets(time, current, TRANSITIONS, RISING, CLOCK_EDGES, ARM, currents=LEVELS)
    for item, transition in zip(found, TRANSITIONS):
        wanted = ideal_edges(transition)
        assert item.times[2] == pytest.approx(wanted[2] - 0.5e-15 / (LEVELS[2] - LEVELS[1]), abs=0.01e-12)
        assert [item.times[index] for index in (0, 1, 3)] == pytest.approx([wanted[index] for index in (0, 1, 3)],
                                                                            abs=0.01e-12)
        assert item.levels == LEVELS


def test_given_currents_must_be_those_of_a_packet():
    time, current = packets_of()
    with pytest.raises(MeasureError):
        measure_packets(time, current, TRANSITIONS, RISING, CLOCK_EDGES, ARM, currents=(ARM, 2 * ARM, ARM))
