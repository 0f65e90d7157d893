# DULCE

DULCE is a 500 Mb/s clock-and-data-recovery core for serial links on SKY130 1.8 V devices. It recovers a 500 MHz clock from NRZ data and retimes the data with it. A triwave phase detector (three TSPC flip-flops and three complementary XOR gates, with a 4-bit delay trim in the data path) drives a three-arm current-steering charge pump weighted +1, -2, +1. Each data transition therefore leaves a charge packet of zero average on the control voltage, so the recovered clock does not wander with the data pattern as it would with a Hogge detector. A second-order RC filter, a four-stage differential current-starved ring VCO with a 2-bit band, and a weak-inversion beta-multiplier bias complete the loop.

```
 data_in ─► input buffer ─┬────────────────► FF1 (clock) ─► Q1 ─► FF2 (clock_b) ─► Q2 ─► FF3 (clock) ─► Q3
                          └─► delay trim ─► XOR1 ◄── Q1
                                            XOR2 ◄── Q1, Q2
                                            XOR3 ◄── Q2, Q3
 XOR1 ─► arm +I        XOR2 ─► arm -2I (sink, trimmed)        XOR3 ─► arm +I
 pump ─► vctrl ─► filter (R + C1, C2) ─► VCO (band) ─► clock, clock_b ─► flip-flops, clock_out
 Q1 ─► data_out        bias ─► pump, dump buffer, delay trim, VCO
```

Every block is a transistor-level schematic with estimated wire loads on its longer nets, and no block is drawn yet. A real-number SystemVerilog model of the whole loop (`model/`) takes its parameters from block simulations at each corner and sweeps the start conditions that the transistors cannot afford, and the `loop` bench then runs the transistors from the model's worst start.

## Results

Each figure is the worst of its run at the corner, from the bench named in the last column, on the schematic. The corners are tt (1.8 V, 27 C), ss_cold (ss, 1.71 V, -40 C, passives high) and ff_hot (ff, 1.89 V, 105 C, passives low). Trim codes are chosen at 1.8 V and 27 C of each process corner and held.

| Figure | Limit | tt | ss_cold | ff_hot | Bench |
|---|---|---|---|---|---|
| Lock time from a 10 mV preset, start at 0.5 UI (ns) | at most 300 | 75.7 | 159.0 | 110.4 | `loop` |
| Bit errors in the 127 bits from 300 ns | 0 | 0 | 0 | 0 | `loop` |
| Data-dependent jitter over those bits (ps peak to peak) | at most 30 | 10.1 | 13.3 | 28.4 | `loop` |
| Sampling edge from bit centre after trim (ps) | -100 to 100 | -11.0 | 43.9 | -42.9 | `loop` |
| Offset at the untrimmed codes, from the core (ps) | printed | -9.3 | -1.2 | -14.9 | `loop` |
| Locked supply power (mW) | at most 5 at tt | 1.41 | 1.00 | 1.97 | `loop` |
| Sink over each source arm after trim, vctrl 0.6 to 1.2 V | 1.90 to 2.10 | 1.995 to 2.009 | 2.007 to 2.025 | 1.976 to 1.993 | `weights` |
| The same in 20 mismatch samples | 1.90 to 2.10 | 1.974 to 2.026 | | | `weights` |
| VCO at vctrl 0.6 V, band held (MHz) | at most 475 | 404.6 | 366.5 | 403.9 | `vco` |
| VCO at vctrl 1.2 V, band held (MHz) | at least 525 | 586.8 | 526.7 | 597.4 | `vco` |
| Bias start after the supply passes 1.71 V (ns) | at most 200 | 0 | 0 | 0 | `startup` |
| Dump buffer phase margin (degrees) | at least 60 | 69.1 | 71.6 | 65.2 | `buffer` |
| Triwave over Hogge jitter, same loop | 0.5, printed | 0.19 (10.1 against 52.4 ps) | | | `hogge` |
| Locked vctrl, model against transistors (mV) | at most 25 | not built | | | `loop` |
| Model acquisition from 0.5% off (ns) | 2000, printed | not built | | | `model` |

The codes chosen were band 1, 2 and 0, pump 8 at every corner, and delay 9, 8 and 10 at tt, ss_cold and ff_hot. The runs were made with `signoff sim signoff/dulce.toml BENCH --corner CORNER` on the schematic netlists, and `signoff run signoff/dulce.toml` gave the same figures. That whole run ended in SIGNOFF OPEN, because the model's row is not met yet.

The rows that are not met yet, and the parts not built yet, are listed in `signoff/pending`.

## Getting started

On a fresh machine with the tools below on `PATH` and `PDK_ROOT` set, run the loop at the typical corner:

```
make loop
```

It builds the netlists, chooses the trim codes and simulates the whole loop at tt, then prints the lock time, bit errors, jitter, offset and supply power. To run the unit tests and the whole sign-off, run:

