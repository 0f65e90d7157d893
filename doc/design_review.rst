Design review
=============

The plan of DULCE was reviewed before design work by reading and by arithmetic on small models of the ideal loop. No circuit was simulated in the review. Each finding below was then taken into the plan or the benches, and the last column names the test or the run that now covers it. A second reading of the plan gave the cases S1 to S5.

First review
------------

.. list-table::
   :header-rows: 1
   :widths: 5 40 10 30 25

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - A jitter window that opens while the loop still settles reads the settling tail as jitter (35 ps at tt, 55 ps with the loop gain 40% low, in a loop of ideal blocks).
     - serious
     - The loop gain and filter must settle within the lock limit. The window itself is set by S2 below.
     - ``loop`` at every corner; ``test_settling_before_the_window_stays_out_of_the_jitter``.
   * - R2
     - The tail of each packet through R and C1 was left out of the jitter estimate, which then rose to 23 ps with I·Kvco at 1.6 times nominal.
     - serious
     - C2 of 1.5 pF and R of 12 kohm, giving 48 degrees of phase margin.
     - ``jitter`` at ff_hot.
   * - R3
     - A pump code found by nulling the mean current under asynchronous data absorbs the timing offset into the sink weight (1% per 20 ps).
     - serious
     - The pump code comes from the arm currents alone, then the delay code.
     - ``weights`` at every corner and in 20 mismatch samples; ``offset``; the ``loop`` bench prints its codes.
   * - R4
     - A strong-inversion beta multiplier moves the loop gain and the ring frequency too far over corners.
     - serious
     - The bias runs in weak inversion (current near T/R), and the loop gain and ring spreads are budgeted.
     - ``lock_time``, ``jitter``, ``vco_low`` and ``vco_high`` at ss_cold and ff_hot.
   * - R5
     - One input pair in the dump buffer cannot follow vctrl from 0.6 to 1.2 V at 1.71 V and ss_cold, and a starved input stage can show a good phase margin while not working.
     - serious
     - Complementary or low-threshold input pair. The ``buffer`` bench gives no value where the DC loop gain is below 40 dB and prints the tracking error.
     - ``buffer_margin`` at ss_cold; ``weights`` at 0.6 and 1.2 V.
   * - R6
     - A start-up bench that compares outputs with their own final values passes a bias stuck at zero.
     - serious
     - Outputs are compared with a second bias on a steady supply whose start is forced, and no value is given if they never arrive.
     - ``bias_start`` at every corner; ``test_bias_that_never_starts_gives_no_value``.
   * - R7
     - A ring with a stable common-mode state reads 0 MHz, which passes a maximum.
     - serious
     - Latches sized so that the common-mode state has no solution, runs from the symmetric state, and at least ten cycles for a frequency.
     - ``vco_low`` and ``vco_high`` at every corner; ``test_flat_waveform_has_no_frequency``.
   * - R8
     - The offset budget left out the pump ratio's change over vctrl.
     - moderate
     - Weight drift held to 1% in all, total offset budget 83 ps.
     - ``offset`` at every corner.
   * - R9
     - Trim searches that average asynchronous data take 20 to 40 minutes of simulation each.
     - moderate
     - Direct trims of a few tens of nanoseconds a code, and the loop bench's CPU time printed as a figure.
     - The CI log's run times; ``loop`` prints ``cpu_s``.

Second review
-------------

