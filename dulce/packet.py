"""Pump packets of isolated transitions."""

import bisect
import math
from dataclasses import dataclass

from .measure import crossings
from .waveform import MeasureError

PERIOD = 2e-9

# Windows in periods from each transition. Both span whole clock periods, so the clock's feedthrough
# into the pump current cancels once the idle mean is taken off, and together they need transitions
# at least four periods apart.
IDLE = (-1.25, -0.25)
PACKET = (-0.25, 2.75)
SPACING = PACKET[1] - IDLE[0]

# Transitions taken after a buffer lie closer than their source's by its rise and fall difference,
# so the windows may overlap by up to this share of a period, where the current is idle.
OVERLAP = 0.02

# The rough edges come from the current smoothed over a tenth of a period, which flattens the
# switching spikes enough that each level is crossed once.
SMOOTHING = 0.1
GRID = 2e-12


class Trace:
    """A piecewise-linear waveform in which a step is two points at one time."""

    def __init__(self, time, values):
        try:
            self.time = [float(moment) for moment in time]
            self.values = [float(value) for value in values]
        except (TypeError, ValueError):
            raise MeasureError("the waveform holds a value that is not a number") from None
        if len(self.time) != len(self.values):
            raise MeasureError(f"{len(self.time)} times against {len(self.values)} values")
        if len(self.time) < 2 or self.time[-1] <= self.time[0]:
            raise MeasureError("the waveform spans no time")
        if not all(math.isfinite(number) for number in self.time + self.values):
            raise MeasureError("the waveform holds a value that is not finite")
        if any(later < earlier for earlier, later in zip(self.time, self.time[1:])):
            raise MeasureError("the waveform's time runs backwards")

        # running integral at each point, by the trapezoid rule
        self.running = [0.0]
        for index in range(1, len(self.time)):
            step = self.time[index] - self.time[index - 1]
            self.running.append(self.running[-1] + step * (self.values[index - 1] + self.values[index]) / 2)

    def check(self, start, stop):
        if not self.time[0] <= start < stop <= self.time[-1]:
            raise MeasureError(f"window {start * 1e9:.4f} to {stop * 1e9:.4f} ns lies outside the waveform")

    def interval(self, moment):
        """The index of the point that starts the interval holding moment, past any step at moment."""
        if not self.time[0] <= moment <= self.time[-1]:
            raise MeasureError(f"no waveform at {moment * 1e9:.4f} ns")
        return min(bisect.bisect_right(self.time, moment) - 1, len(self.time) - 2)

    def at(self, moment):
        """The value at moment, the later one where the waveform steps there."""
        index = self.interval(moment)
        start, stop = self.time[index], self.time[index + 1]
        if moment >= stop:
            return self.values[index + 1]
        share = (moment - start) / (stop - start)
        return self.values[index] + share * (self.values[index + 1] - self.values[index])

    def integral_to(self, moment):
        index = self.interval(moment)
        step = moment - self.time[index]
        if step <= 0:
            return self.running[index]
        return self.running[index] + step * (self.values[index] + self.at(moment)) / 2

    def integral(self, start, stop):
        self.check(start, stop)
        return self.integral_to(stop) - self.integral_to(start)

    def mean(self, start, stop):
        return self.integral(start, stop) / (stop - start)

    def points(self, start, stop):
        """The points between start and stop, with both ends interpolated."""
        self.check(start, stop)
        first = bisect.bisect_right(self.time, start)
        last = bisect.bisect_left(self.time, stop)
        inside = [(self.time[index], self.values[index]) for index in range(first, last)]
        index = min(last, len(self.time) - 1)
        end = self.values[index] if self.time[index] == stop else self.at(stop)
        return [(start, self.at(start)), *inside, (stop, end)]

    def excursion(self, level, start, stop):
        """The largest distance from level between start and stop."""
        return max(abs(value - level) for _, value in self.points(start, stop))


def charge_and_area(trace, start, stop, idle, reference):
    """Charge of the current less idle between start and stop, and its first moment about reference.

    The moment is the integral of the running charge up to reference when no charge flows after it,
    and it is the packet's area."""
    charge = area = 0.0
    points = trace.points(start, stop)
    for (time0, value0), (time1, value1) in zip(points, points[1:]):
        step = time1 - time0
        value0, value1 = value0 - idle, value1 - idle
        area += step * (charge + step * (2 * value0 + value1) / 6)
        charge += step * (value0 + value1) / 2
    return charge, area + (reference - stop) * charge


def hogge_area(arm, period=PERIOD):
    """Area of a Hogge packet: arm current for half a period, then its opposite for half a period."""
    return arm * period ** 2 / 4