```
make check
```

The whole sign-off took 25 and 33 minutes in two runs of `.ci/run` on 8 cores. CI runs `.ci/run`, which installs pytest, runs `make check` and prints `signoff/pending`.

## Tools

| Tool | Use |
|---|---|
| `signoff` | The project's sign-off command. `signoff run signoff/dulce.toml` runs every bench at every corner and judges the specification's rows. Only a last line of SIGNOFF PASS is signed off. SIGNOFF OPEN means that every failure is on the pending list |
| ngspice | Every simulation |
| xschem | Netlists of the leaf cells |
| Icarus Verilog | The real-number model of the loop |
| Python 3 with pytest | Bench scripts, measurements and their tests |

The SKY130 kit is read from `$PDK_ROOT/sky130A`.

## Benches

Every bench runs at tt, ss_cold and ff_hot. The CPU time of each is printed by the command benches as `cpu_s` and is listed in the results below.

| Bench | What it runs | Rows |
|---|---|---|
| `loop` | Trim at 1.8 V and 27 C (band on the VCO alone, pump code from the arm currents, delay code from the net charge with the clock at bit centre), the model's parameters from block runs at the corner, a model sweep of 32 starts, both presets and four rotations of the sequence, refined near the worst start, then three transistor loops side by side: the model's worst start for each preset sign, and the untrimmed codes from the model's quickest start | lock_time, bit_errors, bit_errors_typical, jitter, offset, offset_untrimmed, power, model_vctrl |
| `model` | The same trim and block runs, then the model alone: its VCO range at the held band, a sweep of 32 starts with both presets, and acquisition from 0.5% off 500 MHz | model_acquisition, model_vco_low, model_vco_high |
| `weights` | Pump code from two or three short runs of the core, then the ratio of the sink to each source arm at vctrl 0.6, 0.9 and 1.2 V, each arm on alone under a 50 MHz clock | pump_ratio, pump_ratio_mismatch |
| `vco` | Whole CDR with vctrl forced through its test pin, the band chosen at 1.8 V and 27 C of the same process and held at the corner | vco_low, vco_high |
| `vco_latch` | VCO started from its common-mode latched state with a small differential kick | vco_latch_escape |
| `startup` | Bias with diode loads on a 1 us supply ramp, against a second bias on a steady supply | bias_start |
| `buffer` | Loop gain of the dump buffer broken at its input, vctrl 0.6 to 1.2 V in 50 mV steps, with the dump node's tracking error | buffer_margin |
| `hogge` | The loop bench's trim, then the triwave loop and a Hogge connection of the same loop side by side, both started locked | hogge_ratio |

Benches run outside CI are declared in `benches/crossings.toml`, which adds the crossed corners:

| Target | What it runs |
|---|---|
| `make crossings` | The short benches (`vco`, `weights`, `startup`, `buffer`, `vco_latch`) at the eight crossed corners |
| `make model-compare` | The transistor loop at ss_cold from five starts, each beside the model at the same start |
| `make offset-mismatch` | The core's sampling offset in 20 fixed-seed mismatch samples at tt |
| `make skew-mismatch` | The skew between `clock` and `clock_b` in 20 fixed-seed mismatch samples at tt |

## Repository

| Path | Contents |
|---|---|
| `xschem/leaves/*.leaf` | Leaf cells as device lists, with the reason for each size |
| `xschem/*.sch` | Leaf schematics, generated from the device lists by `xschem/leafgen.py` |
| `spice/` | Hand-written levels above the leaves: detector, pump, core, VCO, bias and the top `dulce_cdr` |
| `benches/` | Sign-off benches (decks and bench scripts) |
| `benches/char/` | Characterisation decks of the blocks |
| `dulce/` | Measurements, trim searches and the Python side of the model used by the benches |
| `model/` | Real-number SystemVerilog model of the loop and its testbench |
| `tools/` | Model headers for hand runs, and the ideal loop used to choose the filter |
| `tests/` | Unit tests of the measurements |
| `signoff/` | Sign-off configuration, the locked limits and the pending list |
| `doc/` | Design notes and the design review |

## Ports of `dulce_cdr`

| Port | Direction | Function |
|---|---|---|
| `vdd`, `vss` | supply | 1.71 to 1.89 V |
| `data_in` | input | 500 Mb/s NRZ, rail to rail |
| `data_out` | output | retimed data, changes after the rising edge of `clock_out` |
| `clock_out` | output | recovered 500 MHz clock |
| `delay_trim3` to `delay_trim0` | static input | data-path delay code, 1000 untrimmed |
| `pump_trim3` to `pump_trim0` | static input | sink current code, 1000 untrimmed |
| `band1`, `band0` | static input | VCO band |
| `vctrl_pin` | analog | loop filter node through a test switch, for a tester to force or read vctrl |
| `vctrl_test` | static input | closes the test switch when high, held low inside by a weak pull-down and left open in use |
