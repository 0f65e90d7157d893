"""Timing, retiming and power figures from waveforms."""

import bisect
import math

from .waveform import MeasureError


def crossings(time, values, level, direction="rise"):
    """Times at which the waveform crosses level, interpolated linearly."""
    if direction not in ("rise", "fall", "both"):
        raise ValueError(f"direction {direction!r}")
    found = []
    for index in range(1, len(time)):
        before, after = values[index - 1] - level, values[index] - level
        rising = before < 0 <= after
        falling = before >= 0 > after
        if rising and direction != "fall" or falling and direction != "rise":
            share = before / (before - after)
            found.append(time[index - 1] + share * (time[index] - time[index - 1]))
    return found


def frequency(time, values, level, after=0.0, cycles=10):
    """Mean frequency in Hz over the rising crossings after a start time."""
    edges = [edge for edge in crossings(time, values, level) if edge >= after]
    if len(edges) < cycles + 1:
        raise MeasureError(f"{len(edges)} rising edges after {after * 1e9:g} ns, and {cycles + 1} are needed")
    return (len(edges) - 1) / (edges[-1] - edges[0])


def wrap(delta, period):
    """A time difference folded into [-period/2, period/2)."""
    return (delta + period / 2) % period - period / 2


def window_edges(edges, start, count, period):
    """The first count edges at or after start, which must come once a period."""
    index = bisect.bisect_left(edges, start)
    chosen = edges[index:index + count]
    if len(chosen) < count:
        raise MeasureError(f"{len(chosen)} sampling edges from {start * 1e9:g} ns, and {count} are needed")
    for earlier, later in zip(chosen, chosen[1:]):
        if not 0.5 * period < later - earlier < 1.5 * period:
            raise MeasureError(f"sampling edges {earlier * 1e9:.4f} and {later * 1e9:.4f} ns are not one period apart")
    return chosen


def grid_deviations(edges, period):
    """Each edge's distance from an ideal grid of the given period through the first edge."""
    return [edge - edges[0] - index * period for index, edge in enumerate(edges)]


def peak_to_peak(edges, period):
    deviations = grid_deviations(edges, period)
    return max(deviations) - min(deviations)


def mean_phase(edges, period):
    """The window's mean edge time, folded to one period after the first edge."""
    return edges[0] + sum(grid_deviations(edges, period)) / len(edges)


def lock_time(edges, reference, stop, period, tolerance=0.05):
    """The first edge after which every edge up to stop lies within tolerance UI of the reference phase."""
    considered = [edge for edge in edges if edge <= stop]
    if not considered:
        raise MeasureError("no sampling edge before the end of the window")
    locked = None
    for edge in reversed(considered):
        if abs(wrap(edge - reference, period)) > tolerance * period:
            break
        locked = edge
    if locked is None:
        raise MeasureError("the loop is not locked at the end of the window")
    return locked


def bit_centre_offset(edges, transitions, period):
    """Mean of each edge's distance from the centre of the bit that it samples; positive is late."""
    if not transitions:
        raise MeasureError("the data has no transition")
    offsets = []
    for edge in edges:
        index = bisect.bisect_left(transitions, edge)
        if index == 0:
            raise MeasureError(f"no data transition before the sampling edge at {edge * 1e9:.4f} ns")
        offsets.append(wrap(edge - transitions[index - 1] - period / 2, period))
    return sum(offsets) / len(offsets)


def sample(time, values, moments):
    """Values at the given moments, interpolated linearly."""
    found = []
    for moment in moments:
        index = bisect.bisect_left(time, moment)
        if index < len(time) and time[index] == moment:
            found.append(values[index])
            continue
        if index == 0 or index >= len(time):
            raise MeasureError(f"no waveform at {moment * 1e9:.4f} ns")
        share = (moment - time[index - 1]) / (time[index] - time[index - 1])
        found.append(values[index - 1] + share * (values[index] - values[index - 1]))
    return found


def bit_errors(received, sent):
    """Errors of the received bits against the best alignment of one period of the sent sequence."""
    if len(received) != len(sent):
        raise MeasureError(f"{len(received)} bits received against a sequence of {len(sent)}")
    count = len(sent)
    return min(sum(received[index] != sent[(index + shift) % count] for index in range(count)) for shift in range(count))


def mean(time, values, start, stop):
    """Time average of a waveform between start and stop."""
    if not time[0] <= start < stop <= time[-1]:
        raise MeasureError(f"averaging window {start * 1e9:g} to {stop * 1e9:g} ns lies outside the run")
    index = bisect.bisect_right(time, start)
    points = [(start, sample(time, values, [start])[0])]
    points += [(time[i], values[i]) for i in range(index, len(time)) if time[i] < stop]
    points.append((stop, sample(time, values, [stop])[0]))
    total = sum((v0 + v1) / 2 * (t1 - t0) for (t0, v0), (t1, v1) in zip(points, points[1:]))
    return total / (stop - start)


def mean_power(time, current, volts, start, stop):
    """Mean power in watts drawn from a supply whose current into its positive pin is given."""
    return -volts * mean(time, current, start, stop)


