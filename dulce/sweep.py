"""Start sweeps of the loop model."""

from collections import namedtuple
from concurrent.futures import ThreadPoolExecutor

from . import cdr, model
from .waveform import MeasureError

PRESETS = {"above": cdr.PRESET_OFFSET, "below": -cdr.PRESET_OFFSET}
START_COUNT = 32
REFINE = 8
ROTATIONS = (0, 32, 64, 96)

LATE_LOCK_NS = 300

Case = namedtuple("Case", "outcome rotation")


def outcome(parameters, start, offset, rotation):
    try:
        figures = model.simulate(parameters, start, offset, rotation=rotation)
    except MeasureError as error:
        figures = model.unmeasured(error)
    return Case(model.Outcome(start, offset, figures), rotation)


def sweep(parameters, jobs):
    with ThreadPoolExecutor(max_workers=model.PROCESSES) as pool:
        return list(pool.map(lambda job: outcome(parameters, *job), jobs))


def model_worst_starts(parameters):
    """The start and rotation with the model's worst jitter for each preset sign, with every case run.

    The jitter rises toward the start at which the loop slips a cycle and falls past it, so the
    coarse sweep's worst is refined at eight times its spacing."""
    model.compile_model()
    cases = sweep(parameters, [(index / START_COUNT, offset, rotation)
                               for rotation in ROTATIONS for offset in PRESETS.values() for index in range(START_COUNT)])
    print(f"  model: {len(cases)} runs over {START_COUNT} starts, both presets and rotations {ROTATIONS}", flush=True)
    starts, every = {}, list(cases)
    for name, offset in PRESETS.items():
        mine = [case for case in cases if case.outcome.preset_offset == offset]
        _, coarse = worst_case(mine)
        step = 1 / START_COUNT / REFINE
        refined = sweep(parameters, [((coarse.outcome.start + index * step) % 1, offset, coarse.rotation)
                                     for index in range(-REFINE + 1, REFINE)])
        every += refined
        value, chosen = worst_case(refined + [coarse])
        lock, slowest = model.worst([case.outcome for case in mine], "lock_ns")
        print(f"  model, preset {name}: worst jitter {value:.2f} ps from start {chosen.outcome.start:.4f} UI, "
              f"rotation {chosen.rotation}, worst lock {lock:.1f} ns", flush=True)
        print(f"model_ddj_{name}_ps = {value:.3f}")
        print(f"model_lock_{name}_ns = {lock:.3f}")
        starts[name] = (chosen.outcome.start, chosen.rotation)
        starts[f"slowest_{name}"] = slowest.start
    return starts, every


def late_starts(cases, limit=LATE_LOCK_NS):
    """The cases that lock later than the limit or never lock."""
    late = [case for case in cases if not case.outcome.figures["lock_ns"] <= limit]
    for case in late:
        reasons = "; ".join(case.outcome.figures.get("reasons", {}).values())
        print(f"  late or no lock: start {case.outcome.start:.4f} UI, preset {case.outcome.preset_offset * 1e3:+.0f} mV, "
              f"rotation {case.rotation}, lock {case.outcome.figures['lock_ns']:.1f} ns {reasons}".rstrip(), flush=True)
    return late


def worst_case(cases):
    value, chosen = model.worst([case.outcome for case in cases], "ddj_ps")
    return value, next(case for case in cases if case.outcome is chosen)