def rough_edges(trace, idle, start, stop, arm, period):
    """Edges of the smoothed current: up through arm/2, down and up through -arm/2, then down through arm/2
    after a return above arm/2."""
    width = SMOOTHING * period
    count = int((stop - start - width) / GRID)
    grid = [start + width / 2 + index * GRID for index in range(count + 1)]
    smooth = [(trace.integral_to(moment + width / 2) - trace.integral_to(moment - width / 2)) / width - idle
              for moment in grid]
    steps = [("b0", arm / 2, 1), ("b1", -arm / 2, -1), ("b2", -arm / 2, 1), ("arm3", arm / 2, 1), ("b3", arm / 2, -1)]
    found = {}
    index = 1
    for name, level, sign in steps:
        while index < len(grid) and not (sign * (smooth[index - 1] - level) < 0 <= sign * (smooth[index] - level)):
            index += 1
        if index == len(grid):
            raise MeasureError(f"no {name} edge in the packet from {start * 1e9:.3f} ns")
        before, after = smooth[index - 1] - level, smooth[index] - level
        found[name] = grid[index - 1] + before / (before - after) * GRID
        index += 1
    return [found[name] for name in ("b0", "b1", "b2", "b3")]


def check_levels(levels, arm):
    arm1, sink, arm3 = levels
    if arm1 < arm / 2 or arm3 < arm / 2:
        raise MeasureError(f"a source arm sources {min(arm1, arm3) * 1e6:.3g} uA against {arm * 1e6:.3g} uA")
    if sink > -arm:
        raise MeasureError(f"the sink draws {-sink * 1e6:.3g} uA against {2 * arm * 1e6:.3g} uA")


def step_edges(trace, idle, start, stop, arm, period, currents, passes=40, tolerance=0.05e-12):
    """B0 to B3, each the time of the step between the arms' own currents (arm1, sink, arm3) that carries the
    same charge, and those currents.

    Each edge is found over the span from the middle of the level before it to the middle of the one
    after, so a spike's net charge, not its height, moves an edge: by its charge over the step. The
    plateaus inside a packet are not read, because they are not level where an arm turns on before its
    neighbour turns off and the switching spikes fall inside them (ss_cold)."""
    edges = rough_edges(trace, idle, start, stop, arm, period)
    levels = list(currents)
    check_levels(levels, arm)
    levels = [0.0, *levels, 0.0]

    # refine until the spans no longer move the edges
    for _ in range(passes):
        bounds = [max(start, edges[0] - period / 4), *((first + second) / 2 for first, second in zip(edges, edges[1:])),
                  min(stop, edges[3] + period / 4)]
        found = []
        for index in range(4):
            low, high = bounds[index], bounds[index + 1]
            before, after = levels[index], levels[index + 1]
            charge = trace.integral(low, high) - idle * (high - low)
            edge = (charge - after * high + before * low) / (before - after)
            if not low <= edge <= high:
                raise MeasureError(f"edge B{index} falls at {edge * 1e9:.4f} ns, outside {low * 1e9:.4f} to {high * 1e9:.4f} ns")
            found.append(edge)
        moved = max(abs(new - old) for new, old in zip(found, edges))
        edges = found
        if moved < tolerance:
            return edges, levels[1:4]
    raise MeasureError(f"the edges of the packet from {start * 1e9:.3f} ns still move by {moved * 1e12:.2f} ps "
                       f"after {passes} passes")


@dataclass
class Packet:
    transition: float
    rising: bool
    idle: float
    charge: float
    area: float
    area_pct: float
    clock: float
    times: tuple
    edges: tuple
    x: float
    levels: tuple


def capturing_edge(clock_edges, transition, period):
    """The first sampling clock edge after the transition, which must come within a period."""
    index = bisect.bisect_right(clock_edges, transition)
    if index == len(clock_edges) or clock_edges[index] > transition + period:
        raise MeasureError(f"no sampling clock edge within a period of the transition at {transition * 1e9:.3f} ns")
    return clock_edges[index]


def measure_packet(trace, transition, rising, clock_edges, arm, currents, period=PERIOD):
    """Charge, area and edges of the packet that follows one transition, its edges from the clock edge that captures it."""
    if not arm > 0:
        raise MeasureError(f"source arm current {arm!r} A is not positive")
    idle = trace.mean(transition + IDLE[0] * period, transition + IDLE[1] * period)
    start, stop = transition + PACKET[0] * period, transition + PACKET[1] * period
    times, levels = step_edges(trace, idle, start, stop, arm, period, currents)
    charge, area = charge_and_area(trace, start, stop, idle, times[3])
    clock = capturing_edge(clock_edges, transition, period)
    return Packet(transition, rising, idle, charge, area, 100 * area / hogge_area(arm, period), clock,
                  tuple(times), tuple(time - clock for time in times), 2 * times[2] - times[1] - times[3], tuple(levels))


