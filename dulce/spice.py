"""ngspice runs for the command benches."""

import os
import re
import subprocess
from pathlib import Path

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


def run(folder, name, body, header=None, netlist=None):
    """Write a deck of header, netlist and body into folder, run it, and return its log."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    parts = [f"* {name}"]
    parts += [f'.include "{header or environment("SIGNOFF_HEADER")}"']
    parts += [f'.include "{netlist or environment("SIGNOFF_NETLIST")}"']
    parts += [body, ".end", ""]
    deck = folder / f"{name}.sp"
    deck.write_text("\n".join(parts))
    print(f"  ngspice {deck.name}", flush=True)
    done = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, capture_output=True, text=True)
    log = done.stdout + done.stderr
    (folder / f"{name}.log").write_text(log)
    bad = [line.strip() for line in log.splitlines() if ERRORS.search(line) and "measure" not in line.lower()]
    if done.returncode != 0 or bad:
        reason = bad[0] if bad else f"exit code {done.returncode}"
        raise SimulationError(f"{deck}: {reason}")
    return log