def settle_time(time, supply, threshold, outputs, tolerance=0.1):
    """Time from the supply passing threshold until every output stays within tolerance of its expected value.

    outputs maps a name to (values, expected). Returns 0 where they are already there."""
    passed = crossings(time, supply, threshold)
    if not passed:
        raise MeasureError(f"the supply never reaches {threshold:g} V")
    latest = passed[0]
    for name, (values, expected) in outputs.items():
        if expected == 0:
            raise MeasureError(f"{name} has an expected value of zero, so no relative tolerance applies")
        outside = [abs(value - expected) > tolerance * abs(expected) for value in values]
        if outside[-1]:
            raise MeasureError(f"{name} ends at {values[-1]:.4g}, outside {tolerance:.0%} of {expected:.4g}: it never starts")
        last = max((index for index, bad in enumerate(outside) if bad), default=None)
        if last is not None:
            latest = max(latest, time[last + 1])
    return latest - passed[0]


def line_fit(points):
    """Least-squares intercept and slope of (x, y) points."""
    count = len(points)
    mean_x = sum(x for x, _ in points) / count
    mean_y = sum(y for _, y in points) / count
    spread = sum((x - mean_x) ** 2 for x, _ in points)
    slope = sum((x - mean_x) * (y - mean_y) for x, y in points) / spread
    return mean_y - slope * mean_x, slope


def response_lag(edges, step, before, after, minimum=8):
    """Equivalent lag of an oscillator's frequency step, from its rising edges.

    Lines through the edges before the step and well after it give the two periods. A first-order
    lag of tau, or a pure delay of tau, leaves the later edges behind an instant step by
    (f_after - f_before) * tau cycles, so tau is that deficit over the frequency change."""
    early = [(index, edge) for index, edge in enumerate(edges) if before <= edge < step]
    late = [(index, edge) for index, edge in enumerate(edges) if edge >= after]
    if len(early) < minimum or len(late) < minimum:
        raise MeasureError(f"{len(early)} edges before the step and {len(late)} after it, and {minimum} of each are needed")
    start_early, period_early = line_fit(early)
    start_late, period_late = line_fit(late)
    change = 1 / period_late - 1 / period_early
    if abs(change) * period_early < 1e-4:
        raise MeasureError(f"the step moved the frequency by {change:.4g} Hz only")
    cycles_at_step = (step - start_early) / period_early
    deficit = cycles_at_step - (step - start_late) / period_late
    return deficit / change


def half_period_error(time, clock, clock_b, level, start=5e-9, cycles=8):
    """Mean distance of each clock_b rising edge from the midpoint of the clock rising edges around it.

    This is the skew that the triwave detector sees, because FF2 samples on clock_b between FF1 and FF3."""
    rising = [edge for edge in crossings(time, clock, level) if edge >= start]
    rising_b = [edge for edge in crossings(time, clock_b, level) if edge >= start]
    errors = []
    for first, second in zip(rising, rising[1:]):
        between = [edge for edge in rising_b if first < edge < second]
        if len(between) != 1:
            raise MeasureError(f"{len(between)} clock_b rising edges between clock edges at {first * 1e9:.3f} "
                               f"and {second * 1e9:.3f} ns")
        errors.append(between[0] - (first + second) / 2)
    if len(errors) < cycles:
        raise MeasureError(f"{len(errors)} clock periods after {start * 1e9:g} ns, and {cycles} are needed")
    return sum(errors) / len(errors)


def loop_margin(hertz, real, imaginary):
    """DC gain in dB, phase margin in degrees and unity-gain frequency in Hz of a broken loop's gain.

    The margin is read at the first unity crossing, interpolated on a log frequency scale. The gain at
    the lowest frequency must be above unity and lie within 45 degrees of the positive real axis, as a
    negative feedback loop broken at its inverting input gives."""
    if not len(hertz) == len(real) == len(imaginary) or len(hertz) < 2:
        raise MeasureError(f"{len(hertz)} frequencies, {len(real)} real and {len(imaginary)} imaginary parts")
    values = [complex(a, b) for a, b in zip(real, imaginary)]
    if any(value == 0 for value in values) or any(value <= 0 for value in hertz):
        raise MeasureError("a zero loop gain or frequency")
    gains = [20 * math.log10(abs(value)) for value in values]

    # phase followed continuously from the lowest frequency
    phases = [math.degrees(math.atan2(values[0].imag, values[0].real))]
    for before, after in zip(values, values[1:]):
        phases.append(phases[-1] + math.degrees(math.atan2((after / before).imag, (after / before).real)))
    if abs(phases[0]) > 45:
        raise MeasureError(f"the loop gain at {hertz[0]:g} Hz has a phase of {phases[0]:.1f} degrees, "
                           "so the loop is not a negative feedback one")
    if gains[0] <= 0:
        raise MeasureError(f"the loop gain at {hertz[0]:g} Hz is {gains[0]:.1f} dB")

    for index in range(1, len(gains)):
        if gains[index] <= 0:
            share = gains[index - 1] / (gains[index - 1] - gains[index])
            unity = hertz[index - 1] * (hertz[index] / hertz[index - 1]) ** share
            phase = phases[index - 1] + share * (phases[index] - phases[index - 1])
            return gains[0], 180 + phase, unity
    raise MeasureError(f"the loop gain stays above unity up to {hertz[-1]:g} Hz")