.. list-table::
   :header-rows: 1
   :widths: 5 40 10 30 25

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - S1
     - A part keeps the band chosen at 1.8 V and 27 C, but a bench that tries every band at each corner passes a VCO that drifts out of range at a held band.
     - serious
     - The ``vco`` bench and the trim of the ``loop`` bench choose the band at 1.8 V and 27 C of the same process corner, then hold it at the corner's supply and temperature.
     - ``vco_low`` and ``vco_high`` at every corner.
   * - S2
     - A jitter and error window that opens at 600 ns leaves out the bits between the lock limit and 600 ns, where the specification asks for the 127 bits that follow lock.
     - serious
     - The window holds the 127 bits from 300 ns, the lock limit. Lock is still judged against the window's mean phase.
     - ``jitter``, ``bit_errors`` and ``lock_time`` at every corner.
   * - S3
     - The production pump step with link-rate data gives a wrong code when a band runs below 500 MHz, because some bits are then never sampled.
     - serious
     - The datasheet's procedure must use asynchronous test data well below the lowest VCO frequency (near 200 Mb/s).
     - Not built yet: the datasheet and its pin-level procedure run.
   * - S4
     - Nulling the mean current with asynchronous data sets the delay to the clock-to-Q plus the flip-flop's setup time, so a part trimmed by the datasheet samples late by the setup time.
     - serious
     - The datasheet's delay step must be corrected by the simulated setup offset, and the offset row taken at the code of the pin-level procedure.
     - Not built yet: the datasheet and its pin-level procedure run.
   * - S5
     - The vctrl test pad adds several picofarads in parallel with C2, which cuts the phase margin and can push lock past 300 ns.
     - serious
     - A switch between vctrl and its pin, off in use, or a stated maximum pin capacitance included in the loop bench.
     - Open, listed in ``signoff/pending``.

Review of the first cut
-----------------------

The first cut was run whole on a clean clone, and its loop decks were rerun by hand from other starts and read as waveforms. The cases C1 to C6 below came from that run. The reworked loop was then given, with the specification, to a reviewer who had no part in it and whose only task was to break it with worked cases. Those cases are L1 onward.

