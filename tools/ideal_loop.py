#!/usr/bin/env python3
"""Ideal triwave loop for choosing the filter."""

import argparse
import heapq
import math
import sys
from multiprocessing import Pool
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from dulce import measure  # noqa: E402
from dulce.prbs import prbs7  # noqa: E402
from dulce.waveform import MeasureError  # noqa: E402

PERIOD = 2e-9


class Loop:
    """Ideal detector, pump, filter and VCO, with the filter solved exactly between events."""

    def __init__(self, current, kvco, resistance, c1, c2, clock_to_q=130e-12, hogge=False):
        self.current, self.kvco = current, kvco
        self.resistance, self.c1, self.c2 = resistance, c1, c2
        self.total = c1 + c2
        self.tau = resistance * c1 * c2 / self.total
        self.clock_to_q = clock_to_q
        self.hogge = hogge

    def advance(self, dt, pump, v1, v2, theta):
        """Filter voltages and VCO phase (cycles) after dt at a constant pump current."""
        mean0 = (self.c1 * v1 + self.c2 * v2) / self.total
        diff0 = v2 - v1
        diff_end = pump * self.resistance * self.c1 / self.total
        decay = math.exp(-dt / self.tau)
        diff = diff_end + (diff0 - diff_end) * decay
        mean = mean0 + pump * dt / self.total
        integral = (mean0 * dt + pump * dt * dt / (2 * self.total)
                    + self.c1 / self.total * (diff_end * dt + (diff0 - diff_end) * self.tau * (1 - decay)))
        theta += dt / PERIOD + self.kvco * integral
        return mean - diff * self.c2 / self.total, mean + diff * self.c1 / self.total, theta

    def pump(self, state):
        delayed, q1, q2, q3 = state["delayed"], state["q1"], state["q2"], state["q3"]
        if self.hogge:
            return self.current * ((delayed ^ q1) - (q1 ^ q2))
        return self.current * ((delayed ^ q1) - 2 * (q1 ^ q2) + (q2 ^ q3))

    def run(self, start, preset, end=570e-9, rotation=0):
        """Sampling edges and data transitions from a start (UI), a preset (V off the locked value) and a
        rotation of the sequence (bits)."""
        bits = prbs7(rotation + int(end / PERIOD) + 3)[rotation:]
        events, transitions = [], []
        for index in range(1, len(bits)):
            if bits[index] != bits[index - 1]:
                moment = (start + index) * PERIOD
                transitions.append(moment)
                heapq.heappush(events, (moment, 0, "data", bits[index]))
                heapq.heappush(events, (moment + self.clock_to_q, 1, "delayed", bits[index]))
        state = dict.fromkeys(("data", "delayed", "q1", "q2", "q3"), bits[0])
        v1 = v2 = preset
        theta, now, pump = 0.0, 0.0, self.pump(state)
        edges = []
        while now < end:
            # next half cycle of the VCO, by Newton steps
            target = math.floor(theta * 2 + 1e-12) / 2 + 0.5
            dt = (target - theta) / (1 / PERIOD + self.kvco * v2)
            for _ in range(20):
                _, next_v2, next_theta = self.advance(dt, pump, v1, v2, theta)
                error = next_theta - target
                dt -= error / (1 / PERIOD + self.kvco * next_v2)
                if abs(error) < 1e-9:
                    break

            # data and flip-flop events come first
            if events and events[0][0] < now + dt:
                moment, _, name, value = heapq.heappop(events)
                v1, v2, theta = self.advance(moment - now, pump, v1, v2, theta)
                now, state[name] = moment, value
                pump = self.pump(state)
                continue
            v1, v2, theta = self.advance(dt, pump, v1, v2, theta)
            now, theta = now + dt, target
            if abs(target - round(target)) < 1e-6:
                edges.append(now)
                heapq.heappush(events, (now + self.clock_to_q, 2, "q1", state["data"]))
                heapq.heappush(events, (now + self.clock_to_q, 2, "q3", state["q2"]))
            else:
                heapq.heappush(events, (now + self.clock_to_q, 2, "q2", state["q1"]))
        return edges, transitions


def figures(edges, transitions, start=300e-9, count=127):
    """Lock (ns) and jitter (ps) measured as the loop bench measures them."""
    window = measure.window_edges(edges, start, count, PERIOD)
    reference = measure.mean_phase(window, PERIOD)
    lock = measure.lock_time(edges, reference, window[-1], PERIOD)
    return lock * 1e9, measure.peak_to_peak(window, PERIOD) * 1e12


def one_start(arguments):
    loop, start, preset = arguments
    try:
        return figures(*loop.run(start, preset))
    except MeasureError:
        return math.inf, math.inf


def main():
    parser = argparse.ArgumentParser(description="worst start of an ideal triwave loop")
    parser.add_argument("--current", type=float, default=25e-6, help="source arm current (A)")
    parser.add_argument("--kvco", type=float, default=300e6, help="VCO gain (Hz/V)")
    parser.add_argument("--resistance", type=float, default=16e3)
    parser.add_argument("--c1", type=float, default=4e-12)
    parser.add_argument("--c2", type=float, default=1.2e-12)
    parser.add_argument("--gain", type=float, default=1.0, help="scale of the loop gain I*Kvco")
    parser.add_argument("--passives", type=float, nargs=2, default=(1.0, 1.0), help="scale of R and of C")
    parser.add_argument("--starts", type=int, default=64)
    parser.add_argument("--hogge", action="store_true")
    options = parser.parse_args()

    # loop at the scaled gain and passives
    scale_r, scale_c = options.passives
    loop = Loop(options.current * options.gain, options.kvco, options.resistance * scale_r,
                options.c1 * scale_c, options.c2 * scale_c, hogge=options.hogge)
    print(f"ideal loop: gain x{options.gain}, R x{scale_r}, C x{scale_c}, {options.starts} starts, presets +-10 mV",
          flush=True)

    # sweep starts and both preset signs
    cases = [(loop, (index + 0.5) / options.starts, preset)
             for index in range(options.starts) for preset in (0.010, -0.010)]
    with Pool(4) as pool:
        results = pool.map(one_start, cases)
    jitter = max(zip(results, cases), key=lambda item: item[0][1])
    lock = max(zip(results, cases), key=lambda item: item[0][0])
    print(f"worst_ddj_ps = {jitter[0][1]:.2f}  (start {jitter[1][1]:.4f} UI, preset {jitter[1][2] * 1e3:+.0f} mV)")
    print(f"worst_lock_ns = {lock[0][0]:.1f}  (start {lock[1][1]:.4f} UI, preset {lock[1][2] * 1e3:+.0f} mV)")


if __name__ == "__main__":
    main()
