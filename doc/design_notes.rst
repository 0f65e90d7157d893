Design notes
============

Each note records a failure met while designing DULCE, its cause and the fix. Figures are from the schematic unless a note says otherwise, and each names the deck or bench that gave it. The characterisation decks in ``benches/char`` feed each block's bias input from an ideal 5 uA source, while the sign-off benches use the bias block.

Detector
--------

Delay line too slow
   The first delay trim (two starved stages with switched MOS varactors and restoring inverters) gave 290 to 360 ps at code 1000 and 35 to 50 ps between rising and falling edges. The varactors switched only between about 0.5 and 1.7 fF, so the fixed load dominated. The line now has one stage starved on both sides, and each bit switches current units off and a varactor pair on together (``det_delay_trim.sp``, tt: 101 ps at code 0000, 135 ps at 1000, 246 ps at 1111).

XOR too slow and skewed
   A complex-gate XOR driving 10 fF took 165 ps and loaded the flip-flops, so clock-to-Q rose to 145 ps. With output inverters it still showed 93 ps of skew between its true and inverted outputs, because of the internal node of the series PMOS stack. The XOR is now a pass-gate multiplexer with output inverters.

Unequal flip-flop edges
   Clock-to-Q was 115 ps rising and 144 ps falling. The output latch pull-up (M7) was widened to 1.5 um and the output pull-down (M10) to 1 um, which gives 143 and 130 ps (``det_clock_to_q.sp``, tt).

Trim range below code 1000
   The shortest delay of the line is about 100 ps, so with code 1000 set near the flip-flop clock-to-Q (136 ps at tt) only 29 to 43 ps of range is left below it, and the LSB is 4 to 7 ps near code 1000. The range above is 111 to 128 ps. This is open: a longer clock-to-Q or matched delay copies in front of the XORs would centre the range.

Offset drift over corners
   After trim at 1.8 V and 27 C the core's sampling offset moved to +69.9 ps at ss_cold and -25.9 ps at ff_hot (``core_offset`` bench). The delay line against the flip-flop's clock-to-Q accounted for only -7.4 to +7.2 ps of it (detector alone with its bias over process, supply and temperature). About 45 ps came from the XORs, whose inverted output leads the true one by 27 ps at 1.8 V and 27 C and by 74 to 80 ps at ss_cold when the b input switches, so both switches of a source arm were briefly open. XOR1 and XOR3 now take their inputs the other way round, so the leading output makes both switches conduct for that moment. The other 25 ps came from the sink trim units (next section). After both fixes the core's offset lies within 25 ps of bit centre at the three corners and the eight crossings (``core_offset``, from -5.2 ps at tt to +24.4 ps at fs_cold).

Replica of the flip-flop output stage
   A copy of the flip-flop's output stage ahead of the trim added 66 to 79 ps to the data path (delay-trim deck, tt, ideal bias), more than the trim can take back, so it was not used. The delay line keeps its current-starved trim, with five fixed current units so that the null at tt sits at code 1001. Delay goes as one over the starving current, so the steps above code 1010 are coarse (27 ps at code 1100) and only 38.6 ps of range lies below code 1000. This stays open.

Wiring of the drawn detector
   The drawn detector is 77 by 32 um, and its longer nets carry several times the wire capacitance that the schematic estimated: 15.7 and 16.7 fF on q1 and q2 (3 fF estimated), 12 and 13 fF on the two clock trees (3 fF), 10.4 fF on the delayed data (2 fF) and 9.7 fF on each XOR output (5 fF), all from the extracted core. At tt with the bias block the delay line's delay rose from 127 to 263 ps, FF1's clock-to-Q from about 125 to 230 ps and the input buffer's from 135 to 175 ps. The delay trim still finds its null, at code 1011 at tt and ss_cold and 1100 at ff_hot, against 1001 and 1010 on the schematic. The flip-flops were not resized for the new loads.

Core routing tied to the detector's old edge
   When the delay line grew by two columns (2.4 um), the detector grew to 79.2 um and the core showed 5 DRC errors, because ``layout/dulce_core.tcl`` places the vdd strap, the data_out route and the north-edge ports of the delay line at fixed offsets from the detector's origin. The offsets were moved by 2.4 um, and the core is clean in DRC and matches in LVS. They are still fixed numbers, so any change of the detector's width must move them as well. The first drawing of the two stages in ``det_delay.sch`` also left their gates unconnected (nets net3 to net6 in the netlist), which reading the netlist found before any run.

Packets at the pump
-------------------

Each data transition leaves a packet of pump current, +I from arm1, then -2I from the sink, then +I from arm3, each for about half a period. Its charge and its area (the integral of its running charge, which sets the phase step that the transition leaves on the VCO) should both be zero. A Hogge packet has an area of I·T²/4. Write B0 to B3 for the current edges at the pump, where the data, q1, q2 and q3 act. Once the charge is nulled the area is about 1.5·T·I·x, with x = 2·B2 - B1 - B3, so an x of 10 ps is 3% of a Hogge packet. The middle flip-flop's delay, the skew of clock_b against clock and each XOR's delay from one input against the other all enter x twice.

The ``packet`` bench measures this on the extracted core alone (``benches/packet.py``, ``dulce/packet.py``). It trims at 1.8 V and 27 C, forces vctrl at the corner's locked level, and drives the core with a 500 MHz bench clock from 50 ohm and data whose transitions lie four bits apart. The clock is placed where the mean net charge of the two polarities is zero, by a step of the first run's mean charge over the arm current, and a third run at the slope of the first two where more than 0.05 fC is left. Each edge is the time of the step between the arms' own steady currents at the corner and level (from the pump trim's deck) that carries the same charge, so a switching spike moves an edge by its charge, not its height.

The CI run of commit f40d982 gave, for rising and falling data, transistors against the model at the same codes:

=========================  ===============  ===============  ===============
Figure                     tt               ss_cold          ff_hot
=========================  ===============  ===============  ===============
Area, transistors (%)      -1.2, -12.2      +14.0, -7.6      -13.6, -33.5
Area, model (%)            -0.3, -11.3      +13.8, -3.6      -15.3, -34.7
Charge, transistors (fC)   +0.064, -0.046   -0.133, +0.088   +1.004, -0.975
Charge, model (fC)         +0.157, -0.026   -0.106, +0.177   +1.220, -0.816
x, transistors (ps)        -20.8, -53.4     +31.9, -41.9     -87.4, -92.4
x, model (ps)              -22.0, -51.7     +31.6, -40.0     -88.5, -91.5
=========================  ===============  ===============  ===============

The clock was moved by -7.4, +63.0 and -24.6 ps from the trim's phase to null the mean charge, which left 0.009, -0.023 and 0.014 fC. The model's x agrees within 2 ps at every corner and its area within 4 points of a Hogge packet, so it now ranks fixes of the detector's timing as the transistors would. Its charges per polarity agree less well, because the model gives both polarities the same arm currents, while in the transistors' packets at tt the sink and arm3 carry 49.5 and 26.5 uA after a rising data edge against 48.3 and 24.9 uA after a falling one (middle half of each plateau, read from the waveform of a hand run of the same bench at tt on the extracted core).

FF2's clock-to-Q from the core's clock pin is 405/342 ps (q rising/falling) against 350/325 and 347/327 ps for FF1 and FF3 at tt, and 518/412 against 444/399 and 441/402 ps at ss_cold. The steering nodes move by up to 318, 372 and 260 mV at the three corners (arm3 at tt and ss_cold, the sink at ff_hot), against the project's 50 mV, because both switches of an arm are off for a moment at every XOR edge. The pump's bias lines are back within 0.6 mV one bit after each packet. A packet with a charge of its own has no area that is independent of time, so x alone does not give the area on this core (at ff_hot each polarity keeps about 1 fC). The rows ``packet_area``, ``packet_charge`` (at ff_hot) and ``packet_steering`` are missed, and they stay in ``signoff/pending`` for the change of the detector and its switch drive.

With each XOR input on its own inverter, the ``packet`` bench on the drawn core (``signoff sim`` by hand at the three corners, and the same in the CI run of commit 6403b55) reads:

=========================  ===============  ===============  ===============
Figure                     tt               ss_cold          ff_hot
=========================  ===============  ===============  ===============
Area, transistors (%)      -11.4, -34.7     +4.6, -51.7      -22.1, -38.2
Charge, transistors (fC)   +0.921, -0.904   +1.585, -1.657   +0.949, -0.949
x, transistors (ps)        -87.2, -92.4     -81.6, -94.1     -119.7, -121.4
Steering nodes (mV)        275              312              257
=========================  ===============  ===============  ===============