.. list-table::
   :header-rows: 1
   :widths: 5 40 10 30 25

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - C1
     - From starts 0.05 UI either side of the bench's own, with the preset 10 mV above or below the locked value, ss_cold read 38.6 and 32.2 ps over the 127 bits from 300 ns, and ff_hot up to 29.1 ps. The last 64 bits read 9 to 14 ps, so the loop was still settling.
     - serious
     - The filter became 16 kohm, 4 pF and 1.2 pF, and later 12 kohm, 6 pF and 1 pF (cases V1 to V5), with the pump and Kvco unchanged (see the loop dynamics in the design notes). The ``model`` bench sweeps 32 starts with both preset signs, and the ``loop`` bench runs the transistors from the model's worst start for each sign and prints the worse figures. With the last filter the extracted core still reads 37.0 ps at tt and 33.6 ps at ss_cold from those starts, so the jitter row stays in ``signoff/pending``.
     - ``loop`` at every corner from the model's worst starts; ``make model-compare``.
   * - C2
     - No wire capacitance inside the blocks. 2 fF on each ring node dropped the held band at ss_cold and 1.2 V from 526.8 to 395.5 MHz.
     - serious
     - Estimated wire loads on every longer net of the VCO and the core, and a ring sized so that its wiring moves the frequency little.
     - ``vco_low``, ``vco_high`` and the ``loop`` rows with the loads in.
   * - C3
     - After trim the offset drifted from -11 ps at tt to +44 ps at ss_cold and -43 ps at ff_hot, and the trim range was off centre.
     - moderate
     - The drift came mostly from the XORs' output skew (about 45 ps) and the sink trim units' temperature drift (about 25 ps), not from the delay line, which tracked the clock-to-Q within 7.4 ps. XOR1 and XOR3 take their inputs the other way round, the trim units are L = 2 um segments, and the null at tt sits at code 1001. A replica of the flip-flop's output stage added 66 to 79 ps and was not used. The loop's offset after trim is 20.5, 48.6 and 13.6 ps at tt, ss_cold and ff_hot.
     - ``offset`` at every corner; the ``core_offset`` bench at the crossings; ``make offset-mismatch``.
   * - C4
     - The untrimmed offset was computed from the core at 1.8 V and 27 C, not at the corner.
     - moderate
     - The ``loop`` bench runs a third loop at codes 1000 and the corner's supply and temperature, and takes its offset as the offset row does.
     - ``offset_untrimmed`` at every corner.
   * - C5
     - With an arm on, the dump node sat 47 to 64 mV from vctrl.
     - moderate
     - A slow integrating path in the dump buffer. The dump node now sits within 1.9, 2.4 and 3.4 mV of vctrl at tt, ss_cold and ff_hot with at least 66 degrees of margin.
     - ``buffer`` at every corner, which prints ``tracking_mv``.
   * - C6
     - CI took 118 CPU-minutes, and a later machine may have 2 cores with a 120-minute limit.
     - serious
     - Cheaper trim searches, the band chosen on the VCO alone, KLU in every bench deck, the start sweeps on the model, and the CPU time printed at the end of ``.ci/run``. The bench's own work grew as well (two worst-start loops and an untrimmed loop at each corner, the model and its faults), and the last run took 162.5 CPU-minutes in 36 minutes on a loaded 8-core machine, over the budget of 150, so this stays open in ``signoff/pending``.
     - The last line of ``.ci/run``.
   * - L1
     - The worst window jitter of the ideal loop does not change smoothly with the loop gain. On a grid of 0.02 in gain, with the kit's slow passives (R 9% and C 12% high), it peaks at 31 ps near 0.76 times nominal, between the gains that the design table used. The excess is settling that remains at 300 ns.
     - serious
     - The filter is chosen on the real-number model with the block parameters of each corner, over starts, both presets and four rotations of the sequence, and C2 was lowered from 1.2 to 1 pF for damping. The VCO's gain is flatter over corners, which narrows the loop-gain spread. The smooth grid itself is not run in CI, and the design target of 20 ps stays a target.
     - ``loop`` at every corner from the model's worst start and rotation.
   * - L2
     - The sequence always started from the same PRBS7 state. Over all 127 rotations at ss_cold the ideal loop reached 32.3 ps and locked as late as 245 ns.
     - serious
     - The data source takes a rotation. The ``loop`` bench sweeps 32 starts, both presets and the rotations 0, 32, 64 and 96 on the model, refines the worst start, and runs the transistors there.
     - ``loop`` at every corner; ``test_data_source_rotates_and_waits_for_the_lead``; ``test_rotation_and_lead_move_the_sequence_as_the_transistor_source_does``.
   * - L3
     - The design table assumed R 10% and C 5% off at the corners, while the kit gives R x1.089 and C x1.124 at ss_cold and R x0.906 and C x0.882 at ff_hot, and the notes quoted the damping at the wrong pairings.
     - moderate
     - The model takes R, C1 and C2 from a run of the filter at each corner, and the notes give the kit's values.
     - The model's parameter runs in the ``loop`` and ``model`` benches.
   * - L4
     - Errors in the packet's shape add jitter that no trim removes. With clock_b 15 ps early the settled jitter at ff_hot rises from 15.0 to 23.0 ps, and a sink ratio of 1.93 gives 24.1 ps.
     - serious
     - The skew between clock and clock_b is brought toward 5 ps at every corner, and the sink ratio is trimmed to within one step (about 1.3%) of 2.00. These terms are measured on the transistors in the ``loop`` bench, not budgeted separately.
     - ``jitter`` at every corner; the ``skew`` bench and ``make skew-mismatch``; ``pump_ratio``.
   * - L5
     - vctrl_test drove the switch gate with nothing to hold it, so a pin left open could float on and put the 10 pF pad beside C2, where the ideal loop no longer locks.
     - moderate
     - A weak pull-down holds vctrl_test low inside ``dulce_filter``, and the ``loop`` bench leaves the pin open with the pad on vctrl_pin.
     - ``loop`` at every corner with the pin open; a DC run at ff_hot with the pin open gave 0 V on the gate.
   * - L6
     - The notes said that C2 keeps the packet's first segment small, while a smaller C2 makes the ripple larger, and the C1 to C2 ratio caps the phase margin near 39 degrees.
     - minor
     - The notes are corrected.
     - None needed.

Review of the loop with the VCO's lag
-------------------------------------

