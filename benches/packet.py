#!/usr/bin/env python3
"""Pump packet bench."""

import math
import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from dulce import cdr, measure, model, packet  # noqa: E402
from dulce.spice import SimulationError  # noqa: E402
from dulce.waveform import MeasureError  # noqa: E402

SKIP = 2
RESIDUAL = 0.05e-15
STEERING = {"arm1": "v(xcore.xpump_xarm1_nsteer)", "arm3": "v(xcore.xpump_xarm3_nsteer)",
            "sink": "v(xcore.xpump_xsink_nsteer)"}
BIAS = {"vbp": "v(xcore.xpump_vbp)", "vbpc": "v(xcore.xpump_vbpc)", "vbnc": "v(xcore.xpump_vbnc)",
        "pump": "v(bias_pump)"}
FLIP_FLOPS = {"ff1": ("v(clock)", "v(xcore.xdet_q1)"), "ff2": ("v(clock_b)", "v(xcore.xdet_q2)"),
              "ff3": ("v(clock)", "v(xcore.xdet_q3)")}
POLARITIES = ("rise", "fall")

FIGURES = ["area_rise_signed_pct", "area_fall_signed_pct", "charge_rise_fc", "charge_fall_fc", "charge_difference_fc",
           "charge_residual_fc", "steering_mv", *(f"steering_{name}_mv" for name in STEERING)]
FIGURES += [f"edge{index}_{polarity}_ps" for polarity in POLARITIES for index in range(4)]
FIGURES += [f"x_{polarity}_ps" for polarity in POLARITIES]
FIGURES += [f"{name}_q_{polarity}_ps" for name in FLIP_FLOPS for polarity in POLARITIES]
FIGURES += [f"bias_{name}_mv" for name in BIAS]
MODEL_FIGURES = [f"model_{name}_{polarity}_{unit}" for name, unit in (("area", "signed_pct"), ("charge", "fc"), ("x", "ps"))
                 for polarity in POLARITIES]


def packets_of(table, vdd, currents):
    """Packets of a packet run, each polarity told by sample_data one half period after its transition, with the
    arms' own currents (arm1, sink, arm3) between the edges."""
    arm = (currents[0] + currents[2]) / 2
    time = packet.column(table, "time")
    transitions = cdr.packet_transitions()
    data = packet.column(table, "v(xcore.xdet_sample_data)", len(time))
    rising = [level > vdd / 2 for level in measure.sample(time, data, [moment + cdr.PERIOD / 2 for moment in transitions])]
    clock = measure.crossings(time, packet.column(table, "v(xcore.xdet_sample_clock)", len(time)), vdd / 2)
    found = packet.measure_packets(time, packet.column(table, "i(vforce)", len(time)), transitions, rising, clock, arm,
                                   currents=currents)
    return found, packet.polarity_means(found, SKIP)


def report(found, summaries):
    for item in found:
        print(f"  packet at {item.transition * 1e9:.2f} ns, {'rising' if item.rising else 'falling'}: "
              f"{item.charge * 1e15:+.3f} fC, area {item.area_pct:+.2f}%, edges "
              + " ".join(f"{edge * 1e12:.1f}" for edge in item.edges) + f" ps, x {item.x * 1e12:+.2f} ps", flush=True)
    charge = (summaries["rise"].charge + summaries["fall"].charge) / 2
    print(f"  mean charge {charge * 1e15:+.4f} fC over the two polarities", flush=True)
    return charge


def run_figures(table, found, summaries, vdd):
    """The second run's figures, by the names that the bench prints."""
    time = packet.column(table, "time")
    kept = found[SKIP:]
    figures = {}
    for polarity, summary in summaries.items():
        figures[f"area_{polarity}_signed_pct"] = summary.area_pct
        figures[f"charge_{polarity}_fc"] = summary.charge * 1e15
        for index, edge in enumerate(summary.edges):
            figures[f"edge{index}_{polarity}_ps"] = edge * 1e12
        figures[f"x_{polarity}_ps"] = summary.x * 1e12
    figures["charge_difference_fc"] = abs(summaries["rise"].charge - summaries["fall"].charge) * 1e15
    figures["charge_residual_fc"] = (summaries["rise"].charge + summaries["fall"].charge) / 2 * 1e15

    # steering nodes and bias lines around each packet
    for name, net in STEERING.items():
        figures[f"steering_{name}_mv"] = abs(packet.steering_excursion(time, packet.column(table, net, len(time)), kept)) * 1e3
    figures["steering_mv"] = max(figures[f"steering_{name}_mv"] for name in STEERING)
    for name, net in BIAS.items():
        figures[f"bias_{name}_mv"] = packet.bias_error(time, packet.column(table, net, len(time)), kept) * 1e3

    # clock to q from the core's clock pins
    start = kept[0].transition + packet.PACKET[0] * cdr.PERIOD
    for name, (clock, q) in FLIP_FLOPS.items():
        delays = packet.clock_to_q(time, packet.column(table, clock, len(time)), packet.column(table, q, len(time)),
                                   vdd / 2, start)
        for polarity in POLARITIES:
            figures[f"{name}_q_{polarity}_ps"] = delays[polarity] * 1e12
    return figures