At tt every XOR input path is now 45 to 80 ps slower for a falling input than for a rising one (the model's parameters from the same run), and the edges B0 and B3 move by 111 and 75 ps between the polarities against 45 and 57 ps for B1 and B2, so the polarities' charges drew apart. The loop's floors did not follow them (see the loop dynamics). Input inverters with a PMOS of 2.5 um and of 3.5 um read 0.64 and 0.06 fC apart at tt, 1.88 and 0.88 fC at ss_cold and 1.01 and 0.59 fC at ff_hot on a hand-edited extracted netlist, but they moved the delay code to 10 and 11 and left the area at up to 49%. In the loop (``loop`` bench by hand on the same netlists) they read 34.8 and 38.6 ps at tt, with floors of 12.0 and 13.1 ps, and the 3.5 um PMOS moved the offset at ss_cold to 107.6 ps, so neither was kept.

Attempts on the detector's timing
   Three changes of the drawn detector and its switch drive were tried on the extracted core of commit 1d4f429 with device sizes and devices edited by hand in its netlist, so their figures are from a hand-edited extracted netlist, neither a schematic nor a drawn layout. Each was run with ``benches/packet.py`` by hand, the first also with ``benches/loop.py``, beside runs of ``signoff sim signoff/dulce.toml packet`` and ``loop`` on the unchanged core, which gave the same figures as the CI run of 1d4f429. None was kept, and nothing was drawn.

   1. Symmetric timing by sizing: every flip-flop's output inverter at W = 2.5 um (NMOS) and 5.04 um (PMOS), and in each XOR the inverter of input a at 1.0 and 0.84 um, the inverter of input b at 0.64 and 0.84 um and the four mux devices that pass b inverted at 0.64 and 0.84 um. On a standalone XOR deck driven like the resized flip-flops, the two input inverters alone (mux unchanged) brought the gate's mean output delay from a rising and from a falling input within 8.3 ps of each other at the three corners, against up to 28, 49 and 17 ps at tt, ss_cold and ff_hot with the present sizes. In the core the flip-flops' clock-to-Q differed by at most 27 ps between rising and falling q at tt and ff_hot and 35 ps at ss_cold (63 ps for FF2 at tt unchanged), and at tt and ff_hot the two polarities' charges agreed within 0.09 fC (against 0.10 and 1.58 fC), but x moved to -118 and -98 ps at tt and -139 and -122 ps at ff_hot, so the area grew to 26 to 35% of a Hogge packet at both corners. At ss_cold the polarities split again (x -146 and -47 ps, 3.3 fC apart), read with a damped refinement of the packet edges that was tried by hand and not kept, because the bench's own refinement did not settle there. The loop read 32.2 and 21.4 ps at tt (36.3 and 17.3 ps unchanged, floors 16.8 and 17.3 against 11.6 and 15.3 ps) and 28.6 and 28.8 ps at ff_hot (22.2 ps unchanged), and at ss_cold the loop bench's packet run for the model's timing gave no value, because its edges still moved by 16 ps after 40 refining passes (and by 0.9 ps after 100 damped ones). Much of the common part of x comes from the pump's own switching: with the present detector the model's arm delays at tt (source arms on -15 ps and off +19 ps, sink on -8 to +25 ps and off -30 to -1 ps) put about -70 ps into x by a hand estimate from B1, B2 and B3, and the loop's floors rose with the area.
   2. Make-before-break by cross-coupled gates: each source arm's pair driven by two NOR gates (y = NOR of the XNOR node and y_b, y_b = NOR of the XOR node and y) and the sink's pair by two NAND gates, in place of the XOR's output inverters. The steering nodes then moved by 51 mV at tt (318 mV unchanged), but the two polarities' charges drew 3.7 fC apart and the area reached 31% (tt only). With the sizes of attempt 1 the gates read 45 to 62 mV and 1.0 to 2.9 fC apart at the three corners. With each edge set by whichever of the two mux nodes switches first, the nodes' own delays decide, and for an edge of input b these differ by 13 to 30 ps between the polarities with opposite signs on the two nodes (standalone deck with the input inverters of attempt 1), which the output inverters average out and the gates do not. Outputs taken from the XNOR node alone, with the flip-flops of attempt 1, read 5.1 to 5.7 fC apart.
   3. The same gates and the flip-flops of attempt 1, with weak cross-coupled inverters between the true and inverted copies of each XOR input (W = 0.49 and 0.54 um), with the copies resized on the standalone deck until every node delay agreed within 10 ps between polarities at the three corners. At tt the steering nodes moved by 48 mV, the area was -8.1 and -13.7% and the charges 0.49 fC apart, and at ff_hot 64 mV, -15.3 and -19.0% and 0.43 fC. At ss_cold the pump's steady run at the locked level read the sink at -0.002 of the sources after its operating point needed gmin stepping, so the latched copies did not settle to the inputs, and no packet was measured.

   The charge rows need a detector whose every node keeps its delay for both polarities before its switches are driven make-before-break, and the area row needs the pump's own turn-on and turn-off delays balanced between the source arms and the sink. Neither was found with the present XOR and flip-flops.

Start on the detector's wrap
   From the ``loop`` bench's worst start at tt (0.8125 UI, rotation 0, preset above) the transistors' sampling edges stay within 80 ps of the data transitions, where the detector wraps, from 20 to 40 ns, while the model at the same start and block parameters leaves that point before 30 ns (hand runs of the bench's deck with the detector's nets written, and of the model at the bench's parameters). The transistors' approach then trails the model's by 10 to 20 ns, overshoots to +48 ps at 200 ns where the model reaches +4 ps, and still swings by 24 ps at the window's start, which is most of the 36.3 ps at tt (floor 11.6 ps). The model samples its data at one instant for both polarities, while FF1's setup time at its pins differs by about 100 ps between rising and falling data (see the trim procedure below), so near the wrap the transistors can correct one polarity one way and the other the other way. A copy of the model with FF1's data delayed by 100 ps and by 400 ps on falling edges only, which stands for that setup difference and more, gave the same run from the worst start at tt to the last digit (hand runs at the block parameters of the present core's ``loop`` run), so the setup difference does not explain the stay in the model, and the cause was not found.

Pattern memory of the shared XOR inputs
   Each XOR passes its input b to its mux nodes through pass gates, and q2 was input b of both XOR2 and XOR3 as well as FF3's data. The core alone at ss_cold, with a 500 MHz bench clock, vctrl forced at the locked level, the ``loop`` bench's codes and data that repeats one short pattern for 48 bits and then the next (hand runs of the ``packet`` bench's deck with its data and saved nets changed), gave a net charge per transition that depended on the neighbouring bits: -0.75 fC with the transitions four bits apart, -0.90 fC two bits apart, +0.50 fC for an isolated one and -0.45 fC for an isolated zero. That spread of 1.40 fC is about 80 ps of sampling phase at the arm current of 17.8 uA, and it is the pattern wander that set the loop's floor at ss_cold (see the loop dynamics). At its crossing plus 150 ps q2 had reached only 1.29 V, and it crept up to 1.67 V over the next 0.9 ns while FF2's output stage charged both muxes through their pass gates. It dipped by 95 mV when XOR2's select swapped while q2 was connected, and after an isolated one this delayed XOR3's falling output by 58 ps.
   Each XOR input now drives an inverter of its own (NMOS W = 1 um, PMOS W = 1.68 um, as a flip-flop's output stage), which feeds the gate's inverter and pass gate, so a flip-flop output sees only inverter gates. Both inputs are inverted, so the outputs keep their sense. On a hand-edited extracted netlist the spread fell to 0.57 fC, and on the drawn core the same patterns read -0.86 to -0.43 fC, a spread of 0.44 fC. The flip-flops' clock-to-Q at tt fell from 350/325, 405/342 and 347/327 ps (q rising/falling, FF1 to FF3) to 294/306, 300/310 and 292/309 ps (``packet`` bench on the drawn core, ``signoff sim`` by hand), because their outputs no longer charge the muxes. The loop's results are under the loop dynamics.

Offset drift after the input inverters
   With the input inverters alone, the delayed data drove one inverter gate instead of XOR1's pass network, the delay search chose code 12, and more of the data path's delay came from the starved stage, whose current follows the bias's T/R. The core's offset at ss_cold rose from 61.3 to 89.4 ps (``core_offset`` bench of ``benches/crossings.toml``, by hand on the extracted netlist before and after a hand edit), and the loop's from 70.5 to 110.2 ps, over the limit of 100 ps (``loop`` bench by hand on the hand-edited netlist). Two fixed inverters now follow the starved stage inside the delay line (NMOS W = 0.42 um and PMOS W = 0.84 um, then 1.26 and 3.5 um), so the starved stage carries less of the delay, and the search lands on code 8 at every process. With the same two stages placed by hand at XOR1's input, ``core_offset`` read 40.6 ps at ss_cold, and the drawn core reads 66.9 ps in the loop at ss_cold.

Charge pump
-----------

Source arms apart on the extracted core
   On the extracted core the two source arms differ by about 2.5% (24.37 and 23.76 uA at tt, ``weights`` bench), against 0.4% on the schematic, so the sink over each arm spans 1.984 to 2.038 at tt and 1.952 to 2.046 over the three corners. The arm currents still drift inside their 6 ns measurement windows, and with the extracted capacitance of the dump node and the buffer removed the gap mostly closes, so the dump buffer's slow settling in the measurement is the likely cause rather than a mismatch in the drawn arms. It was not pursued further, and every ratio stays inside 1.90 to 2.10.

Trim units drifting over corners
   Narrow sink trim units (W of 0.5 to 0.57 um) moved the LSB by about 17% over corners, so code 1000 gave a ratio of 1.978 at ss_cold and 2.044 at ff_hot. The 15 trim units are now identical devices of W = 1.4 um and L = 6 um, whose ratio to a fixed unit holds within 1% over the three corners.

Uneven step at code 1000
   Bit 3 used one full unit while the lower bits used narrow units, so the step from 0111 to 1000 was 2.2 LSB. All trim units are now the same device, and bit n switches 2^n of them.

Dump buffer loop gain below 40 dB
   With the sink on at vctrl = 1.2 V the buffer's DC loop gain was 39 dB at tt and negative at ss_cold. Its output could carry only 60 uA against the 50 uA of the sink, and the low-threshold PMOS cascodes had little gain. The tails were raised to 15 uA (90 uA of output capacity), the PMOS cascodes lengthened to 1 um and the NMOS outputs widened to 12 um. The lowest loop gain is now 41.4 dB at ss_cold (``buffer.sp``).

Buffer phase margin at ff_hot
   After that change the margin fell to 50 degrees at ff_hot. The dump node capacitor was enlarged from 30 by 30 um to 40 by 40 um, which gives 65 degrees.

Sink trim units drifting with temperature
   The trim units of W = 1.4 um and L = 6 um gained 7.3% of current relative to the fixed units from 27 C to -40 C, so the ratio rose 1.3% at ss_cold. Each unit is now four W = 2.5 um, L = 2 um segments in series, which move +0.9% at -40 C and -0.1% at 105 C against a fixed unit (DC check at tt).

Dump node 47 mV off vctrl
   A single class-A output stage needs 42 to 47 mV of input error to carry the sink's 50 uA (``buffer`` bench, tt). An eighth-size copy of the output now feeds a hold node on a 28 by 28 um capacitor, which drives an NMOS sink against a 35 uA source, and the dump capacitor grew to 44 by 44 um. The drawn dump node now tracks vctrl within 2.0, 1.8 and 3.0 mV at tt, ss_cold and ff_hot with at least 59.6 dB of loop gain (``buffer`` bench on the extracted core with the bias block, hand runs of ``signoff sim`` at the three corners). A first sizing of the slow path left its output device in triode at 0.6 V (41.3 dB at fs_hot), and larger copy devices cut the margin at ff_hot to 59.2 degrees, so the output is W = 8 um at 35 uA with copies of W = 1 um, L = 2 um. The hold node takes about 300 ns to settle, so in the 40 ns trim runs the dump node sits 18 mV above vctrl, which moves the core's null by about 18 ps against a settled loop. It is also the first suspect for the transistor loop's long settling (see the loop dynamics), and a preset of the hold node in the trim decks and the loop deck has not been tried yet.

Buffer margin lost in the layout
   On the extracted core the buffer's phase margin was 55.4, 60.7 and 49.9 degrees at tt, ss_cold and ff_hot (hand runs of the ``buffer`` bench before the change), against 66.3 to 72.2 degrees on the schematic (the former ``buffer`` bench, with ideal bias sources, in the CI run of commit f40d982). The diode-load nodes of its input pairs (``loada``, ``loadb``, ``loadd`` and ``loade``) set its non-dominant poles, and each carried 65 to 69 fF of wiring, because its metal2 tracks ran out to a metal3 spine at the cell's east edge. These four spines now run over the rows where the tracks are shortest, clear of the core's supply risers, which leaves 18 to 24 fF on each node. The margin is now 67.9, 72.6 and 62.0 degrees (``buffer`` bench, extracted core, CI run of commit b46c913). Two further attempts read no better at ff_hot and were not kept: the mirror nodes' spines moved over the rows as well (61.9 degrees), and the load spines spaced 1.4 um apart instead of 0.8 um (61.9 degrees).

Trim code stepped inside one transient
   A pump search that stepped the code within one transient read the source arms at 30.2 uA against 24.8 uA, because the sink's bias node had not recovered 21 ns after the step. The search now runs one 40 ns transient a point, at codes 0000 and 1000 with a check where needed, and a ``weights`` sample takes 27 CPU-seconds instead of 64.

VCO
---

Ring frozen by its latches
   Latches on vdd and vss overpowered the starved inverters, and the ring stopped after one transition. Their sources now sit on the starved rails.

V-to-I in triode
   The thick-threshold PMOS diode of the control current sat at 0.54 V, so the converter went into triode and the frequency stopped rising above 1.1 V. The diode and the starve devices are now low-threshold PMOS, and the converter is a low-threshold NMOS.

Kvco out of range
   Kvco was 707 MHz/V at first and 222 MHz/V at ss_cold after a first change. The degeneration resistor was set to 29 kohm, which gives 304 MHz/V at tt and 250 MHz/V at ss_cold (``vco_tune.sp``).

Supply pushing
   The frequency fell 7% for a supply 5% high. A resistor from the control mirror to ground adds a current that rises with the supply, and the drift is now 2.7% for 5%.

Clock skew
   ``clock`` and ``clock_b`` were 53 ps apart, and the first buffer inverter moved the skew by 64 ps for 0.4 um of PMOS width. A cross-coupled pair between the buffers' middle nodes now holds the phases together. On the VCO as it was before its latches were enlarged the skew was 2.6 ps at tt and 15 and 13 ps at ss_cold and ff_hot. The present VCO, with its bias and 50 fF on each clock output, reads 2.15, 0.45 and 1.80 ps at tt, ss_cold and ff_hot, the worse of vctrl 0.6 and 1.2 V (``vco`` bench, row ``vco_skew``), and the whole CDR with the extracted core and vctrl forced at 0.9 V reads 0.15, 1.02 and 0.52 ps (``skew`` bench of ``benches/crossings.toml``, run by hand at the three corners).

Ring latched in its common mode
   For the common mode, each single-ended ring of the VCO is an even loop of four inverters, so it has a static state (ring_a1 and ring_b1 high, ring_a2 and ring_b2 low, and so on) that only the cross-coupled latches can make unstable. After the ring was resized for its wire loads, with the latches at 0.3 of the switch width, the whole loop at ff_hot fell into that state 2 ns after start (ring_a1 = ring_b1 = 1.44 V, ring_a2 = ring_b2 = 0.35 V), no clock ran, and vctrl rose to the rail (``loop`` bench, ff_hot, both trimmed runs). The ``vco`` bench had passed at ff_hot, because its runs from the symmetric operating point happened to leave that point differentially. Runs of the VCO alone at ff_hot, started from the latched state with a 10 mV differential kick, stayed latched at vctrl 1.0 and 1.3 V with latches at 0.3 and 0.35 of the switch, and escaped with 0.4 and 0.5, but 0.5 slowed the ring so far that no band reached 500 MHz.
   The latches are now half the switch width (MLP W = 7 um, MLN W = 3.5 um). That alone cost 22 to 29% of every band's frequency, so the bias_p and bias_n diodes were made 1.5 times smaller, and the starve devices now mirror 15 to 1. The ``vco_latch`` bench starts the VCO from the latched state with a small differential kick at vctrl 1.4 V in band 3 and gives the time to ten clock edges. It read no value at tt and ff_hot with the old latches, and 13.9, 15.3 and 15.1 ns at tt, ss_cold and ff_hot with the new ones (limit of the project's own row 20 ns). Hand runs of the VCO with its bias and clock loads at the three corners and eight crossings, every band and vctrl 0.5, 0.8, 1.1 and 1.4 V, escaped in all 176 cases with the new sizes.


Benches
-------

Transients after ``alterparam`` and ``reset``
   A pump search that stepped the trim code with ``alterparam`` and ``reset`` inside one ngspice run failed on the second code. The operating point needed dynamic gmin stepping, and the transient then stopped at once with "timestep too small" at the previous run's end time. Each file written after that held the first code's waveform. The searches now run one ngspice process for each point, and the bench fails on any such message.

Band chosen at the corner's temperature
   The ``vco`` deck set 27 C with ``option temp`` once before its band runs, but each ``reset`` restored the corner's temperature, so at ss_cold the band was chosen at -40 C. It chose band 3 there, while the ``loop`` bench, whose trim decks set 27 C themselves, chose band 2. The deck now sets the temperature after every reset.

Too few VCO cycles at ss_cold
   The ``vco`` bench ran 40 ns a point and counted edges after 10 ns. At ss_cold the ring starts later and runs near 370 MHz at 0.6 V, so only 10 rising edges fell in the window and the bench gave no value. The runs now last 50 ns and count from 8 ns, in the ``vco`` bench and in the trim searches alike.

Unevaluated control lines in the delay search
   When the trim decks were changed to share one function for their transient and ``wrdata`` lines, the centring deck of the delay search was left as a plain string. ngspice then read ``{transient(...)}`` as a parameter, and the ``loop`` and ``hogge`` benches failed in the first whole run. The deck text is now built by the function itself, and a unit test checks that every trim deck contains a transient and a ``wrdata`` line.

Run time of the pump search
   With a 20 ps limit on the time step, one 130 ns pump run took 55 s, so a search of 16 codes took 15 minutes. The limit is now 100 ps and the search bisects over the codes in four or five runs. The arm currents moved by 0.3% against the 20 ps run, within the 0.7% budget of the trim residual.

Run time of the whole loop
   With a 4 ps limit on the time step, 60 ns of the whole loop took 4 minutes, which projects to 38 minutes for the 570 ns run. The limit is now 20 ps, and the time step is set by the edges themselves. On the VCO alone at 0.9 V the frequency moved by 0.03 MHz against the 4 ps run, and the spread of its periods was 0.24 ps.

CI run time
   The last ``.ci/run`` before the following changes took 217.2 CPU-minutes. The ``vco`` bench now runs the VCO with its bias and lumped clock loads instead of the whole CDR, 16 CPU-seconds at tt against about 300, with its frequencies within 0.2% of the whole CDR's. The model's VCO rows moved to a short ``model_vco`` bench, so the planted VCO fault reruns about 125 CPU-seconds a corner instead of the whole model bench. The command benches share identical ngspice runs through a store keyed by the digest of their inputs, so the ``model`` bench fell from 1080 to 146 CPU-seconds over the three corners, and the faults from 640 to 269 s of wall time. Gear's method costs 16% more than the trapezoidal rule on the whole loop (a 100 ns hand run, 135 against 116 CPU-seconds). The CI run of commit 46a94f8 took 206.7 CPU-minutes in 38 minutes on a machine that also ran other work, and the ``loop`` bench alone took 133 of them (8006 CPU-seconds over the three corners). The run of commit e689c0f, with the same code on the same machine otherwise idle, took 187.0 CPU-minutes in 28 minutes. The budget of 150 therefore could not be met while the ``loop`` bench made three whole-loop transistor runs of the extracted core at each corner.

   The run store broke the rule that benches share no results, and it is gone. The ``model`` bench is merged into the ``loop`` bench, which prints the model's acquisition, and the untrimmed offset comes from three 40 ns runs of the core alone at the corner (the zero of its net charge, as the delay search finds it) instead of a third whole loop. The ``packet`` bench adds about 5 CPU-minutes a corner. The CI run of commit c86d773 took 140.5 CPU-minutes in 24 minutes on 8 cores, and that of commit f40d982, with the same figures value for value, took 97.5 CPU-minutes in about 19 minutes on the same machine. Both are within the budget of 150, and the first is above the aim of 120. In the second run the ``loop`` bench took 970 to 1011 CPU-seconds a corner and the ``packet`` bench 232 to 261. The two whole-loop transistor runs of each corner are the bulk of it.

Run store missed repeated runs
   The first version of the run store took its digest over every file in a run's folder, outputs included, so a run repeated in the same folder never matched its stored copy. Its unit tests found this before any bench used it. The store has since been taken out (see the CI run time above).

Band chosen by the ``vco`` bench at ss_cold
   At 1.8 V and 27 C of the ss process, bands 2 and 3 lie about the same distance from 500 MHz at vctrl 0.9 V. The ``vco`` bench read 483.0 and 515.5 MHz and kept band 3, while the trim of the ``loop`` bench read 484.3 and 516.7 MHz and kept band 2, because the two decks count their periods from different times after the start. Both bands meet the VCO rows at ss_cold.

Trapezoidal ringing in the whole loop
   With the trapezoidal rule, the supply current of the loop with the extracted core changed direction from one time point to the next at 7596 of its 29342 points (``loop`` bench, tt, the model's worst start, preset above), which is the rule's ringing on stiff nodes, here the small wiring capacitances of the extracted core. That start lies beside a cycle slip, and its jitter followed the time-step limit: 37.0 ps at 20 ps, 16.4 ps at 10 ps and 28.5 ps at 5 ps. With Gear's method at 20 ps it read 14.4 ps, with 234 such points. Away from a slip the two methods agreed within 2.5 ps (tt preset below 20.6 and 20.8 ps, ss_cold preset above 33.1 and 31.9 ps, ss_cold preset below 33.6 and 35.6 ps, ff_hot preset above 20.1 and 17.8 ps, trapezoidal first). Every transient deck now integrates with Gear's method, which takes the same CPU time and moved the VCO's frequency by 0.02%. The decks also save only the vectors that they write, which cut the loop's CPU time by 9% with the same output.

Loop dynamics
-------------

The loop filter is R = 12 kohm, C1 = 6 pF and C2 = 1 pF. The pump (25 uA a source arm, 50 uA in the sink) and the VCO gain (about 300 MHz/V at the held band) keep the values of the first cut. The VCO follows vctrl through a lag of 3.1, 3.6 and 2.5 ns at tt, ss_cold and ff_hot (``model`` bench, a 20 mV step of vctrl about the locked level, VCO with its bias and clock loads), which the real-number model now carries as a first-order pole.

With a transition density of 0.5 the detector gives 0.5·I of mean current per UI of phase error. At the nominal loop gain the natural frequency is sqrt(0.5·I·Kvco/C1) = 2.5e7 rad/s (4.0 MHz). The zero lies at 2.2 MHz and the C2 pole at 15.5 MHz. With the VCO's lag the crossover lies at 4.7, 6.4 and 7.3 MHz at ss_cold, tt and ff_hot, with 42.5, 41.3 and 41.8 degrees of phase margin, against 32 to 34 degrees for the filter of 16 kohm, 4 pF and 1 pF.

The second-order formula (R/2)·sqrt(0.5·I·Kvco·C1) gives a damping of 0.9, but it leaves out C2 and the lag, and it does not describe this loop. A phase margin near 42 degrees goes with a damping near 0.4, and that is what the transistors show: the swings of the phase error fall by about 0.35 a half cycle, and the lock plot of the datasheet overshoots by about half of its first excursion. The slowest closed-loop mode of the continuous-time loop with the lag decays at 2.3e7 per second or faster at each of the three corners, so a 1 ns excursion still shrinks below 5 ps within the 250 ns that lock allows (figures from the loop's characteristic polynomial at each corner's arm current, Kvco, lag and passives). The review of the drawn core (case D6 of the design review) reports a study of 89 filters on the model at a CI run's block parameters, with the loop gain held at tt's value, with the VCO's lag cut to 1 ns and with the present spread of loop gain, in which none read more than 2 ps better than this filter at its worst start, and holding the loop gain over the corners raised the worst start at ss_cold from 20.0 to 29.6 ps even with matched flip-flops. That study was not repeated here. The filter stays. The jitter floor was set by the pattern memory of the XOR inputs until each input got its own inverter (see the detector's notes).

C2 sets two things against each other. Each packet's first segment moves vctrl by I·(T/2)/C2 (25 mV with 1 pF), and the sampling edge inside the packet moves with it, so a smaller C2 gives more jitter once the loop has settled. In the model, settled and at a benign start, this jitter reads 14.3, 10.0 and 18.2 ps at tt, ss_cold and ff_hot with this filter, and 31, 20 and 43 ps with 18 kohm, 3 pF and 0.5 pF. A larger C2 lowers the phase margin. For a given natural frequency and ratio of C1 to C2 the ripple is fixed, so the remaining freedom is the zero, and a lower R keeps the crossover away from the VCO's lag.

The loop gain I·Kvco follows the bias, whose current goes as T/R. The source arms carry 0.74 and 1.38 times nominal at ss_cold and ff_hot, and the kit's passives sit at R x1.089 and C x1.124 at ss_cold and at R x0.906 and C x0.882 at ff_hot.

Attempts
   1. First filter, 12 kohm, 10 pF and 1.5 pF. From other starts the transistors read up to 38.6 ps at ss_cold in the window from 300 ns, and the ideal loop 63 to 68 ps at its worst start.
   2. 16 kohm, 4 pF and 1.2 pF, chosen on ``tools/ideal_loop.py`` (an event-driven loop of ideal blocks, measured with the loop bench's own functions) over 64 starts and both presets with the sequence from its seed: 11 to 18 ps for loop gains of 0.6 to 1.6 times nominal, lock within 177 ns. A reviewer then showed that the worst figure peaks between those gains and over rotations of the sequence (31 and 32 ps), and the real-number model with the block parameters of ss_cold, over 32 starts, both presets and four rotations, read 36 ps and locked at 241 ns. The transistors at ss_cold from a start near a cycle slip read 41.9 ps.
   3. 16 kohm, 4 pF and 1 pF, chosen on the model with the block parameters of ss_cold and ff_hot over the same sweep, with the arm currents scaled for the new VCO's gain. The model read 20 to 24 ps at ss_cold and 20 to 23 ps at ff_hot. A C2 of 0.8 pF gave 13.5 ps at ss_cold but 29 ps at ff_hot, and 1.2 pF gave 16.5 ps at ff_hot but 42 ps at ss_cold, so no value of C2 alone meets the design target of 20 ps at both ends with this spread of loop gain.
   4. 12 kohm, 6 pF and 1 pF, chosen on the model with the VCO's lag. With attempt 3 the transistors read 41.2 and 47.5 ps at tt, 58.4 and 72.0 ps at ss_cold and 20.6 and 20.8 ps at ff_hot (``loop`` bench, presets above and below, from the model's worst start and rotation), against 16.6, 26.5 and 17.8 ps in the model. The phase error's swings after the first overshoot fell by about 0.35 a half cycle on the transistors and by about 0.15 in the model. A hand run of the tt deck with the dump buffer replaced by an ideal follower still rang (0.45 a half cycle), so the buffer was not the cause. An event-driven loop of ideal blocks with a first-order lag of 3 to 4 ns before the VCO reproduced the transistors' swings (696, -241 and 89 ps against 711, -248 and 118 ps), and the VCO's measured step response gave 3.1 ns at tt. With the lag in the model, its worst starts read 24.7, 73.2 and 24.8 ps at the three corners, close to the transistors at ss_cold and ff_hot. A sweep of the model over R, C1 and C2 with the lag, guided by the closed-loop poles, gave 22.4, 21.6 and 18.9 ps for 12 kohm, 6 pF and 1 pF, against 25 to 43 ps for C2 of 0.5 to 0.6 pF (settled ripple too large) and up to 73 ps for larger R. A transistor run of the tt and ss_cold decks of attempt 3 with 18 kohm, 3 pF and 0.42 pF read 28.8 and 20.3 ps from the same starts, which confirmed the lag as the cause of the ringing.
   5. The pump current raised with the filter scaled against it, so that the loop's transfer function stays the same and the pump's own errors shrink relative to its current. With M5 of ``bias_core`` widened from 4 um to 6 um and 8 um the arms carry 34.1 and 44.3 uA at tt (1.4 and 1.8 times), with 8.2 kohm, 9 pF and 1.5 pF and with 6.3 kohm, 12 pF and 2 pF. The model read 24.3 and 25.1 ps at tt (preset above), against 25.1 ps for attempt 4. The transistors read 33.5 and 38.2 ps at tt from the same start as attempt 4, and their phase in the window stayed within 5.2 ps of attempt 4's at every edge, so the pump's own errors do not set the figure. The bias raised alone, with the filter of attempt 4, read 39.5 ps at tt and 38.4 ps at ff_hot in the model (attempt 4's parameters at each corner with the arm currents scaled by 1.5), because the ripple grows with the current.
   6. The filter moved at the present bias, chosen on the linear loop with the VCO's lag, with and without an added delay of 4 to 6 ns that stands for the transistors' weaker damping. 11 kohm, 7 pF and 1 pF (lower natural frequency, more phase margin) read 35.2 ps at tt and 37.0 ps at ss_cold on the transistors. 13 kohm, 5.5 pF and 0.9 pF (the fastest slowest mode without the added delay) read 41.2 ps at ss_cold. A lower loop gain, with M5 at 3 um (arms at 0.8 times), 14 kohm, 6 pF and 0.75 pF, read 37.1 ps at tt and 51.1 ps at ss_cold, with 29.8 and 35.1 ps in the model.

With attempt 4 the transistors read, from the model's worst start and rotation for each preset sign (``signoff sim signoff/dulce.toml loop`` at the three corners):

=======  ===================  ===================  ==============  ===============
Corner   Schematic core (ps)  Extracted core (ps)  Model (ps)      Lock, extracted
=======  ===================  ===================  ==============  ===============
tt       33.9 and 19.9        37.0 and 20.6        25.1 and 23.8   175 ns
ss_cold  27.9 and 13.4        33.1 and 33.6        26.0, no value  202 ns
ff_hot   13.8 and 13.8        20.1 and 20.1        21.3 and 21.6   164 ns
=======  ===================  ===================  ==============  ===============

The model's figures are those of the extracted run's own block parameters. There was no bit error in any run. The row is met at ff_hot, and missed at tt by 7 ps and at ss_cold by 3.6 ps on the extracted core, so ``dulce:spec:jitter`` stays in ``signoff/pending``. The transistors stay worse than the model after a cycle slip. At tt from the worst start (preset above), the transistors' swings follow the model's but 15 to 20 ns later, and a wander of about 30 ps peak to peak is left in the window, against about 17 ps in the model. At ss_cold with the extracted core's slower detector, one start of the model (preset below, 0.8945 UI, rotation 32) was still slipping at 300 ns, with the clock 3 to 6% slow, so its jitter has no value. The transistors at that start locked at 202 ns and read 33.6 ps. From the five starts of ``make model-compare`` at ss_cold the transistors read up to 42.0 ps (see the model against transistors below), so the model's worst start does not find the transistors' worst on the extracted core.

Attempts 5 and 6 were each run once on the extracted core with ``signoff sim signoff/dulce.toml loop``, whose transistor runs start from the model's worst start and rotation for the candidate's own parameters. At tt every candidate started from the same two starts as attempt 4. The table gives the jitter of the presets above and below, and the worse lock and offset of the two.

============================  =======  ================  ==============  ======  ======  =======
Circuit                       Corner   Transistors (ps)  Model (ps)      Lock    Offset  Power
============================  =======  ================  ==============  ======  ======  =======
Attempt 4                     tt       37.0 and 20.6     25.1 and 23.8   175 ns  17 ps   3.26 mW
Attempt 4                     ss_cold  33.1 and 33.6     26.0, no value  202 ns  70 ps   2.45 mW
Attempt 4                     ff_hot   20.1 and 20.1     21.3 and 21.6   164 ns  2 ps    4.53 mW
Pump x1.4, 8.2 k, 9 p, 1.5 p  tt       33.5 and 19.4     24.3 and 23.9   177 ns  27 ps   3.32 mW
Pump x1.4, 8.2 k, 9 p, 1.5 p  ss_cold  32.0 and 35.9     31.9, no value  211 ns  87 ps   2.49 mW
Pump x1.8, 6.3 k, 12 p, 2 p   tt       38.2 and 22.2     25.1 and 24.3   178 ns  4 ps    3.37 mW
11 k, 7 p, 1 p                tt       35.2 and 21.2     25.4 and 25.3   182 ns  18 ps   3.26 mW
11 k, 7 p, 1 p                ss_cold  33.7 and 37.0     24.0, no value  223 ns  71 ps   2.45 mW
13 k, 5.5 p, 0.9 p            ss_cold  41.2 and 36.7     24.0, no value  193 ns  70 ps   2.45 mW
Pump x0.8, 14 k, 6 p, 0.75 p  tt       37.1 and 25.1     29.8 and 31.6   182 ns  30 ps   3.24 mW
Pump x0.8, 14 k, 6 p, 0.75 p  ss_cold  51.1 and 36.0     35.1, no value  200 ns  55 ps   2.43 mW
============================  =======  ================  ==============  ======  ======  =======

There was no bit error in any run. No candidate was better than attempt 4 at both tt and ss_cold, so the filter and the bias of attempt 4 stay. At ss_cold the sampling phase in the window follows the share of transitions among the previous 32 bits in all ten runs of attempts 4 to 6 (correlation 0.75 to 0.85 and 96 to 169 ps per unit of density, from the runs' waveforms), whatever the filter, the pump current, the start or the rotation. A straight-line fit of the phase against that share spans 30 to 35 ps of the window in nine of the ten runs, and 53 ps in the last. At tt the preset below shows no such dependence (correlation at most 0.32 in magnitude), and the model has none (10 ps settled at ss_cold). The slope did not fall with 1.4 times the pump current, so the charge behind it scales with that current, as an error of the detector's timing would, and a fixed leakage would not. The filter and the pump bias alone are therefore not expected to meet the row at ss_cold, which needs a change in the drawn detector or pump. These runs used the trapezoidal rule (see the note on its ringing under Benches).

Cause of the pattern wander
   A run of the extracted core alone at ss_cold, with a 500 MHz bench clock, vctrl forced at 0.95 V, PRBS7 and the ``loop`` bench's trim codes, gave the width of each XOR pulse at the pump's inputs, transition by transition (hand run of ``benches/decks/procedure.sp`` with more nets written, Gear's method). XOR1 lasted about 1145 ps after the data edges of one polarity and 955 ps after the other, and XOR3 between 1064 and 1159 ps, depending on the bits before it. The pump's bias lines had not recovered 2 ns after a transition (vbnc 19 mV low, the sink's node 9 mV low). The charge of a transition is therefore zero on average but alternates with the data's polarity, by about a source arm's current times 80 ps (1.5 fC at ss_cold). That charge reaches C1 through R and moves the VCO's phase by Kvco·R·Q, which is of the order of 10 ps at tt and ss_cold, and the loop takes it back only over its own time constant, so the phase follows the pattern as the correlation above shows. The widths come from the XORs, whose delay from a rising input differs from that from a falling one by up to 120 ps (XOR2 from q1: 276 and 399 ps at tt), because their output inverters drive the pump's switches and 10 fF of wiring. The next step is a detector whose XOR pulses keep their width for both data polarities, for example outputs buffered with equal rise and fall times, and pump bias lines that settle within a bit. Both change the drawn core, and neither was made here. The widths were later traced to the XORs' shared inputs (see the detector's notes).

With every deck on Gear's method (see the note on trapezoidal ringing under Benches), the CI run of commit 46a94f8 read, from the model's worst start and rotation for each preset sign on the extracted core:

=========  ==================  ===============  ===============  ===========
Corner     Transistors (ps)    Model (ps)       Lock             Offset
=========  ==================  ===============  ===============  ===========
tt         36.6 and 17.9       25.1 and 23.9    181 and 169 ns   11 and 15 ps
ss_cold    37.5 and 41.3       27.7, no value   190 and 175 ns   71 and 56 ps
ff_hot     19.8 and 18.3       21.2 and 21.5    158 and 165 ns   -3 and -3 ps
=========  ==================  ===============  ===============  ===========

The presets are above and below, in that order. There was no bit error. The row is met at ff_hot and missed at tt and ss_cold, and it stays in ``signoff/pending``. At tt the preset above starts beside a cycle slip again, where the figure is not stable against small changes of the run (14.4 to 37.0 ps in the hand runs of the note on ringing). At ss_cold both presets miss, by the pattern wander described above.

With the detector's timing in the model, its worst starts moved, and the CI run of commit f40d982 read, with the same circuits:

=========  ==================  ===============  ===============  ===========  ==============
Corner     Transistors (ps)    Floor (ps)       Model (ps)       Lock         Offset
=========  ==================  ===============  ===============  ===========  ==============
tt         36.6 and 17.9       14.6 and 16.5    20.1 and 14.9    181, 169 ns  11 and 15 ps
ss_cold    50.4 and 32.1       29.1 and 21.4    19.3 and 17.6    136, 162 ns  69 and 71 ps
ff_hot     24.8 and 25.0       17.0 and 17.8    20.3 and 20.2    148, 146 ns  -11 and -11 ps
=========  ==================  ===============  ===============  ===========  ==============

The presets are above and below, in that order, and the floor is the last 64 bits of the window. There was no bit error, and every one of the model's 286 starts at each corner locked within 300 ns. The model's new worst start at ss_cold (0.8320 UI, rotation 32, preset above) is a worse start for the transistors than the old one, and the floor of 21 to 29 ps there shows that the pattern wander, not the settling tail, is most of the figure. No circuit changed, so these are not attempts at the row.

With each XOR input on its own inverter and the delay line's two fixed stages (see the detector's notes), ``signoff sim signoff/dulce.toml loop`` on the drawn core, run by hand at the three corners, read as follows, and the CI run of commit 6403b55 gave the same figures:

=========  ==================  ===============  ===============  ===========  ==============
Corner     Transistors (ps)    Floor (ps)       Model (ps)       Lock         Offset
=========  ==================  ===============  ===============  ===========  ==============
tt         30.9 and 20.6       10.7 and 9.9     23.3 and 19.1    179, 169 ns  17 and 20 ps
ss_cold    21.1 and 11.3       7.0 and 8.4      20.4 and 18.6    135, 173 ns  66 and 67 ps
ff_hot     20.8 and 20.6       18.6 and 17.8    24.7 and 24.6    148, 146 ns  16 and 16 ps
=========  ==================  ===============  ===============  ===========  ==============

The presets are above and below, in that order, and there was no bit error. This is the fourth change of the detector aimed at the row and the first that was kept. The row is met at ss_cold and ff_hot from the model's worst starts only, and missed at tt by 0.9 ps. It is also missed at ss_cold from starts beside the wrap: with the preset above and the first sampling edges 18 to 84 ps after the data transitions, hand runs of the ``loop`` deck on the extracted core read 27.3 to 36.4 ps at rotation 64 and 34.1 to 63.2 ps at rotation 0 of the sequence, each with a cycle slip, lock by 189 ns, no bit error and 6.8 to 14.0 ps in the last 64 bits. At tt and ss_cold the floors lie within 3.0 ps of the model's at the same starts (12.9 ps at tt, 6.9 and 7.1 ps at ss_cold), so the pattern wander that the model lacked is gone. At tt the preset above starts beside a cycle slip (0.8125 UI, rotation 0). The transistors slip later than the model, overshoot to +40 ps at 200 ns where the model reaches +2 ps, and still swing from -18 to +7 ps over the first 60 ns of the window. From that start, hand-edited extracted netlists read 29.8 ps with the input inverters alone and 29.2 ps with both changes (the fixed stages placed at XOR1's input), so the figure at tt moves by about a picosecond with the details of the drawing.

Seven changes of the filter and the pump were then run on the model at the present core's block parameters, over the bench's whole start sweep at each corner: R at 1.2 and 0.85 times, C1 at 1.3 times, C2 at 0.7 and 1.3 times, the pump current at 1.25 times, and R, C1 and C2 at 1.15, 1.2 and 0.85 times together. With the present filter the model's worst starts read 23.3, 20.4 and 24.7 ps at tt, ss_cold and ff_hot. R at 0.85 times lowered tt to 17.6 ps but raised ss_cold to 61.8 ps, and every other change read worse at two corners or more, so the filter was not changed.

Loop gain and ring spread
-------------------------

The weak-inversion beta multiplier gives 5.0 uA at tt (``startup`` bench), and its current follows T/R. The source arms carry 24.8, 18.3 and 34.2 uA at tt, ss_cold and ff_hot (``weights`` bench, vctrl 0.9 V), which is 0.74 and 1.38 times nominal. Kvco at the held band is 304, 267 and 322 MHz/V (``vco`` bench, from 0.6 to 1.2 V). The loop gain I·Kvco is therefore 0.65 and 1.47 times nominal at ss_cold and ff_hot, inside the plan's spread of 0.6 to 1.6. At band 1, vctrl 0.9 V, 1.8 V and 27 C, the ring runs at 493, 439 and 572 MHz at the tt, ss and ff process corners (``vco`` bench), a spread of 0.89 to 1.16 times nominal against the budget of 0.75 to 1.3.

Thin VCO margin at ss_cold
   At ss_cold the band chosen at 1.8 V and 27 C is band 2 (492 MHz at 0.9 V). At -40 C and 1.71 V the held band reaches only 526.7 MHz at vctrl = 1.2 V, 1.7 MHz above the row's 525 MHz (``vco`` bench), and the loop locks at vctrl = 1.10 V. The cause is the bias current, which falls with temperature and slows the ring's fixed band currents. This is met, but a bias whose VCO output is flatter over temperature would widen the margin.

Filter and test switch
----------------------

Pull-down that stopped the operating point
   The first pull-down on vctrl_test, an NMOS of W = 0.42 um and L = 20 um, made every operating point of the filter fail at ss_cold with "timestep too small" (the model's filter run in the ``loop`` bench). The same deck ran with L = 8, 4 or 2 um, so the fault lies in the kit's model of that long device at -40 C. The pull-down is now L = 8 um.

Model
-----

String case in Icarus
   A ``case`` on the parameter name read from the parameter file gave "VVP ERROR: %cmp/u operand width mismatch" on every line, so no parameter was read. This was seen on the first run of the model on made-up parameters. The reader now uses an if and else chain.

Complex vectors in wrdata
   ngspice writes the real and imaginary parts of an AC vector as two columns of the same name, so a reader that takes columns by name gets the real part only (hand AC run of ``dulce_filter``). The filter run now prints the real and imaginary admittance as ``let`` vectors and reads them from the log. It solves for R·C1 from the admittance at 2.5 MHz and takes C1 + C2 from 1 kHz.

Edge skipped after a late pump event
   The next VCO edge was found by rounding the phase with a tolerance of 1e-6 cycles, so a pump event within about 1 fs of an edge could have skipped that edge. This was found by reading the code, not in a run. A half-cycle counter now replaces the rounding, and the worst figures of the tt start sweep did not change (9.721 ps, 123.05 ns, 5.630 ps).

Model recompiled under a thread pool
   Each run compiled the model again into one shared image, so runs in a thread pool read a file that another thread was rewriting, and vvp stopped with a syntax error in the image (the loop bench's sweep at ss_cold). The image is now compiled once a process under a lock.

Start of the transistor runs
   The first version of the ``loop`` bench placed the data on the phase of the VCO measured in a separate 14 ns run without data. The VCO starts from its symmetric state, and its start-up moved by up to 535 ps between that run and the loop run, because the data disturbed it. At ss_cold the model's worst start then landed 0.24 UI away on the transistors (``loop`` bench, ss_cold). The data now stays idle for the first 16 ns in both runs, so the two runs are the same until the data starts, and the model holds its data idle for the same time.

Detector timing in the model
   The model had ideal XORs and pump switches, and took its flip-flop delays from the core's internal clock nets, so its sampling edge sat 210 ps (tt) and 280 ps (ss_cold) from the transistors'. It now takes every detector delay from one packet run of the core at the corner: the input buffer, the data delay, the two clock buffers, the three flip-flops, each XOR's delay from input a and from input b for a rising and a falling input (to the mean of its true and inverted outputs' crossings), and the source and sink arms' turn-on and turn-off at the pump for each polarity of the data. The VCO's skew of clock_b against clock comes from a VCO run at the locked level. An XOR edge that would overtake the one still pending cancels both, as a pulse too narrow for the gate does.

Arm currents of the model's packets
   The first model with detector timing took the arm currents of the pump trim's steady runs, and found its current edges between the plateaus measured inside the packets. In a packet the arms carry about 1% more than in the steady runs at tt (24.57, -48.64 and 24.68 uA against 24.28, -48.21 and 23.66 uA), so each segment fell about 0.25 fC short, and the model placed its zero-charge sampling edge 28.0 ps after bit centre against -7.6 ps for the transistor packet run of the extracted core at the same codes and level (a hand comparison at tt). Scaling the pump table to the plateaus mended tt (-7.4 ps in a hand run of the model) but read arm3 41% high at ss_cold, where an arm turns on before its neighbour turns off and the switching spikes fall inside the plateaus, and the ``make model-compare`` run there stopped on it. The current edges are now the charge-equivalent steps between the arms' own steady currents at the run's level, in the ``packet`` bench and in the model's timing alike, so each segment of the model's packet carries the transistors' charge and no plateau is read.

Packet windows refused the model's transitions
   The first ``packet`` bench run with the model beside the transistors gave the model no value, because the model's transitions (its sample_data) lay 2.6 ps closer than four bits, by the input buffer's rise and fall difference, and the packet measurement refused windows that overlap. Windows may now overlap by 2% of a period, where the current is idle.

Clock placement of the packet runs
   In the first ``packet`` bench runs at ss_cold (by hand, extracted core), one step of the mean charge over the arm current left +0.199 fC, because the charge there grows by 20.5 uA per unit of clock delay against an arm current of 17.8 uA. A residual charge q moves the area by about q times the packet's length, which is 3% at ss_cold. A third run now steps by the slope of the first two where more than 0.05 fC is left.

Crossed corners
---------------

The crossed corners are in ``benches/crossings.toml`` and run by ``make crossings`` outside CI: ss at -40 C and 1.89 V with passives high (ss_cold_hv), ff at 105 C and 1.71 V with passives low (ff_hot_lv), ss_cold with passives low (ss_cold_plow), ff_hot with passives high (ff_hot_phigh), and sf and fs at -40 C and 1.71 V and at 105 C and 1.89 V. Each figure below is from one ``signoff sim benches/crossings.toml BENCH --corner NAME`` run on the schematic, with the band held from 1.8 V and 27 C of the same process.

.. list-table::
   :header-rows: 1

   * - Crossing
     - Band
     - VCO at 0.6 V (MHz)
     - VCO at 1.2 V (MHz)
     - Kvco (MHz/V)
     - vco_latch escape (ns)
     - Bias start (ns)
   * - ss_cold_hv
     - 2
     - 406.6
     - 605.8
     - 331.9
     - 13.61
     - 173.0
   * - ff_hot_lv
     - 1
     - 399.6
     - 555.4
     - 259.7
     - 16.11
     - 0
   * - ss_cold_plow
     - 0
     - 404.2
     - 574.6
     - 284.1
     - 13.77
     - 0
   * - ff_hot_phigh
     - 3
     - 394.2
     - 551.3
     - 261.8
     - 17.50
     - 0
   * - sf_cold
     - 3
     - 365.4
     - 538.3
     - 288.2
     - 16.93
     - 0
   * - sf_hot
     - 3
     - 394.5
     - 563.1
     - 280.9
     - 17.70
     - 0
   * - fs_cold
     - 1
     - 452.3
     - 639.7
     - 312.4
     - 12.31
     - 0
   * - fs_hot
     - 1
     - 417.1
     - 560.3
     - 238.7
     - 15.59
     - 0

Every locked VCO limit (475 and 525 MHz) holds at every crossing, and so does the design target of at most 465 MHz at 0.6 V and at least 535 MHz at 1.2 V, with the thinnest margins at sf_cold (538.3 MHz) and fs_cold (452.3 MHz). At sf and at ff_hot_phigh even band 3 trims below 500 MHz, so the band range has no room left at the slow crossings. Kvco falls to 238.7 MHz/V at fs_hot, below the 250 MHz/V that the loop design assumes, and stays open. The bias takes 173 ns to settle at ss_cold_hv (limit 200 ns), because its start-up device is slow at -40 C while the supply is still ramping to 1.89 V.

The core's benches at the crossings gave the figures below (``core_offset`` with the codes chosen at 1.8 V and 27 C, and ``weights`` over vctrl 0.6 to 1.2 V, each run once with ``--samples 0``). The drawn dump buffer, in the extracted core with the bias block, tracked vctrl within 1.5 to 3.8 mV with 62.6 to 71.6 degrees of margin and at least 48.3 dB of loop gain at every crossing, the least margin and gain at ff_hot_lv (``buffer``, each crossing run once by hand).

.. list-table::
   :header-rows: 1

   * - Crossing
     - Offset after trim (ps)
     - Offset untrimmed (ps)
     - Pump code
     - Sink over each source arm
   * - ss_cold_hv
     - +10.2
     - -2.0
     - 8
     - 1.9947 to 2.0036
   * - ff_hot_lv
     - +1.0
     - -16.9
     - 8
     - 1.9923 to 1.9968
   * - ss_cold_plow
     - +13.6
     - +4.8
     - 9
     - 2.0173 to 2.0267
   * - ff_hot_phigh
     - -3.7
     - -12.7
     - 8
     - 1.9947 to 2.0048
   * - sf_cold
     - +16.6
     - -42.5
     - 8
     - 1.9983 to 2.0077
   * - sf_hot
     - +0.8
     - -33.3
     - 8
     - 1.9790 to 1.9868
   * - fs_cold
     - +24.4
     - +24.4
     - 8
     - 2.0216 to 2.0295
   * - fs_hot
     - -3.3
     - -3.3
     - 8
     - 1.9920 to 2.0011

No block missed a locked row at a crossing. The whole loop was not run at the crossings.

Model against transistors
-------------------------

The ``loop`` bench runs the transistors and the model at the same block parameters, start and rotation, so each of its runs is a comparison. The table gives the six runs of ``signoff sim signoff/dulce.toml loop`` on the final circuits (schematic), with the model run again at each run's start from the parameters that the bench wrote.

.. list-table::
   :header-rows: 1

   * - Corner, preset
     - Start (UI), rotation
     - Lock, model / transistors (ns)
     - Jitter, model / transistors (ps)
     - Offset, model / transistors (ps)
   * - tt, +10 mV
     - 0.8555, 32
     - 115.0 / 246.9
     - 16.1 / 41.2
     - 77.5 / 20.5
   * - tt, -10 mV
     - 0.9961, 32
     - 117.3 / 249.1
     - 16.6 / 47.5
     - 77.4 / 14.2
   * - ss_cold, +10 mV
     - 0.8359, 0
     - 176.9 / 178.3
     - 22.4 / 58.4
     - 127.8 / 38.2
   * - ss_cold, -10 mV
     - 0.9961, 0
     - 179.4 / 183.2
     - 26.5 / 72.0
     - 132.9 / 48.6
   * - ff_hot, +10 mV
     - 0.7773, 96
     - 126.8 / 175.3
     - 17.8 / 20.6
     - 59.8 / 13.6
   * - ff_hot, -10 mV
     - 0.8359, 96
     - 128.9 / 125.5
     - 17.8 / 20.8
     - 59.8 / 13.2

The locked vctrl agrees within 1.7 mV at every corner (``vctrl_error_mv``), because it depends on the VCO's tuning curve alone. The jitter and the offset do not agree. The model's offset is 46 to 94 ps later than the transistors', and the XORs' delays, which differ between their two inputs and are not in the model, are the first suspect. The transistors ring longer after a cycle slip (see the loop dynamics above). That table is of the filter of attempt 3 and the model without the VCO's lag.

``make model-compare`` runs the transistor loop at ss_cold from five starts beside the model at the same start, with the model's parameters from the same bench's block runs (the filter of attempt 4, the lag in the model, the extracted core):

=============  ================  ==========  =================  ===========  ===============
Start, preset  Transistors (ps)  Model (ps)  Lock, transistors  Lock, model  Offset, T and M
=============  ================  ==========  =================  ===========  ===============
0.00, above    42.0              15.5        182 ns             173 ns       68 and 348 ps
0.25, below    34.0              12.7        106 ns             114 ns       70 and 350 ps
0.50, above    30.1              12.7        141 ns             185 ns       71 and 350 ps
0.75, below    30.2              16.7        185 ns             195 ns       73 and 352 ps
0.95, below    31.2              18.9        198 ns             204 ns       75 and 353 ps
=============  ================  ==========  =================  ===========  ===============

The locked vctrl agrees within 1 mV, and so does the lock time within about 40 ns, but the transistors' jitter is 12 to 27 ps higher at every start, and the model's sampling edge sits 280 ps later than the transistors'. With the extracted core the model's offset error grew from 46 to 94 ps to about 280 ps at ss_cold and 210 ps at tt, so its starts no longer map onto the transistors' and its worst start is not the transistors' worst (42.0 ps here against 33.6 ps at the ``loop`` bench's start). The cause is in the model's detector, whose delays are measured as single numbers per path and lack the XORs' input-dependent delays and the pump switches' response. That was the model before it took the detector's timing.

With the detector timing in the model (see the notes above), ``make model-compare`` runs the transistor loop at tt and ss_cold from four starts each: the model's worst start for each preset sign and two others at rotation 0. The model's parameters come from the same bench's block runs. The table is from its bench run by hand (``signoff sim benches/crossings.toml compare``) at tt and ss_cold on commit 48067db, whose circuits and benches are those of the CI runs of c86d773 and f40d982, with the extracted core and the filter, VCO and bias as schematics. The floor is the peak-to-peak deviation over the last 64 bits of the 127-bit window, and the offset is the mean sampling edge from bit centre.

=======  ========================  ==========  ===============  ===============  ===============  ==============
Corner   Start, preset, rotation   Lock (ns)   Window (ps)      Floor (ps)       Offset (ps)      Offset error
=======  ========================  ==========  ===============  ===============  ===============  ==============
tt       0.0039, below, 0          169 / 157   17.9 / 14.9      16.5 / 8.1       +15.0 / -8.6     -23.6 ps
tt       0.25, below, 0            149 / 114   19.8 / 11.0      16.7 / 8.2       +13.5 / -10.1    -23.6 ps
tt       0.75, above, 0            145 / 147   15.7 / 11.5      15.7 / 8.1       +14.5 / -9.1     -23.6 ps
tt       0.8125, above, 0          181 / 173   36.6 / 20.1      14.6 / 8.2       +11.4 / -11.5    -22.9 ps
ss_cold  0.25, below, 0            105 / 102   33.3 / 6.3       30.4 / 5.7       +70.5 / +68.5    -2.0 ps
ss_cold  0.75, above, 0            192 / 195   75.9 / 7.3       27.2 / 5.2       +60.7 / +70.2    +9.5 ps
ss_cold  0.8320, above, 32         136 / 179   50.4 / 19.3      29.1 / 5.5       +68.7 / +66.8    -1.9 ps
ss_cold  0.9570, below, 64         162 / 215   32.1 / 17.6      21.4 / 5.0       +70.7 / +68.0    -2.7 ps
=======  ========================  ==========  ===============  ===============  ===============  ==============

Each pair is transistors / model. The offset error, once 210 ps at tt and 280 ps at ss_cold, is now within 10 ps at ss_cold and 23 to 24 ps at tt, where the target is 20 ps. The floor is not met at either corner (target within 5 ps): the transistors' floor is about twice the model's at tt and four to six times at ss_cold, so some of the pattern wander is not in the model. The model's packets are taken from isolated transitions four bits apart, while in PRBS7 the packets of close transitions overlap and each XOR pulse follows the bits before it (see the cause of the pattern wander above), and the model gives every transition of one polarity the same timing. At ss_cold the window also holds a settling tail of the transistors (75.9 ps in the window against 27.2 ps in the floor), which rings longer than the model. The comparison stays open in ``signoff/pending`` as ``model_offset``, with these figures.

Mismatch
--------

Two make targets run fixed-seed mismatch samples at tt outside CI. ``make offset-mismatch`` runs the ``core_offset`` bench, which chooses the pump and delay codes at 1.8 V and 27 C and converts the net-charge null of the core to picoseconds from bit centre. Of its 20 samples, 18 gave a value, from -11.6 to +14.7 ps (mean -1.2 ps, standard deviation 5.6 ps), and the two others were stopped before they finished. ``make skew-mismatch`` runs the ``skew`` bench on the VCO with its bias and loads. Of its 20 samples, 16 finished on the VCO as it was before its latches were enlarged, with a skew between clock and clock_b from 0.2 to 10.6 ps in magnitude, and the run was not repeated on the final VCO.

The skew counts three times in the triwave, so the two spreads add up to about ±47 ps in the worst case. The loop's offset now reads 19.8, 66.9 and 15.7 ps at tt, ss_cold and ff_hot (CI run of commit 6403b55), so in that worst case the edge at ss_cold would lie about 114 ps from bit centre, beyond the 100 ps of the offset row. This is an estimate only: both spreads were taken at tt, the core's on the detector before its XOR input inverters, and neither was run again at ss_cold or on the present core. The specification's offset row is judged without mismatch, and it is met at every corner.

Leaf schematics
---------------

The 16 leaf cells were first kept as device lists from which a script wrote the schematics. They are now drawn by hand in xschem, and the lists and the script are gone. Every netlist that xschem writes from the new drawings was compared with the one written from the old schematics, cell by cell, after joining continuation lines and dropping the schematic path comment. All 16 agreed exactly in instance names, models, nodes, sizes and the order of the subcircuit pins (407 devices in all). Both circuit fault patches were redrawn on the new schematics, and each changes the same devices as before (the four segments of one bit-3 trim unit in ``pump_sink``, and the band ladder's base resistor in ``vco_tune``).

Trim procedure at the pins
--------------------------

``make trim-procedure`` runs the datasheet's procedure (``benches/trim_procedure.py`` through ``benches/trim.toml``) outside CI, at 1.8 V and 27 C of each process corner, on the extracted core, beside the benches' own searches in the same run. Step 1 runs the whole ``dulce_cdr`` with vctrl forced to 0.9 V through its test switch. Steps 2 and 3 run the core with a bench clock at the frequency that step 1 read for the band, and a 1010 pattern whose rising edges come 5 + 1/64 clock periods apart (about 206 Mb/s in band 2). A tester averages the vctrl current over millions of transitions, so its data edges meet every phase of the clock evenly. A run holds 128 transitions, so each edge is placed half a phase step from FF1's setup point of its own direction, which gives the same mean wait for the capturing edge as evenly spread phases (known-answer test in ``tests/test_trim_procedure.py``). FF1's setup point comes from two sweeps at 500 MHz at the start of the run. Each reading is the mean force current over one whole repetition of the stimulus, divided by the transition rate. The script reports the delay code with the datasheet's lock offset of 1.0 code, and with FF1's setup offset taken off instead.

The run at tt with Gear's method gave:

=====  ================================================  ==============
Code   Procedure                                         Benches
=====  ================================================  ==============
Band   2 (424.2, 473.1, 515.5 and 553.0 MHz)             2
Pump   8 (zero at 7.83)                                  7
Delay  10 (null at 9.22, plus 1.0 code)                  11
=====  ================================================  ==============

The band agrees. The pump step's difference between bands 2 and 1 moves from -0.228 fC at code 4 to +0.248 fC at code 12, 0.06 fC a code, and its zero lies at 7.83, so it rounds to the code above the benches' choice, whose sink is nearest twice the mean source at 0.9 V (2.0115 at code 7). An earlier version of this step, with PRBS7 whose 127 transitions spread unevenly over the clock period, pointed three codes high on the schematic core, and a first run of the present script with the trapezoidal rule gave the benches' code 7 (zero at 7.45).

The delay step was interpolated between codes 9 and 12, because the script takes one bracketing step only. FF1's setup time at its pins is -17.4 ps for rising data and +85.1 ps for falling data (33.8 ps mean), so by the setup offset alone the asynchronous null would lie 2.2 codes after the null in lock. It lies before it instead: the benches' null in lock is at 11.20 at pump code 7 and at 10.48 at pump code 8 (three hand runs of the delay deck at the bench's clock phase), 1.3 codes after the asynchronous null at the same pump code. In the trapezoidal run at pump code 7 the two nulls were 10.10 and 11.12, which set the datasheet's offset of 1.0 code. At the same delay code the charge of a transition with asynchronous data was 0.82 to 0.87 fC lower than with the clock at bit centre (codes 10 and 12 of that run), and a straight-line fit of the charge against each transition's wait for its capturing edge left residuals of up to 1.2 fC, high in the middle of the period and low at its ends. The charge therefore does not grow in proportion to the wait, and the mean over all phases is not the charge at the mean wait. The setup offset alone gives code 7, four codes early.

With the procedure's codes (band 2, pump 8, delay 10) the transistor loop at tt, run from the ``loop`` bench's start for the preset below, locked at 155 ns with no bit error, and its sampling edge sat 7.7 ps from bit centre with 21.9 ps of jitter, against 15.0 and 17.9 ps with the benches' codes (hand run of the CI run's ``loop_below`` deck with the codes changed). The same target at 1.8 V and 27 C of the ss and ff processes gave:

=======  =============================  ===========================  =========  ===============================
Process  Procedure (band, pump, delay)  Benches (band, pump, delay)  Pump zero  Nulls, asynchronous and in lock
=======  =============================  ===========================  =========  ===============================
tt       2, 8, 10                       2, 7, 11                     7.83       9.22 and 11.20
ss       2, 8, 10                       2, 7, 11                     7.60       9.47 and 11.22
ff       1, 7, 12                       1, 6, 12                     6.98       10.63 and 12.14
=======  =============================  ===========================  =========  ===============================

The benches' null in lock is taken at their own pump code. The band agrees at every process. The pump step lands one code above the benches' search at every process, which balances the sink against twice the mean source in steady current at 0.9 V, while the procedure balances the charge of whole transitions. A pump code one higher moves the null in lock down by about 0.7 code (tt), so the delay codes follow the pump codes. The loop was run at the procedure's codes at tt only, so the offset row at the procedure's codes is known there alone.
