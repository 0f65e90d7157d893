"""Known-answer tests of the trim choices and the whole-loop figures."""

import math
import re
from pathlib import Path

import pytest

from dulce import cdr
from dulce.prbs import prbs7
from dulce.spice import SimulationError
from dulce.waveform import MeasureError

PERIOD = cdr.PERIOD


def test_band_nearest_500_mhz_in_either_order():
    choose = cdr.nearest_band
    assert choose({0: 430e6, 1: 490e6, 2: 515e6, 3: 600e6}) == 1
    assert choose({0: 600e6, 1: 515e6, 2: 490e6, 3: 430e6}) == 2


def currents(ratio, source=25e-6):
    return {"arm1": source, "arm3": source, "sink": -ratio * source}


def test_mean_ratio_of_the_two_sources():
    assert cdr.mean_ratio({"arm1": 20e-6, "arm3": 30e-6, "sink": -50e-6}) == pytest.approx(2.0)
    assert cdr.mean_ratio(currents(2.1)) == pytest.approx(2.1)


def test_search_finds_a_rising_zero():
    code, found = cdr.search_code(lambda code: 1.8 + 0.03 * code - 2.0, rising=True)
    assert code == 7
    assert len(found) <= 5


def test_search_finds_a_falling_zero():
    code, _ = cdr.search_code(lambda code: (6.2 - code) * 1e-15, rising=False)
    assert code == 6
    code, _ = cdr.search_code(lambda code: (6.7 - code) * 1e-15, rising=False)
    assert code == 7


def test_search_takes_the_nearer_neighbour_in_either_order():
    assert cdr.search_code(lambda code: code - 9.7, rising=True)[0] == 10
    assert cdr.search_code(lambda code: 9.7 - code, rising=False)[0] == 10
    assert cdr.search_code(lambda code: code - 9.3, rising=True)[0] == 9
    assert cdr.search_code(lambda code: 9.3 - code, rising=False)[0] == 9


def test_search_stops_at_the_ends():
    assert cdr.search_code(lambda code: code + 5, rising=True)[0] == 0
    assert cdr.search_code(lambda code: code - 40, rising=True)[0] == 15
    assert cdr.search_code(lambda code: -code - 5, rising=False)[0] == 0
    assert cdr.search_code(lambda code: 40 - code, rising=False)[0] == 15


def test_ratios_are_magnitudes_of_each_arm():
    found = cdr.ratios({"arm1": 25e-6, "arm3": 20e-6, "sink": -50e-6})
    assert found == {"arm1": pytest.approx(2.0), "arm3": pytest.approx(2.5)}


def test_ratios_refuse_a_wrong_sign():
    with pytest.raises(MeasureError, match="sink"):
        cdr.ratios({"arm1": 25e-6, "arm3": 25e-6, "sink": 50e-6})
    with pytest.raises(MeasureError, match="arm3"):
        cdr.ratios({"arm1": 25e-6, "arm3": -25e-6, "sink": -50e-6})


def pin_expressions(deck):
    """The value expression of every trim and band pin source in a deck, by pin."""
    text = (cdr.DECKS / deck).read_text()
    return dict(re.findall(r"^v\w+ ((?:delay_trim|pump_trim|band)\d) 0 \{vdd\*(.*)\}$", text, re.M))


@pytest.mark.parametrize("deck", ["pump.sp", "delay.sp", "vco.sp", "vco_step.sp", "loop.sp", "hogge.sp", "procedure.sp",
                                  "procedure_band.sp"])
def test_pin_sources_decode_every_code_most_significant_bit_first(deck):
    expressions = pin_expressions(deck)
    assert expressions
    for pin, expression in expressions.items():
        name, bit = pin[:-1], int(pin[-1])
        code = {"delay_trim": "delay_code", "pump_trim": "pump_code", "band": "band"}[name]
        for value in range(4 if name == "band" else 16):
            level = eval(expression.replace(code, str(value)), {"floor": math.floor})
            assert level == (value >> bit) & 1, (pin, value)