def model_figures(conditions, codes, table, currents):
    """The model's packets at the same codes, its clock also placed for zero mean charge.

    Its VCO runs at 500 MHz at its own nominal control voltage, so vctrl is forced there."""
    figures = dict.fromkeys(MODEL_FIGURES, math.nan)
    try:
        timing = model.timing_from_table(table, conditions.vdd, cdr.packet_transitions(), currents)
        parameters = model.measure_parameters(conditions, codes, timing)
        parameters.write(conditions.folder / "model_parameters.txt")
        level = model.nominal_vctrl(parameters)
        run = model.packet_waveform(parameters, 0.5, level)
        arm = (currents[0] + currents[2]) / 2
        summaries = packet.polarity_means(model.model_packets(run, parameters, level, arm), SKIP)
    except MeasureError as error:
        print(f"packet: the model gives no value: {error}", flush=True)
        return figures
    for polarity, summary in summaries.items():
        figures[f"model_area_{polarity}_signed_pct"] = summary.area_pct
        figures[f"model_charge_{polarity}_fc"] = summary.charge * 1e15
        figures[f"model_x_{polarity}_ps"] = summary.x * 1e12
    return figures


def number(value):
    return "nan" if math.isnan(value) else f"{value:.4f}"


def main():
    conditions = cdr.Conditions.from_environment()
    print(f"packet bench at {os.environ.get('SIGNOFF_CORNER', '?')}: {conditions.vdd} V, {conditions.temp} C", flush=True)
    figures = dict.fromkeys(FIGURES, math.nan)
    try:
        # trim at 1.8 V and 27 C, then the locked level and arm current at the corner
        codes = cdr.trim(conditions)
        print(f"band_code = {codes.band}")
        print(f"pump_code = {codes.pump}")
        print(f"delay_code = {codes.delay}")
        level = cdr.locked_vctrl(conditions, codes.band)
        print(f"vctrl_v = {level:.4f}")
        steady = cdr.pump_currents(conditions, codes.pump, level, trim=False, name="corner")
        currents = (steady["arm1"], steady["sink"], steady["arm3"])
        arm = (currents[0] + currents[2]) / 2
        print(f"arm_ua = {arm * 1e6:.4f}")

        # first run at the trim's phase
        phase = codes.notes["phase"]
        print(f"packet run at phase {phase * 1e9:.4f} ns", flush=True)
        table = cdr.packet_run(conditions, "packet_0", level, phase, codes)
        charge = report(*packets_of(table, conditions.vdd, currents))
        first = table

        # Move the clock by the mean charge over the arm current. A later clock lengthens arm1's pulse
        # and adds charge, so a negative charge moves it later. Where a residual of more than
        # RESIDUAL is left, a third run steps by the slope that the first two give, because a residual
        # charge q moves the area by about q times the packet's length (0.2 fC is 3% at ss_cold).
        slope, shift = arm, 0.0
        for attempt in (1, 2):
            step = -charge / slope
            phase = (phase + step) % cdr.PERIOD
            shift += step
            print(f"packet run at phase {phase * 1e9:.4f} ns, {shift * 1e12:+.3f} ps from the trim's", flush=True)
            table = cdr.packet_run(conditions, f"packet_{attempt}", level, phase, codes)
            found, summaries = packets_of(table, conditions.vdd, currents)
            residual = report(found, summaries)
            if abs(residual) <= RESIDUAL or attempt == 2:
                break
            slope, charge = (residual - charge) / step, residual
            if slope <= 0:
                raise MeasureError(f"the mean charge does not grow with the clock's delay ({slope * 1e6:.3g} uA)")
        print(f"phase_shift_ps = {shift * 1e12:.3f}")
        figures = run_figures(table, found, summaries, conditions.vdd)

        # the model beside them, its detector timing from the first run
        figures |= model_figures(conditions, codes, first, currents)
    except SimulationError as error:
        print(f"packet: {error}", file=sys.stderr)
        return 1
    except MeasureError as error:
        print(f"packet: no value: {error}", flush=True)

    # area magnitudes first, one for each polarity
    for polarity in POLARITIES:
        print(f"area_pct = {number(abs(figures[f'area_{polarity}_signed_pct']))}")
    for name in FIGURES + MODEL_FIGURES:
        print(f"{name} = {number(figures.get(name, math.nan))}")
    print(f"cpu_s = {cdr.cpu_seconds():.1f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
