"""ngspice runs for the command benches."""

import os
import re

ERRORS = re.compile(r"^\s*(error\b|fatal\b)|simulation\(s\) aborted|timestep too small|no such command|"
                    r"unable to open input file|undefined parameter|could not find a valid modelname|"
                    r"too (few|many) parameters for subcircuit", re.I)


class SimulationError(Exception):
    """ngspice failed or reported an error."""


def environment(name):
    value = os.environ.get(name)
    if not value:
        raise SimulationError(f"{name} is not set: run this bench through signoff")
    return value
