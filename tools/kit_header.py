#!/usr/bin/env python3
"""Model header for hand runs of ngspice."""

import os
import re
import sys
from pathlib import Path

LIBRARY = Path(os.environ.get("PDK_ROOT", "/opt/pdk"), "sky130A/libs.tech/combined/sky130.lib.spice")


def section(path, name):
    body = re.search(rf"^\.lib {name}[ \t]*$(.*?)^\.endl", path.read_text(), re.S | re.M)[1]
    for line in body.split("\n"):
        words = [word.strip("\"'") for word in line.split()]
        if line.startswith(".lib "):
            yield from section(path.parent / words[1], words[2])
        elif line.startswith(".include "):
            yield f".include {path.parent / words[1]}"
        elif line.startswith("."):
            yield line


def main(arguments):
    if len(arguments) != 1:
        raise SystemExit("usage: kit_header.py SECTION[_high|_low]")
    section_name, _, level = arguments[0].partition("_")
    if level not in ("high", "low"):
        section_name, level = arguments[0], ""

    # swap the passive corner in, as signoff does for its corners
    text = "\n".join(section(LIBRARY, section_name))
    if level:
        text = text.replace("res_nom", f"res_{level}").replace("cap_nom", f"cap_{level}")
        text = text.replace("res_typical__cap_typical", f"res_{level}__cap_{level}")
    print(text)


if __name__ == "__main__":
    main(sys.argv[1:])
