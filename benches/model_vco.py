#!/usr/bin/env python3
"""Model VCO range bench."""

import math
import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from dulce import cdr, model  # noqa: E402
from dulce.spice import SimulationError  # noqa: E402
from dulce.waveform import MeasureError  # noqa: E402

def main():
    conditions = cdr.Conditions.from_environment()
    print(f"model VCO bench at {os.environ.get('SIGNOFF_CORNER', '?')}: {conditions.vdd} V, {conditions.temp} C", flush=True)
    figures = {"f_low_mhz": math.nan, "f_high_mhz": math.nan}
    try:
        # band at 1.8 V and 27 C, then the model with vctrl forced through its test pin
        band, _ = cdr.band_search(conditions)
        print(f"band_code = {band}")
        # The forced-vctrl frequency depends on the tuning curve alone, so the other codes stay at 1000.
        parameters = model.measure_parameters(conditions, cdr.Codes(band=band))
        parameters.write(conditions.folder / "model_parameters.txt")
        figures["f_low_mhz"] = model.vco_frequency(parameters, 0.6) / 1e6
        figures["f_high_mhz"] = model.vco_frequency(parameters, 1.2) / 1e6
    except SimulationError as error:
        print(f"model_vco: {error}", file=sys.stderr)
        return 1
    except MeasureError as error:
        print(f"model_vco: no value: {error}", flush=True)
    finally:
        print(f"cpu_s = {cdr.cpu_seconds():.1f}")
    for name, value in figures.items():
        print(f"{name} = nan" if math.isnan(value) else f"{name} = {value:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