def measure_packets(time, current, transitions, rising, clock_edges, arm, currents, period=PERIOD):
    """Every transition's packet, from the pump current into the control node (positive when it sources).

    rising tells the polarity of each transition and clock_edges lists the sampling clock's rising edges.
    currents, the arms' own currents (arm1, sink, arm3), set the levels between the edges."""
    trace = Trace(time, current)
    if len(transitions) != len(rising):
        raise MeasureError(f"{len(transitions)} transitions against {len(rising)} polarities")
    if not transitions:
        raise MeasureError("no transition")
    for earlier, later in zip(transitions, transitions[1:]):
        if later - earlier < (SPACING - OVERLAP) * period:
            raise MeasureError(f"transitions at {earlier * 1e9:.3f} and {later * 1e9:.3f} ns are too close for two packets")
    edges = sorted(clock_edges)
    return [measure_packet(trace, moment, bool(polarity), edges, arm, currents, period)
            for moment, polarity in zip(transitions, rising)]


@dataclass
class Summary:
    count: int
    charge: float
    area_pct: float
    edges: tuple
    x: float


def average(values):
    return sum(values) / len(values)


def polarity_means(packets, skip=2):
    """Mean figures over the rising and over the falling transitions, leaving out the first skip packets."""
    kept = packets[skip:]
    summaries = {}
    for name, rising in (("rise", True), ("fall", False)):
        chosen = [packet for packet in kept if packet.rising == rising]
        if not chosen:
            raise MeasureError(f"no {'rising' if rising else 'falling'} packet after the first {skip}")
        summaries[name] = Summary(len(chosen), average([packet.charge for packet in chosen]),
                                  average([packet.area_pct for packet in chosen]),
                                  tuple(average([packet.edges[index] for packet in chosen]) for index in range(4)),
                                  average([packet.x for packet in chosen]))
    return summaries


def largest(values):
    """The value of largest magnitude, keeping its sign."""
    values = list(values)
    if not values:
        raise MeasureError("no value to take the largest of")
    return max(values, key=abs)


def clock_to_q(time, clock, q, level, start, period=PERIOD):
    """Mean delay from the clock's rising edge to q's rising and to its falling edges after start."""
    clock_edges = crossings(time, clock, level, "rise")
    delays = {"rise": [], "fall": []}
    for name in delays:
        for edge in crossings(time, q, level, name):
            if edge < start:
                continue
            index = bisect.bisect_left(clock_edges, edge)
            if index == 0 or edge - clock_edges[index - 1] > period:
                raise MeasureError(f"no clock edge within a period before the q edge at {edge * 1e9:.4f} ns")
            delays[name].append(edge - clock_edges[index - 1])
    for name, found in delays.items():
        if not found:
            raise MeasureError(f"q has no {name} edge after {start * 1e9:.3f} ns")
    return {name: average(found) for name, found in delays.items()}


def steering_excursion(time, values, packets, period=PERIOD):
    """The largest distance of a node from its idle mean before each packet, over the packet's window."""
    trace = Trace(time, values)
    found = []
    for packet in packets:
        level = trace.mean(packet.transition + IDLE[0] * period, packet.transition + IDLE[1] * period)
        found.append(trace.excursion(level, packet.transition + PACKET[0] * period, packet.transition + PACKET[1] * period))
    return largest(found)


def bias_error(time, values, packets, period=PERIOD):
    """A line's change from before each packet to one period after its B3, the largest over the packets.

    The earlier point is a whole number of periods before the later one, at the end of the idle window
    or before it, so the clock's ripple on the line is seen at the same phase in both."""
    trace = Trace(time, values)
    found = []
    for packet in packets:
        after = packet.times[3] + period
        before = after - math.ceil((after - packet.transition - IDLE[1] * period) / period - 1e-9) * period
        found.append(trace.at(after) - trace.at(before))
    return largest(found)


def column(table, name, length=None):
    """A waveform column that must be present, and as long as the time column where that is given."""
    if name not in table:
        raise MeasureError(f"the waveform has no {name}")
    values = table[name]
    if length is not None and len(values) != length:
        raise MeasureError(f"{name} holds {len(values)} points against {length} times")
    return values
