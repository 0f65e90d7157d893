#!/usr/bin/env python3
"""Triwave against Hogge bench."""

import math
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from dulce import cdr  # noqa: E402
from dulce.spice import SimulationError  # noqa: E402
from dulce.waveform import MeasureError  # noqa: E402

START = 0.5
WINDOW = 80e-9
END = WINDOW + (cdr.WINDOW_BITS + 3) * cdr.PERIOD

# Arm 3 follows XOR2, so the sink and arm 3 together weigh -1. The detector and pump come from their
# schematics, because the extracted core is one flat subcircuit.
HOGGE_TOP = f"""
.include "{cdr.TOP.parent / 'dulce_detector.spice'}"
.include "{cdr.TOP.parent / 'dulce_pump.spice'}"
.subckt dulce_core_hogge vdd vss data_in clock clock_b vctrl bias_pump bias_buffer bias_delay
+ delay_trim3 delay_trim2 delay_trim1 delay_trim0 pump_trim3 pump_trim2 pump_trim1 pump_trim0 data_out
xdet vdd vss data_in clock clock_b bias_delay delay_trim3 delay_trim2 delay_trim1 delay_trim0
+ xor1 xor1_b xor2 xor2_b xor3 xor3_b data_out dulce_detector
xpump vdd vss vctrl xor1 xor1_b xor2 xor2_b xor2 xor2_b bias_pump bias_buffer
+ pump_trim3 pump_trim2 pump_trim1 pump_trim0 dulce_pump
cxor3 xor3 vss 10f
cxor3_b xor3_b vss 10f
.ends

.subckt dulce_cdr_hogge vdd vss data_in data_out clock_out delay_trim3 delay_trim2 delay_trim1 delay_trim0
+ pump_trim3 pump_trim2 pump_trim1 pump_trim0 band1 band0 vctrl_pin vctrl_test
xbias vdd vss bias_pump bias_buffer bias_delay bias_vco dulce_bias
xcore vdd vss data_in clock clock_b vctrl bias_pump bias_buffer bias_delay
+ delay_trim3 delay_trim2 delay_trim1 delay_trim0 pump_trim3 pump_trim2 pump_trim1 pump_trim0 data_out dulce_core_hogge
xfilter vctrl vctrl_pin vctrl_test vdd vss dulce_filter
xvco vdd vss vctrl bias_vco band1 band0 clock clock_b clock_out dulce_vco
cwire_clock clock vss 20f
cwire_clock_b clock_b vss 20f
cwire_vctrl vctrl vss 30f
.ends
"""


def main():
    conditions = cdr.Conditions.from_environment()
    print(f"hogge bench: {conditions.vdd} V, {conditions.temp} C", flush=True)
    try:
        codes = cdr.trim(conditions)
        # start at the locked vctrl and phase, so that the window holds the pattern's jitter and not the settling
        preset = cdr.locked_vctrl(conditions, codes.band)
        phase = cdr.start_phase(conditions, codes, preset) + START * cdr.PERIOD

        # both connections side by side
        runs = {}
        for name, top, flat in (("triwave", "dulce_cdr", conditions.flat), ("hogge", "dulce_cdr_hogge", False)):
            folder = conditions.folder / name
            runs[name] = (cdr.run_loop(conditions, codes, preset, phase, folder, top, HOGGE_TOP, END, flat=flat), folder, flat)
        jitter = {}
        for name, (process, folder, flat) in runs.items():
            cdr.finish_loop(process, folder)
            jitter[name] = cdr.loop_figures(folder / "loop.txt", conditions.vdd, WINDOW, flat)["ddj_ps"]
            print(f"ddj_{name}_ps = {jitter[name]:.3f}")
    except SimulationError as error:
        print(f"hogge: {error}", file=sys.stderr)
        return 1
    except MeasureError as error:
        print(f"hogge: no value: {error}")
        print("jitter_ratio = nan")
        return 0
    finally:
        print(f"cpu_s = {cdr.cpu_seconds():.1f}")
    ratio = jitter["triwave"] / jitter["hogge"] if jitter["hogge"] > 0 else math.nan
    print(f"jitter_ratio = {ratio:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
