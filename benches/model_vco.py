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

# The forced-vctrl frequency depends on the tuning curve alone, so the pump and delay codes stay at 1000
# and their searches are left to the model bench.
PUMP_LEVEL = 0.9


def parameters_at_band(conditions, band):
    """Model parameters from block runs at the corner: the held band's tuning curve, and the other blocks at 1000."""
    codes = cdr.Codes(band=band)
    tuning = cdr.vco_frequencies(conditions, band, model.VCO_LEVELS, "model_vco")
    currents = cdr.pump_currents(conditions, codes.pump, PUMP_LEVEL, trim=False, name="model_pump")
    points = [(level, tuning[level]) for level in model.VCO_LEVELS]
    centre = min(max(model.level_for(points, model.NOMINAL_RATE), model.VCO_LEVELS[0]), model.VCO_LEVELS[-1])
    lag = model.vco_lag(conditions, band, centre)
    delays = model.core_delays(conditions, codes)
    return model.Parameters(band, codes.pump, codes.delay, points,
                            [(PUMP_LEVEL, currents["arm1"], currents["sink"], currents["arm3"])],
                            delays["input_delay"], delays["data_delay"],
                            {name: delays[name] for name in ("ff1", "ff2", "ff3")}, model.filter_values(conditions), lag)


def main():
    conditions = cdr.Conditions.from_environment()
    print(f"model VCO bench at {os.environ.get('SIGNOFF_CORNER', '?')}: {conditions.vdd} V, {conditions.temp} C", flush=True)
    figures = {"f_low_mhz": math.nan, "f_high_mhz": math.nan}
    try:
        # band at 1.8 V and 27 C, then the model with vctrl forced through its test pin
        band, _ = cdr.band_search(conditions)
        print(f"band_code = {band}")
        parameters = parameters_at_band(conditions, band)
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