The filter of 12 kohm, 6 pF and 1 pF and the model with the VCO's lag were given, with the specification and the loop's section of the design notes, to a reviewer who had no part in them. The reviewer ran the real-number model and small calculations only, and no transistor simulation. The cases V1 to V5 are that review's.

.. list-table::
   :header-rows: 1
   :widths: 5 40 10 30 25

   * - Case
     - Failing case
     - Severity
     - Fix or reason
     - Covered by
   * - V1
     - At two crossings, built from the nearest corner's block values with the arm current scaled by the bias resistor and the filter at the other passive corner, the model's worst start reads 31.0 ps (ff, 105 C, passives high, lock 163 ns) and 32.0 ps (ss, -40 C, passives low, lock 245 ns). The slowest mode decays at 1.5e7 and 1.7e7 per second there, slower than the notes claimed for the corners.
     - serious
     - No filter was found that passes both crossings with this spread of loop gain. The ``model`` bench run at the two crossings with their own block parameters read 39.9 ps at ff_hot_phigh and 24.8 ps at ss_cold_plow. The case stays open in ``signoff/pending`` as the project's own item ``loop_crossings``, and the transistor loop was not run at the crossings.
     - The ``model`` bench at the crossings ff_hot_phigh and ss_cold_plow (``benches/crossings.toml``), run outside CI.
   * - V2
     - At ss_cold the model's worst start reads 34.1 ps with the arm currents 10% low, against 21.6 ps at the measured current, and the local Kvco differs from the band average by 8%.
     - serious
     - The loop gain's spread over corners follows the bias (T/R) and is the root of V1 and V2. A pump reference that does not follow T/R was not attempted. The transistors at ss_cold, which carry their own gain, are the judge of the row.
     - ``loop`` at ss_cold on the extracted core.
   * - V3
     - At the transistor runs' own starts, the model with the lag read 17.2 to 24.7 ps at tt and 40.3 to 49.7 ps at ss_cold, against 41.2 to 72.0 ps on the transistors, and locked 80 ns sooner at tt.
     - moderate
     - Part of the gap was the bench. The start-phase run idled the data at 0 V while the loop run idled at the level of the sequence's first bit, so at rotation 96 and in the untrimmed run the VCO started from another state and the transistors did not start where the model did. Both runs now idle at the same level, and the start-phase run gives the loop run's first edges exactly (checked at tt). A gap remains after a cycle slip, where the transistors recover 15 to 20 ns later than the model.
     - ``loop`` at every corner, with the model's figures at the same start printed beside the transistors'; ``make model-compare``.
   * - V4
     - The model's worst starts read 22.4 and 21.6 ps at tt and ss_cold, above the design target of 20 ps, and ss_cold locks in 213 ns against the target of 200 ns.
     - minor
     - Accepted. The targets are the project's margin, and the row's limits are 30 ps and 300 ns.
     - ``loop`` at every corner.
   * - V5
     - The settled ripple figures in the notes (17, 11 and 23 ps) belonged to the previous filter.
     - minor
     - The notes give 14.3, 10.0 and 18.2 ps for this filter.
     - None needed.

Review of the drawn core
------------------------

The drawn core, the model and the datasheet were run whole on a clean clone, the six loop waveforms were measured again with code of the review's own (agreeing within 0.01 ps), and the model was run with its block parameters changed one at a time. The cases D1 to D6 are that review's, and D7 was found later by a run of the drawn buffer. That review found the cause of the jitter in the drawn detector's timing, not in the loop filter, so these fixes measure that timing and teach it to the model before the detector is changed.