def synthetic_loop(path, offset=40e-12, ripple=0.0, settle=0.0, error_bit=None, vdd=1.8, end=570e-9, step=20e-12,
                   halving=10):
    """A waveform table as the loop bench writes it: known offset, jitter and lock."""
    count = int(end / PERIOD) + 2
    sent = prbs7(count)
    data_phase = 0.37e-9
    rows = ["time v({0}) v({1}) v(data_out) v(xcdr.vctrl) i(vdd)".format(cdr.CLOCK_NODE, cdr.DATA_NODE)]

    def edge_time(index):
        wobble = ripple if index % 2 else 0.0
        start = settle * 2.0 ** (-index / halving)
        return data_phase + PERIOD / 2 + offset + index * PERIOD + wobble + start

    edges = [edge_time(index) for index in range(count)]
    rise = 40e-12

    def clock_at(moment):
        # linear 40 ps edges, so interpolation between 20 ps samples is exact
        level = 0.0
        for edge in edges:
            if edge - PERIOD < moment < edge + PERIOD:
                since = moment - edge
                if 0 <= since < rise:
                    level = max(level, since / rise)
                elif rise <= since < PERIOD / 2:
                    level = 1.0
                elif PERIOD / 2 <= since < PERIOD / 2 + rise:
                    level = max(level, 1 - (since - PERIOD / 2) / rise)
        return vdd * level

    def data_at(moment):
        bit = int((moment - data_phase) // PERIOD) if moment >= data_phase else -1
        level = sent[max(bit, 0)]
        since = moment - data_phase - bit * PERIOD
        if bit > 0 and since < rise and sent[bit] != sent[bit - 1]:
            level = sent[bit - 1] + (sent[bit] - sent[bit - 1]) * since / rise
        return vdd * level

    steps = int(end / step)
    edge_index = 0
    for number in range(steps + 1):
        moment = number * step
        while edge_index + 1 < len(edges) and edges[edge_index + 1] <= moment:
            edge_index += 1
        # data_out holds the bit captured at the latest edge
        captured = int((edges[edge_index] - data_phase) // PERIOD) if moment >= edges[0] else 0
        value = sent[captured]
        if error_bit is not None and captured == error_bit:
            value ^= 1
        rows.append(f"{moment:.6e} {clock_at(moment):.6g} {data_at(moment):.6g} {vdd * value:.4g} 0.9 -1e-3")
    path.write_text("\n".join(rows) + "\n")


def test_loop_figures_of_a_clean_lock(tmp_path):
    synthetic_loop(tmp_path / "loop.txt")
    figures = cdr.loop_figures(tmp_path / "loop.txt", 1.8)
    assert figures["bit_errors"] == 0
    assert figures["offset_ps"] == pytest.approx(40, abs=1)
    assert figures["ddj_ps"] < 1
    assert figures["power_mw"] == pytest.approx(1.8, rel=1e-3)
    assert figures["lock_ns"] < 3


def test_loop_figures_see_an_early_edge(tmp_path):
    synthetic_loop(tmp_path / "loop.txt", offset=-70e-12)
    assert cdr.loop_figures(tmp_path / "loop.txt", 1.8)["offset_ps"] == pytest.approx(-70, abs=1)


def test_loop_figures_see_jitter(tmp_path):
    synthetic_loop(tmp_path / "loop.txt", ripple=12e-12)
    assert cdr.loop_figures(tmp_path / "loop.txt", 1.8)["ddj_ps"] == pytest.approx(12, abs=1)


def test_floor_leaves_out_the_settling_tail(tmp_path):
    # 1 ns halving every 30 bits: about 31 ps at the window's first bit and 7 ps at the floor's
    synthetic_loop(tmp_path / "loop.txt", settle=PERIOD / 2, halving=30)
    figures = cdr.loop_figures(tmp_path / "loop.txt", 1.8)
    assert figures["ddj_ps"] == pytest.approx(29.4, abs=1.5)
    assert figures["floor_ps"] == pytest.approx(5.6, abs=1)


def test_floor_sees_jitter_that_lasts(tmp_path):
    synthetic_loop(tmp_path / "loop.txt", ripple=12e-12)
    assert cdr.loop_figures(tmp_path / "loop.txt", 1.8)["floor_ps"] == pytest.approx(12, abs=1)


def test_loop_figures_count_a_wrong_bit(tmp_path):
    synthetic_loop(tmp_path / "loop.txt", error_bit=200)
    assert cdr.loop_figures(tmp_path / "loop.txt", 1.8)["bit_errors"] == 1


def test_loop_figures_find_a_late_lock(tmp_path):
    # 0.9 UI start, halving every ten bits, is inside 0.05 UI after bit 45
    synthetic_loop(tmp_path / "loop.txt", settle=0.9 * PERIOD)
    lock = cdr.loop_figures(tmp_path / "loop.txt", 1.8)["lock_ns"]
    assert 80 < lock < 100


def test_loop_figures_refuse_a_dead_clock(tmp_path):
    rows = ["time v({0}) v({1}) v(data_out) v(xcdr.vctrl) i(vdd)".format(cdr.CLOCK_NODE, cdr.DATA_NODE)]
    rows += [f"{index * 1e-9:.6e} 0 0 0 0.9 0" for index in range(600)]
    (tmp_path / "loop.txt").write_text("\n".join(rows) + "\n")
    with pytest.raises(MeasureError, match="sampling edges"):
        cdr.loop_figures(tmp_path / "loop.txt", 1.8)


def current_table(levels, stop=cdr.PUMP_RUN):
    """A vctrl current table, 0.2 uA idle, with given currents over given times."""
    table = {"time": [], "i(vforce)": []}
    for index in range(int(round(stop / 0.1e-9)) + 1):
        moment = index * 0.1e-9
        table["time"].append(moment)
        table["i(vforce)"].append(next((level for (start, end), level in levels if start <= moment < end), 0.2e-6))
    return table


def arm_levels(arm1, sink, arm3):
    moment = cdr.TRANSITION
    return [((moment, moment + 10e-9), arm1), ((moment + 10e-9, moment + 20e-9), sink), ((moment + 20e-9, moment + 30e-9), arm3)]


def test_arm_currents_less_idle():
    found = cdr.arm_currents(current_table(arm_levels(25.2e-6, -49.8e-6, 24.2e-6)))
    assert found == {"arm1": pytest.approx(25e-6), "sink": pytest.approx(-50e-6), "arm3": pytest.approx(24e-6)}
    found = cdr.arm_currents(current_table(arm_levels(20.2e-6, -40.2e-6, 30.2e-6)))
    assert found == {"arm1": pytest.approx(20e-6), "sink": pytest.approx(-40.4e-6), "arm3": pytest.approx(30e-6)}


def test_arm_currents_refuse_a_short_run():
    with pytest.raises(MeasureError, match="outside the run"):
        cdr.arm_currents(current_table(arm_levels(25e-6, -50e-6, 25e-6), stop=35e-9))


def test_pump_deck_puts_the_transition_at_a_falling_clock_edge():
    text = (cdr.DECKS / "pump.sp").read_text()
    assert "pulse(0 {vdd} 0 50p 50p 9.95n 20n)" in text
    assert f"pwl(0 0 {cdr.TRANSITION * 1e9:g}n 0 {cdr.TRANSITION * 1e9 + 0.1:g}n {{vdd}})" in text
    assert f"\ntran 5p {cdr.PUMP_RUN * 1e9:g}n 0 100p\n" in text
    assert min(start for start, _ in cdr.ARM_WINDOWS.values()) + cdr.TRANSITION > 0
    assert max(stop for _, stop in cdr.ARM_WINDOWS.values()) + cdr.TRANSITION < cdr.PUMP_RUN


def test_interpolated_code_in_either_direction():
    assert cdr.interpolated_code({0: 1.8, 15: 2.175}) == (8, pytest.approx(0.025))
    assert cdr.interpolated_code({15: 2.175, 0: 1.8}) == (8, pytest.approx(0.025))
    assert cdr.interpolated_code({8: 1.9, 0: 1.7})[0] == 12
    assert cdr.interpolated_code({0: 1.95, 8: 2.15})[0] == 2


def test_interpolated_code_stops_at_the_ends_and_refuses_a_flat_trim():
    assert cdr.interpolated_code({0: 2.05, 8: 2.25})[0] == 0
    assert cdr.interpolated_code({0: 1.5, 8: 1.7})[0] == 15
    with pytest.raises(MeasureError, match="does not grow"):
        cdr.interpolated_code({0: 2.0, 8: 2.0})
    with pytest.raises(MeasureError, match="does not grow"):
        cdr.interpolated_code({0: 2.2, 8: 1.8})


class Pump(cdr.Conditions):
    """Conditions whose pump runs return a ratio that grows by a given step a code."""

    def __init__(self, zero, step, bent=None):
        super().__init__(1.8, 27.0, Path("."))
        self.zero, self.step, self.bent, self.runs = zero, step, bent or {}, []

    def simulate(self, deck, name, sources="", parameters=None, variables=None, trim=False, folder=None, files=None):
        self.runs.append(name)


def fake_pump(monkeypatch, zero, step, bent=None):
    conditions = Pump(zero, step, bent)
    monkeypatch.setattr(cdr, "MEASURED", {})

    def read(path, names):
        code = int(Path(path).parent.name.split("_")[-2])
        return {"code": code}

    def currents(table):
        ratio = conditions.bent.get(table["code"], conditions.zero + conditions.step * table["code"])
        return {"arm1": 25e-6, "arm3": 25e-6, "sink": -25e-6 * ratio}

    monkeypatch.setattr(cdr, "read_table", read)
    monkeypatch.setattr(cdr, "arm_currents", currents)
    return conditions


def test_pump_search_takes_two_runs_at_the_nominal_code(monkeypatch):
    conditions = fake_pump(monkeypatch, 1.8, 0.025)
    code, chosen = cdr.pump_search(conditions)
    assert code == 8 and len(conditions.runs) == 2
    assert cdr.mean_ratio(chosen) == pytest.approx(2.0)


def test_pump_search_checks_a_code_away_from_nominal(monkeypatch):
    conditions = fake_pump(monkeypatch, 1.7, 0.025)
    assert cdr.pump_search(conditions)[0] == 12
    assert len(conditions.runs) == 3
    conditions = fake_pump(monkeypatch, 1.92, 0.025)
    assert cdr.pump_search(conditions)[0] == 3


def test_pump_search_steps_to_a_nearer_neighbour(monkeypatch):
    conditions = fake_pump(monkeypatch, 1.7, 0.025, bent={12: 2.02, 11: 1.995})
    assert cdr.pump_search(conditions)[0] == 11
    conditions = fake_pump(monkeypatch, 1.7, 0.025, bent={12: 1.98, 13: 2.004})
    assert cdr.pump_search(conditions)[0] == 13
    assert len(conditions.runs) == 4


def test_pump_search_reuses_the_trim_run_at_typical(monkeypatch):
    conditions = fake_pump(monkeypatch, 1.8, 0.025)
    cdr.pump_search(conditions)
    cdr.pump_currents(conditions, 8, 0.9, trim=False, name="corner")
    assert len(conditions.runs) == 2
    cdr.pump_currents(conditions, 8, 0.6, trim=False, name="corner")
    assert len(conditions.runs) == 3


def test_charge_per_transition():
    # 2 fC a transition: 1 uA for 2 ns in every 4 ns
    table = {"time": [], "i(vforce)": []}
    for index in range(401):
        moment = index * 0.1e-9
        table["time"].append(moment)
        table["i(vforce)"].append(1e-6 if (moment % 4e-9) < 2e-9 else 0.0)
    assert cdr.charge_per_transition(table, 12e-9, 36e-9) == pytest.approx(2e-15, rel=0.05)
    table["i(vforce)"] = [-value for value in table["i(vforce)"]]
    assert cdr.charge_per_transition(table, 12e-9, 36e-9) == pytest.approx(-2e-15, rel=0.05)


class Recorded(Exception):
    pass


class Recorder(cdr.Conditions):
    """Conditions that write the first run's folder and stop there."""

    def simulate(self, deck, name, sources="", parameters=None, variables=None, trim=False, folder=None, files=None):
        self.folder = self.prepare(deck, name, sources, parameters, variables, trim, folder, files)
        self.deck = deck
        raise Recorded


def recorded_run(call, tmp_path):
    conditions = Recorder(1.8, 27.0, tmp_path, "/kit/header.spice", "/build/cells.spice")
    with pytest.raises(Recorded):
        call(conditions)
    return conditions.folder, conditions.deck


def used_parameters(text):
    """Names inside braces that are not functions or the supply."""
    names = set()
    for expression in re.findall(r"\{([^}$]*)\}", text):
        names |= set(re.findall(r"[a-z_]\w*", expression))
    return names - {"floor", "vdd"}


def elements(text):
    """Names of the top-level elements, outside control blocks."""
    netlist = re.sub(r"^\.control$.*?^\.endc$", "", text, flags=re.M | re.S)
    return [line.split()[0] for line in netlist.splitlines() if line[:1].isalpha()]


@pytest.mark.parametrize("call", [
    lambda conditions: cdr.band_search(conditions),
    lambda conditions: cdr.pump_currents(conditions, 8, 0.9),
    lambda conditions: cdr.delay_search(conditions, 8),
    lambda conditions: cdr.vco_frequencies(conditions, 1, (0.9,), "vco"),
    lambda conditions: cdr.start_phase(conditions, cdr.Codes(), 0.9),
], ids=["band", "pump", "delay", "vco", "start"])
def test_every_trim_run_gets_its_deck_and_every_value_it_uses(call, tmp_path):
    folder, deck = recorded_run(call, tmp_path)
    text = (folder / deck).read_text()
    lines = [line for line in text.splitlines() if line.strip() and not line.startswith("*")]
    assert text == (cdr.DECKS / deck).read_text()
    assert lines[0].startswith("DULCE ") and lines[1] == ".include settings.sp"
    assert "\ntran " in text and "\nwrdata " in text and lines[-1] == ".end"

    # every file the deck includes is in the folder, and every value is set
    included = re.findall(r"^\.include (\w+\.sp)$", text, re.M)
    assert all((folder / name).is_file() for name in included)
    settings = (folder / "settings.sp").read_text()
    assert settings.splitlines()[1:3] == ['.include "/kit/header.spice"', '.include "/build/cells.spice"']
    defined = set(re.findall(r"(\w+)=", " ".join(line for line in settings.splitlines() if line.startswith(".param"))))
    used = used_parameters("".join((folder / name).read_text() for name in [deck, *included]))
    assert used <= defined and defined - {"vdd"} <= used
    variables = set(re.findall(r"^set (\w+) = ", settings, re.M))
    assert variables == set(re.findall(r"\$\{?(\w+)", text)) - {"vdd"}

    # the supply leads, and no element is named twice
    names = elements(settings) + elements(text)
    assert names[0] == "vdd" and len(names) == len(set(names))


def test_a_trim_run_sets_1v8_and_27c_after_the_netlist():
    settings = cdr.Conditions(1.71, -40.0, Path("."), "/kit/header.spice", "/build/cells.spice").settings(
        "pump_8_0.9", cdr.forced_supply(0.6), {"pump_code": 8}, trim=True)
    assert settings.splitlines() == ["* pump_8_0.9", '.include "/kit/header.spice"', '.include "/build/cells.spice"',
                                     ".param vdd=1.8", ".temp 27.0", ".param pump_code=8", "vdd vdd 0 {vdd}",
                                     "vforce vctrl 0 0.6"]


def test_loop_run_presets_vctrl_and_the_integrator():
    run = cdr.loop_run(cdr.Codes(band=2, pump=9, delay=7), 0.912344, "vdata_source data_source 0 0", 570e-9, True)
    assert run["sources"].splitlines() == ["vdd vdd 0 {vdd}", "vload vdd_load 0 {vdd}", "vdata_source data_source 0 0",
                                           ".ic v(xcdr.vctrl)=0.91234 v(xcdr.xfilter.zero)=0.91234"]
    assert run["parameters"] == {"band": 2, "pump_code": 9, "delay_code": 7}
    assert run["variables"] == {"detector": "xcdr.xcore.xdet_", "run_end": "570.000n"}
    text = (cdr.DECKS / "loop.sp").read_text()
    assert "\ntran 2p $run_end 0 20p\n" in text
    assert "vctrl_test" not in text.split("dulce_cdr\n")[-1] and "cpad vctrl_pin 0 10p" in text


def test_hogge_deck_is_the_loop_deck_with_the_hogge_top():
    loop = (cdr.DECKS / "loop.sp").read_text()
    hogge = (cdr.DECKS / "hogge.sp").read_text()
    start = "\n* trim codes"
    body = hogge[hogge.index(start):].replace("dulce_cdr_hogge\n", "dulce_cdr\n")
    circuit = [line for line in body.splitlines() if line and not line.startswith("*")]
    assert circuit == [line for line in loop[loop.index(start):].splitlines() if line and not line.startswith("*")]
    assert ".subckt dulce_cdr_hogge " in hogge and ".subckt dulce_core_hogge " in hogge


@pytest.mark.parametrize("deck, flat, prefix", [("loop.sp", True, "xcdr.xcore.xdet_"), ("hogge.sp", False, "xcdr.xcore.xdet.")])
def test_a_loop_run_writes_its_folder(monkeypatch, tmp_path, deck, flat, prefix):
    started = []
    monkeypatch.setattr(cdr.subprocess, "Popen", lambda command, **options: started.append((command, options["cwd"])))
    conditions = cdr.Conditions(1.8, 27.0, tmp_path, "/kit/header.spice", "/build/cells.spice")
    folder = tmp_path / "run"
    cdr.run_loop(conditions, cdr.Codes(band=2, pump=9, delay=7), 0.9, 0.4e-9, folder, deck, 340e-9, rotation=3, flat=flat)
    assert started == [(["ngspice", "-b", deck], folder)]
    assert (folder / deck).read_text() == (cdr.DECKS / deck).read_text()
    settings = (folder / "settings.sp").read_text()
    assert cdr.data_source(conditions, 0.4e-9, 340e-9, rotation=3) in settings
    assert ".param band=2 pump_code=9 delay_code=7" in settings and ".ic v(xcdr.vctrl)=0.90000 " in settings
    assert f"set detector = {prefix}" in settings and "set run_end = 340.000n" in settings


def test_worse_takes_the_larger_figure_in_either_order():
    early = {"lock_ns": 120.0, "bit_errors": 0, "ddj_ps": 18.0, "offset_ps": 12.0, "power_mw": 1.5, "vctrl_v": 0.90}
    late = {"lock_ns": 180.0, "bit_errors": 1, "ddj_ps": 11.0, "offset_ps": -30.0, "power_mw": 1.4, "vctrl_v": 0.91}
    for runs in ([early, late], [late, early]):
        combined = cdr.worse(runs)
        assert combined["lock_ns"] == 180.0 and combined["bit_errors"] == 1 and combined["ddj_ps"] == 18.0
        assert combined["offset_ps"] == -30.0 and combined["power_mw"] == 1.5


def test_worse_refuses_no_run():
    with pytest.raises(MeasureError):
        cdr.worse([])


def test_grid_phase_folds_at_the_edges_own_period():
    edges = [1.3e-9 + index * 1.98e-9 for index in range(3, 7)]
    assert cdr.grid_phase(edges) == pytest.approx(1.3e-9, abs=1e-15)
    edges = [0.4e-9 + index * 2.02e-9 for index in range(2, 7)]
    assert cdr.grid_phase(edges) == pytest.approx(0.4e-9, abs=1e-15)


def test_grid_phase_needs_three_edges():
    with pytest.raises(MeasureError):
        cdr.grid_phase([5e-9, 7e-9])


def test_data_source_rotates_and_waits_for_the_lead():
    conditions = cdr.Conditions(1.8, 27.0, Path("."))
    text = cdr.data_source(conditions, 0.4e-9, 40e-9, rotation=3)
    values = [float(word) for word in text.split("pwl(")[1].split(")")[0].split()]
    times, levels = values[0::2], values[1::2]
    bits = prbs7(40)[3:]
    assert levels[0] == (1.8 if bits[0] else 0.0)
    first = next(index for index in range(1, len(bits)) if bits[index] != bits[0])
    assert times[1] == pytest.approx(cdr.LEAD + 0.4e-9 + first * PERIOD)

def core_table(offset, supply=1.8, end=40e-9, step=10e-12):
    """Clock and data of the delay deck, the clock edges a given time from the centre of each bit."""
    table = {"time": [], cdr.CORE_VECTORS[0]: [], cdr.CORE_VECTORS[1]: [], "i(vforce)": []}
    data_start = 4e-9
    pattern = [1, 1, 0, 0] * 12
    for index in range(int(end / step) + 1):
        moment = index * step
        since = (moment - data_start - PERIOD / 2 - offset) % PERIOD
        table["time"].append(moment)
        table[cdr.CORE_VECTORS[0]].append(supply if since < PERIOD / 2 else 0.0)
        bit = int((moment - data_start) // PERIOD)
        table[cdr.CORE_VECTORS[1]].append(supply * pattern[bit] if 0 <= bit < len(pattern) else 0.0)
        table["i(vforce)"].append(0.0)
    return table


@pytest.mark.parametrize("offset", [-70e-12, 35e-12])
def test_sampling_offset_sign_and_size(offset):
    assert cdr.sampling_offset(core_table(offset), 1.8) == pytest.approx(offset, abs=6e-12)


def test_sampling_offset_needs_data():
    table = core_table(0.0)
    table[cdr.CORE_VECTORS[1]] = [0.0] * len(table["time"])
    with pytest.raises(MeasureError, match="no transition"):
        cdr.sampling_offset(table, 1.8)


def linear_core(monkeypatch, zero, slope):
    """core_point replaced by a net charge that grows linearly with the sampling offset."""
    runs = []

    def point(conditions, label, phase, delay, pump, trim):
        offset = phase - 1e-9
        runs.append(offset)
        return offset, slope * (offset - zero)

    monkeypatch.setattr(cdr, "core_point", point)
    return runs


@pytest.mark.parametrize("zero", [-40e-12, 25e-12, 1e-12])
def test_null_offset_finds_the_zero_in_three_runs(monkeypatch, zero):
    runs = linear_core(monkeypatch, zero, 18e-6)
    found = cdr.null_offset(cdr.Conditions(1.8, 27.0, Path(".")), 8, 8, 1e-9, "test", slope=25e-6)
    assert found == pytest.approx(zero, abs=0.1e-12)
    assert len(runs) == 3


def test_null_offset_refuses_a_charge_that_falls_with_offset(monkeypatch):
    linear_core(monkeypatch, 10e-12, -20e-6)
    with pytest.raises(MeasureError, match="does not grow"):
        cdr.null_offset(cdr.Conditions(1.8, 27.0, Path(".")), 8, 8, 1e-9, "test")


DIVIDER = """Divider
.include settings.sp
r1 top out 1k
r2 out 0 {lower}
.control
op
wrdata divider.txt v(out)
.endc
.end
"""


@pytest.fixture
def divider(tmp_path, monkeypatch):
    decks = tmp_path / "decks"
    decks.mkdir()
    (decks / "divider.sp").write_text(DIVIDER)
    monkeypatch.setattr(cdr, "DECKS", decks)
    for name in ("header.spice", "cells.spice"):
        (tmp_path / name).write_text(f"* {name} of one bench\n")
    return cdr.Conditions(1.8, 27.0, tmp_path / "bench", str(tmp_path / "header.spice"), str(tmp_path / "cells.spice"))


def divider_output(conditions, name, lower):
    conditions.simulate("divider.sp", name, "vtop top 0 1.8", {"lower": lower})
    return (conditions.folder / name / "divider.txt").read_text()


def test_a_repeated_run_simulates_again(divider, tmp_path, capsys):
    first = divider_output(divider, "first", "1k")
    assert "9.00000000e-01" in first
    (divider.folder / "first" / "divider.txt").unlink()
    assert divider_output(divider, "first", "1k") == first
    assert capsys.readouterr().out.count("ngspice first/divider.sp") == 2
    assert sorted(path.name for path in tmp_path.iterdir()) == ["bench", "cells.spice", "decks", "header.spice"]


def test_a_failed_run_raises(divider):
    with pytest.raises(SimulationError):
        divider_output(divider, "broken", "{missing}")
