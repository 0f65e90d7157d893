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

The detector and the pump are drawn as one core in Magic (`layout/`), and every bench that holds the core simulates its extracted netlist. The filter, the VCO and the bias are transistor-level schematics with estimated wire loads on their longer nets. A real-number SystemVerilog model of the whole loop (`model/`) takes its parameters from block simulations at each corner and sweeps the start conditions that the transistors cannot afford, and the `loop` bench then runs the transistors from the model's worst start.

## Results

Each figure comes from `signoff run signoff/dulce.toml` and `signoff run signoff/dulce_core.toml` in the `.ci/run` on a clean clone of commit 6403b55, and is the worst of its run at the corner, from the bench named in the last column. The Netlist column says whether the figure comes from the extracted core (with the filter, VCO and bias as schematics), from the schematic alone, or from the model. The corners are tt (1.8 V, 27 C), ss_cold (ss, 1.71 V, -40 C, passives high) and ff_hot (ff, 1.89 V, 105 C, passives low). Trim codes are chosen at 1.8 V and 27 C of each process corner and held. The loop rows are the worse of two transistor runs, one for each preset sign, each from the start and rotation of the sequence that gave the model's worst jitter at the corner. Every transient deck integrates with Gear's method. The jitter rows are from those starts and are not a bound over every start (see the datasheet's Performance section).

| Figure | Limit | tt | ss_cold | ff_hot | Netlist | Bench |
|---|---|---|---|---|---|---|
| Lock time from a 10 mV preset, worst start, as the datasheet's Performance section defines it (ns) | at most 300 | 178.8 | 172.6 | 147.5 | extracted | `loop` |
| Bit errors in the 127 bits from 300 ns | 0 | 0 | 0 | 0 | extracted | `loop` |
| Data-dependent jitter over those bits (ps peak to peak) | at most 30 | **30.9** | **21.1 (63.2)** | 20.8 | extracted | `loop` |
| Floor of that jitter, last 64 bits (ps) | printed | 10.7 | 8.4 | 18.6 | extracted | `loop` |
| Sampling edge from bit centre after trim (ps) | -100 to 100 | 19.8 | 66.9 | 15.7 | extracted | `loop` |
| Offset at the untrimmed codes, core alone (ps) | printed | 20.3 | 65.3 | 31.6 | extracted | `loop` |
| Locked supply power (mW) | at most 5 at tt | 3.30 | 2.48 | 4.56 | extracted | `loop` |
| Locked vctrl, model against transistors (mV) | at most 25 | 0.4 | 1.5 | 0.8 | model and extracted | `loop` |
| Starts of the model's sweep that lock after 300 ns or never | 0, own row | 0 of 286 | 0 of 286 | 0 of 286 | model | `loop` |
| Packet area over a Hogge packet's, rising and falling data (%) | at most 3, own row | **11.4, 34.7** | **4.6, 51.7** | **22.1, 38.2** | extracted | `packet` |
| The same in the model | | 9.4, 33.2 | 11.4, 45.5 | 23.6, 40.5 | model | `packet` |
| Rising against falling packet charge (fC) | at most 0.3, own row | **1.82** | **3.24** | **1.90** | extracted | `packet` |
| Largest steering node excursion (mV) | at most 50, own row | **275** | **312** | **257** | extracted | `packet` |
| Sink over each source arm after trim, vctrl 0.6 to 1.2 V | 1.90 to 2.10 | 1.988 to 2.026 | 1.997 to 2.034 | 1.982 to 2.015 | extracted | `weights` |
| The same in 20 mismatch samples | 1.90 to 2.10 | 1.965 to 2.035 | | | extracted | `weights` |
| The same on the core alone, bias from 5 uA sources | 1.90 to 2.10 | 1.988 to 2.026 | 1.991 to 2.025 | 1.959 to 2.004 | extracted | `core` |
| VCO at vctrl 0.6 V, band held (MHz) | at most 475 | 419.1 | 424.0 | 401.1 | schematic | `vco` |
| VCO at vctrl 1.2 V, band held (MHz) | at least 525 | 604.1 | 588.0 | 569.1 | schematic | `vco` |
| Kvco over 0.6 to 1.2 V (MHz/V) | | 308.4 | 273.3 | 280.2 | schematic | `vco` |
| Skew of clock_b against clock (ps) | at most 5, own row | 2.15 | 0.45 | 1.80 | schematic | `vco` |
| Ring escape from its common-mode latch (ns) | at most 20, own row | 15.3 | 15.3 | 15.0 | schematic | `vco_latch` |
| Bias start after the supply passes 1.71 V (ns) | at most 200 | 0 | 0 | 0 | schematic | `startup` |
| Dump buffer phase margin (degrees) | at least 60 | 67.9 | 72.6 | 62.0 | extracted | `buffer` |
| Model's VCO at 0.6 and 1.2 V, band held (MHz) | own rows, as the VCO's | 420.2, 604.4 | 394.6, 560.5 | 402.5, 570.9 | model | `model_vco` |
| Model acquisition from 0.5% off (ns) | 2000, printed | 157.2 | 199.4 | 125.1 | model | `loop` |
| Model's worst jitter over its sweep (ps) | | 23.3 | 20.4 | 24.7 | model | `loop` |
| Triwave over Hogge jitter, same loop started locked | 0.5, printed | 0.39 (20.3 against 52.1 ps) | | | extracted | `hogge` |

The core passes DRC with no error and matches its schematic in LVS (380 devices, 18 ports), with 2407 fF of extracted wiring. The codes chosen were band 2, 2 and 1, pump 7 and delay 8 at tt, ss_cold and ff_hot. At ss_cold the `vco` bench kept band 3, which lies as near 500 MHz as band 2 there (see the design notes). The rows in bold are not met, and they stand in `signoff/pending` with the rest of what is open. The jitter row is also not met at ss_cold from starts whose first sampling edges fall just after the data transitions: with the preset above these read up to 63.2 ps (the figure in brackets; extracted core, hand runs of the `loop` deck). The jitter at tt is the last swing of a cycle slip from the model's worst start, and the floors of the last 64 bits lie close to the model's (see the datasheet's Performance section). The design notes give the loop's design, its attempts, the packets' measurement, the comparison of the model with the transistors, the crossed corners and the mismatch spreads.

## Getting started

On a fresh machine with the tools below on `PATH` and `PDK_ROOT` set, run the loop at the typical corner:

```
make loop
```

It builds the netlists, chooses the trim codes and simulates the whole loop at tt, then prints the lock time, bit errors, jitter, offset and supply power. To run the unit tests and the whole sign-off, run:

```
make check
```

CI runs `.ci/run`, which installs what it uses, runs `make check`, prints `signoff/pending` and ends with the CPU time of the whole run. Its run on a clean clone of commit 6403b55 took about 19 minutes and 79.5 CPU-minutes on 8 cores, within the budget of 150. The CPU time moves by about a third from run to run, as two earlier runs with equal figures read 97.5 and 140.5 CPU-minutes on the same machine. It ended in SIGNOFF OPEN for `dulce` and SIGNOFF PASS for `dulce_core`, with every planted fault caught (four of four).

## Tools

| Tool | Use |
|---|---|
| `signoff` | The project's sign-off command. `signoff run signoff/dulce.toml` runs every bench at every corner and judges the specification's rows. Only a last line of SIGNOFF PASS is signed off. SIGNOFF OPEN means that every failure is on the pending list |
| ngspice | Every simulation |
| xschem | Netlists of the leaf cells |
| Magic | Layout of the core, drawn by the scripts in `layout/` (`make layout`) |
| KLayout (Python module) | The picture of the core's layout (`make layout-png`) |
| Icarus Verilog | The real-number model of the loop |
| Python 3 with pytest | Bench scripts, measurements and their tests |
| matplotlib | The datasheet's curves (`make datasheet-plots`) |

The SKY130 kit is read from `$PDK_ROOT/sky130A`.

## Benches

Every bench runs at tt, ss_cold and ff_hot. The command benches print their CPU time as `cpu_s`. Every transient deck integrates with Gear's method. Each bench makes its own ngspice runs in its own folder, and no bench reads another's results.

| Bench | What it runs | Rows |
|---|---|---|
| `loop` | Trim at 1.8 V and 27 C (band on the VCO alone, pump code from the arm currents, delay code from the net charge with the clock at bit centre), the model's parameters from block runs at the corner, a model sweep of 32 starts, both presets and four rotations of the sequence, refined near the worst start of each preset, then two transistor loops side by side from the model's worst start for each preset sign. While they run, the model's acquisition from 0.5% off 500 MHz and the core's offset at the untrimmed codes (the zero of its net charge at the corner, from three short runs of the core alone) | lock_time, bit_errors, bit_errors_typical, jitter, offset, offset_untrimmed, power, model_vctrl, model_acquisition, lock_every_start |
| `model_vco` | The band search, the VCO's tuning curve and the other block runs at codes 1000, then the model's frequency with vctrl forced at 0.6 and 1.2 V | model_vco_low, model_vco_high |
| `weights` | Pump code from two or three short runs of the core, then the ratio of the sink to each source arm at vctrl 0.6, 0.9 and 1.2 V, each arm on alone under a 50 MHz clock | pump_ratio, pump_ratio_mismatch |
| `vco` | VCO with its bias and the loads of its clock outputs, vctrl forced, the band chosen at 1.8 V and 27 C of the same process and held at the corner, with the skew of clock_b against clock | vco_low, vco_high, vco_skew |
| `packet` | The trim, then the core alone at the corner with vctrl forced at the locked level, a 500 MHz bench clock placed where the mean net charge of a transition is zero, and data whose transitions lie four bits apart. For each polarity of the data it gives the packet's charge and area, the current edges B0 to B3 at the pump, the flip-flops' clock-to-Q, the steering nodes' excursion and the bias lines' error one bit after the packet, and the model's charge and area at the same codes beside them | packet_area, packet_charge, packet_steering |
| `vco_latch` | VCO started from its common-mode latched state with a small differential kick | vco_latch_escape |
| `startup` | Bias with diode loads on a 1 us supply ramp, against a second bias on a steady supply | bias_start |
| `buffer` | Loop gain of the dump buffer inside the extracted core, fed by the bias block, with the gates of its inverting input pairs moved to a break node. The XOR outputs are forced so that the arms are dumped, one source is steered or the sink is steered, at vctrl 0.6 to 1.2 V in 50 mV steps. It prints the worst margin, the lowest DC loop gain (no margin below 40 dB) and the dump node's tracking error | buffer_margin |
| `hogge` | The loop bench's trim, then the triwave loop and a Hogge connection of the same loop side by side, both started locked. The Hogge side is built from the schematic core | hogge_ratio |

The core's own configuration, `signoff/dulce_core.toml`, checks its DRC, LVS and extraction and runs the `core` bench: the extracted core alone with its bias inputs fed from 5 uA sources, the pump code found at 1.8 V and 27 C, and the ratio of the sink to each source arm at vctrl 0.6, 0.9 and 1.2 V (row core_pump_ratio).

Benches run outside CI are declared in `benches/crossings.toml`, which adds the crossed corners:

| Target | What it runs |
|---|---|
| `make crossings` | The short benches (`vco`, `weights`, `startup`, `buffer`, `vco_latch`) at the eight crossed corners |
| `make model-compare` | The transistor loop at tt and ss_cold from four starts each (the model's worst start for each preset and two others), each beside the model at the same start, with the floor of the last 64 bits and the offset compared |
| `make offset-mismatch` | The core's sampling offset in 20 fixed-seed mismatch samples at tt |
| `make trim-procedure` | The datasheet's trim procedure at the pins at 1.8 V and 27 C of each process corner, beside the benches' own searches (`benches/trim.toml`) |
| `make skew-mismatch` | The skew between `clock` and `clock_b` in 20 fixed-seed mismatch samples at tt |
| `make datasheet-plots` | The `tuning` and `ratio_curve` benches of `benches/datasheet.toml` at the three corners, then the datasheet's curves from them and from the last `loop` and `hogge` runs |

## Repository

| Path | Contents |
|---|---|
| `xschem/*.sch` | Leaf schematics, drawn by hand, with the reason for each size beside its device |
| `spice/` | Hand-written levels above the leaves: detector, pump, core, VCO, bias and the top `dulce_cdr` |
| `layout/` | Magic scripts that draw the core, one a leaf cell, with the detector, the pump and the core that place them |
| `benches/` | Sign-off benches (decks and bench scripts) |
| `benches/char/` | Characterisation decks of the blocks |
| `benches/decks/` | Decks of the trim searches, the model's block runs and the whole loops, which the bench scripts copy into each run's folder beside its `settings.sp` |
| `dulce/` | Measurements, trim searches and the Python side of the model used by the benches |
| `model/` | Real-number SystemVerilog model of the loop and its testbench |
| `tools/` | Model headers for hand runs, the ideal loop used to choose the filter, the layout picture and the datasheet's plots |
| `tests/` | Unit tests of the measurements |
| `signoff/` | Sign-off configuration, the locked limits and the pending list |
| `doc/` | Datasheet, design notes, design review and the plots, each plot made by the script named in its title |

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
