"""Dump buffer loop break in the extracted core, and the figures of its loop gain."""

import math
import re
from dataclasses import dataclass

from .spice import SimulationError

DUMP = "xpump_dump"
BREAK = "buffer_break"

# Inverting input pairs of the buffer, as the channel nets that they join, and their device kind
PAIRS = {
    frozenset(("xpump_xbuffer_loadb", "xpump_xbuffer_tailn")): "nfet",
    frozenset(("xpump_xbuffer_loade", "xpump_xbuffer_tailp")): "pfet",
}

# Nets added to the core's ports, in this order, after its own
EXPOSED = [DUMP, BREAK, "xor1", "xor1_b", "xor2", "xor2_b", "xor3", "xor3_b"]

# Below this DC loop gain the buffer does not hold the dump node, whatever its margin.
LEAST_GAIN_DB = 40


def break_loop(text):
    """The netlist with the gates of the buffer's inverting input pairs moved from the dump node to
    buffer_break, and EXPOSED appended to the ports of dulce_core.

    The core must be the flat extracted one. A pair with no device, a pair of the wrong kind or an
    exposed net that no device reaches is refused, because the bench would then measure another loop."""
    lines = text.splitlines()
    start = next((i for i, line in enumerate(lines) if re.match(r"\.subckt\s+dulce_core\s", line, re.I)), None)
    if start is None:
        raise SimulationError("the netlist holds no dulce_core")
    end = next((i for i in range(start + 1, len(lines)) if re.match(r"\.ends\b", lines[i], re.I)), None)
    if end is None:
        raise SimulationError("dulce_core has no .ends")

    # the header and its continuation lines
    header_end = start + 1
    while header_end < end and lines[header_end].startswith("+"):
        header_end += 1
    body = lines[header_end:end]
    if any(re.match(r"x(det|pump)\s", line, re.I) for line in body):
        raise SimulationError("dulce_core is a schematic: the loop break needs the extracted core")

    # move the inverting gates
    moved = {kind: 0 for kind in PAIRS.values()}
    nets = set()
    for index, line in enumerate(body):
        fields = line.split()
        if len(fields) < 6 or fields[0][0] not in "xXmM":
            continue
        drain, gate, source = fields[1:4]
        nets.update(fields[1:5])
        kind = PAIRS.get(frozenset((drain, source)))
        if gate != DUMP or kind is None:
            continue
        if kind not in fields[5]:
            raise SimulationError(f"{fields[0]} joins an inverting pair's nets but is a {fields[5]}")
        fields[2] = BREAK
        body[index] = " ".join(fields)
        moved[kind] += 1
    for kind, count in moved.items():
        if count == 0:
            raise SimulationError(f"no {kind} of the buffer's inverting input pair has its gate on {DUMP}")
    missing = [net for net in EXPOSED if net != BREAK and net not in nets]
    if missing:
        raise SimulationError(f"no device of dulce_core reaches {', '.join(missing)}")

    header = lines[start:header_end]
    header[-1] += " " + " ".join(EXPOSED)
    print(f"  loop break: gates of {moved['nfet']} nfet and {moved['pfet']} pfet devices moved to {BREAK}", flush=True)
    return "\n".join(lines[:start] + header + body + lines[end:]) + "\n"


@dataclass
class Point:
    """One arm state and vctrl level of the buffer bench."""

    state: int
    level: float
    tracking_mv: float
    dc_gain_db: float
    margin_deg: float
    unity_mhz: float


def figures(points):
    """The worst margin, the lowest DC gain and the largest tracking errors over every point.

    The margin is nan where any point's DC loop gain is below LEAST_GAIN_DB. State 0 is the one with
    every arm dumped."""
    if not points:
        raise ValueError("no points")
    margin = min(point.margin_deg for point in points)
    gain = min(point.dc_gain_db for point in points)
    idle = [abs(point.tracking_mv) for point in points if point.state == 0]
    return {
        "phase_margin_deg": margin if gain >= LEAST_GAIN_DB else math.nan,
        "dc_gain_db": gain,
        "unity_mhz": max(point.unity_mhz for point in points),
        "tracking_mv": max(abs(point.tracking_mv) for point in points),
        "tracking_idle_mv": max(idle) if idle else math.nan,
    }