.. list-table::
   :header-rows: 1
   :widths: 5 40 10 30 25

   * - Case
     - Failing case
     - Severity
     - Fix or reason
     - Covered by
   * - D1
     - FF2's clock-to-Q on the extracted core is 285/222 ps (rising/falling) against FF1's 231/206 at tt, and 370/264 against 297/253 at ss_cold. An FF2 late by δ widens XOR2 by δ and narrows XOR3 by δ, the delay trim then widens XOR1 by 3δ, and each packet keeps an area of about 3·T·δ·I, up to a third of a Hogge packet. The loop wanders with the data (36.6 ps at tt, 41.3 ps at ss_cold, a floor of 23 to 35 ps in the last 64 bits at ss_cold), and the model with matched flip-flops reads 17.5, 20.0 and 11.8 ps.
     - serious
     - The packet's area is now measured at the pump on the extracted core alone, with the flip-flops' clock-to-Q from the core's clock pins, and the clock_b skew is printed from the VCO. The detector itself is changed in later work. The area rows are open in ``signoff/pending`` with their figures.
     - ``packet`` bench rows ``packet_area``, ``packet_charge`` and ``packet_steering``; ``vco`` bench row ``vco_skew``.
   * - D2
     - q2 reaches both of its XORs on input b, while q1 and q3 arrive on input a, so each XOR's delay from b against a weighs as much as δ, and an edge on b reaches y and y_b up to 80 ps apart. The model had ideal XORs, its sampling edge sat 210 ps (tt) and 280 ps (ss_cold) from the transistors', and at the starts of ``make model-compare`` it read 12.7 to 18.9 ps where the transistors read 30.1 to 42.0 ps.
     - serious
     - The model takes each XOR's delay from each input for rising and falling inputs, each arm's current turn-on and turn-off at the pump, the clock buffers and the VCO's clock_b skew, all from one packet run of the core at the corner, and the ``packet`` bench prints the model's charge and area beside the transistors'.
     - ``packet`` bench, model against transistors; ``make model-compare`` at tt and ss_cold.
   * - D3
     - y and y_b cross at vdd/2 while the source switches' common source sits near 1.03 V, so both PMOS switches of an arm are off for 60 to 140 ps at each edge, the steering node jumps by 230 to 290 mV and the pump's bias lines are still 9 to 19 mV off 2 ns after a transition.
     - serious
     - Measured here, mended with the detector's drive in later work. The ``packet`` bench prints each steering node's largest excursion and each bias line's error one bit after the packet.
     - ``packet`` bench row ``packet_steering``.
   * - D4
     - In a CI run the ``loop`` bench's model sweep at ss_cold had a start that never locked (0.8047 UI, rotation 96, preset 10 mV below), printed as nan, while the transistors locked there at 175 ns. The ``model`` bench, with rotation 0 alone, hid it.
     - serious
     - The ``loop`` bench counts every start of its whole sweep (every rotation, both presets and the refined starts) that locks later than 300 ns or never, and a start that cannot be measured counts as one. A start that never locks is the worst start of its preset, so the transistors are run there.
     - ``loop`` bench row ``lock_every_start``; ``tests/test_sweep.py``.
   * - D5
     - A run store under ``build/spice_runs`` handed ngspice runs from one bench to another, against the rule that benches share no results and write no cache.
     - serious
     - The store and its tests are removed, the ``model`` bench is merged into the ``loop`` bench (which prints the model's acquisition), and the untrimmed offset comes from a short run of the core alone at the corner with codes 1000 instead of a third whole loop.
     - The CPU time printed at the end of ``.ci/run``; ``test_a_repeated_run_simulates_again``.
   * - D6
     - The design notes gave a damping of 0.9 from the formula that leaves out C2. With C2 and the VCO's lag the phase margin is about 42 degrees, which is what the transistors' ringing shows. A study of 89 filters on the model gained at most 2 ps.
     - moderate
     - The filter stays, and the notes give the phase margin and the damping that goes with it.
     - The loop dynamics in the design notes.
   * - D7
     - The drawn dump buffer had 49.9 degrees of phase margin at ff_hot (limit 60), from 65 to 69 fF of wiring on its diode-load nodes.
     - serious
     - Load-node spines moved over the rows.
     - ``buffer`` bench on the extracted core, row ``buffer_margin``.
   * - D8
     - Jitter at ss_cold read as met, from the model's worst start only; starts beside the detector's wrap reach 63.2 ps.
     - serious
     - Documents and pending row give it.
     - Hand runs of the ``loop`` deck at ss_cold.
