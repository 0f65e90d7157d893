DULCE datasheet
===============

DULCE is a clock-and-data-recovery core for 500 Mb/s NRZ serial data on SKY130 1.8 V devices. It recovers a 500 MHz clock from the data, retimes the data with that clock and brings both out as CMOS signals. Its phase detector is a triwave detector. Three TSPC flip-flops and three XOR gates drive a current-steering charge pump whose arms are weighted +1, -2 and +1, so every data transition leaves a packet of charge of zero average on the control voltage. In the ideal case the recovered clock therefore does not wander with the data pattern as it does with a Hogge detector. A second-order RC filter, a four-stage differential ring VCO with a 2-bit band and a beta-multiplier bias complete the loop. The detector and the pump are drawn as one layout, and the other blocks are transistor-level schematics.

Block diagram
-------------

::

   data_in ─► input buffer ─┬──────────────► FF1 (clock) ─► q1 ─► FF2 (clock_b) ─► q2 ─► FF3 (clock) ─► q3
                            └─► delay trim ─► XOR1 ◄── q1
                                              XOR2 ◄── q1, q2
                                              XOR3 ◄── q2, q3
   XOR1 ─► source arm +I      XOR2 ─► sink arm -2I (trimmed)      XOR3 ─► source arm +I
   pump ─► vctrl ─► filter (R + C1, C2) ─► VCO (band) ─► clock, clock_b ─► flip-flops, clock_out
   vctrl ─► test switch ─► vctrl_pin      q1 ─► data_out      bias ─► pump, dump buffer, delay trim, VCO

Pins
----

=====================  =========  ==========================================================================
Pin                    Direction  Function
=====================  =========  ==========================================================================
``vdd``, ``vss``       supply     1.8 V supply and ground
``data_in``            input      NRZ data at 500 Mb/s, rail to rail
``data_out``           output     Retimed data, changes after the rising edge of the recovered clock
``clock_out``          output     Recovered clock, 500 MHz, from its own buffer on the ring
``band1``, ``band0``   input      VCO band code, static
``pump_trim3..0``      input      Sink arm trim code, static, binary weighted, about 1.3% of the sink a step
``delay_trim3..0``     input      Data-path delay trim code, static
``vctrl_test``         input      Connects vctrl to ``vctrl_pin`` when high. A weak pull-down holds it low when open
``vctrl_pin``          analog     Control voltage for test and trim, isolated from vctrl in normal use
=====================  =========  ==========================================================================

Operating conditions
--------------------

======================================  =================================================
Supply                                  1.71 to 1.89 V
Temperature                             -40 to 105 C
Data rate                               500 Mb/s
Data source                             rail to rail, 50 ohm, 100 ps edges, PRBS7 in test
Control voltage range                   0.6 to 1.2 V
Trim codes                              chosen once at 1.8 V and 27 C, then held
======================================  =================================================

Performance
-----------

The figures below come from the last CI run of the sign-off (``signoff run signoff/dulce.toml`` and ``signoff run signoff/dulce_core.toml``, commit 6403b55). The detector and pump are the extracted layout, and the filter, VCO and bias are schematics. Every transient run integrates with Gear's method. Each loop figure is the worse of two runs, one for each preset sign, from the start that gave the model's worst jitter at the corner. The corners are tt (1.8 V, 27 C), ss_cold (ss, 1.71 V, -40 C, passives high) and ff_hot (ff, 1.89 V, 105 C, passives low), with the codes chosen at 1.8 V and 27 C of each process.

==============================================  ==============  ==============  ==============  ==============
Parameter                                       Limit           tt              ss_cold         ff_hot
==============================================  ==============  ==============  ==============  ==============
Lock time from a 10 mV preset (ns)              at most 300     178.8           172.6           147.5
Bit errors in 127 bits after lock               0               0               0               0
Data-dependent jitter, peak to peak (ps)        at most 30      30.9            21.1 (63.2)     20.8
Sampling edge from bit centre, trimmed (ps)     -100 to 100     19.8            66.9            15.7
Sampling edge from bit centre, untrimmed (ps)   printed         20.3            65.3            31.6
Locked supply power (mW)                        at most 5 (tt)  3.30            2.48            4.56
Sink over each source arm, vctrl 0.6 to 1.2 V   1.90 to 2.10    1.988 to 2.026  1.997 to 2.034  1.982 to 2.015
VCO at 0.6 V, band held (MHz)                   at most 475     419.1           424.0           401.1
VCO at 1.2 V, band held (MHz)                   at least 525    604.1           588.0           569.1
Bias start after the supply passes 1.71 V (ns)  at most 200     0               0               0
==============================================  ==============  ==============  ==============  ==============

Lock time is the first sampling edge after which every sampling edge stays within 0.05 UI (100 ps) of the locked phase, the mean phase of the 127 bits from 300 ns. It counts from the start of the run, where vctrl starts at its preset and the data stays idle for 16 ns. A tighter band gives a later lock time from the same run.

The jitter limit is not met at tt, by 0.9 ps from the model's worst start, nor at ss_cold, where starts whose first sampling edges fall 18 to 84 ps after the data transitions read up to 63.2 ps with the preset above (extracted core, hand runs of the ``loop`` deck); the table gives that figure in brackets. The jitter figures come from the model's worst start for each preset sign and are not a bound: other starts can read more, for example a start whose first sampling edges fall on the detector's wrap, where the loop waits before it slips a cycle and is still ringing down in the window. At tt the preset above starts beside such a slip, and most of its 30.9 ps is the last swing of that slip, while the last 64 bits of its window read 10.7 ps. Each transition's packet of pump current still keeps a net area of up to 52% of a Hogge packet's, and its charge alternates with the polarity of the data by up to 3.2 fC, but at tt and ss_cold the floors of the last 64 bits lie within 3.0 ps of the model's from the same starts, although the model gives every transition of one polarity the same packet. The untrimmed edge is taken from the core alone at the corner, where its net charge is zero. In 20 mismatch samples at tt the sink over each source arm lies between 1.965 and 2.035. The band codes chosen were 2, 2 and 1, the pump code 7 and the delay code 8 at tt, ss_cold and ff_hot. The VCO rows at ss_cold are those of band 3, which the VCO's own bench keeps there because bands 2 and 3 lie as near 500 MHz.

Curves
------

The curves below are made by ``tools/datasheet_plots.py`` (``make datasheet-plots``) from bench output, and each names its run and its netlist in its title. They were made before every deck moved to Gear's method and before each XOR input got its own inverter, from the runs that their titles name.

.. figure:: vco_tuning.png

   Frequency of ``clock_out`` over the control voltage for each band code at the three corners (``tuning`` bench). The shaded window is 475 to 525 MHz within 0.6 to 1.2 V, which some band must cover at every corner.

.. figure:: lock_transient.png

   Lock from the model's worst start at tt, with vctrl preset 10 mV off its locked value (``loop`` bench). The lower panel gives each sampling edge's distance from an ideal 2 ns grid through the window's mean phase, and the window of 127 bits from 300 ns is marked.

.. figure:: pump_ratio.png

   Sink current over each source arm after trim, over the control voltage, at the three corners (``ratio_curve`` bench).

.. figure:: triwave_hogge.png

   Sampling-edge deviation over the window for the triwave detector and for a Hogge connection of the same loop, both started locked at tt (``hogge`` bench).

The vctrl pin
-------------

The control voltage is brought out through a transmission gate (NMOS W = 1 um, PMOS W = 2 um, both L = 0.5 um) that is off in use. ``vctrl_test`` turns it on, and a long NMOS pulls ``vctrl_test`` low when the pin is left open. With the gate off, the loop meets its rows with 10 pF on ``vctrl_pin``, which stands for a tester pad and its wiring. Force the control voltage through ``vctrl_pin`` only with ``vctrl_test`` high, and keep the force within 0.5 to 1.3 V.

Trim procedure
--------------

Choose the three codes once per part, at 1.8 V and 27 C, with ``vctrl_test`` high and the control voltage forced through ``vctrl_pin``. Hold them on the static trim pins from then on, over supply and temperature.

1. Band. Force 0.9 V on ``vctrl_pin`` and read the frequency of ``clock_out`` at each band code. Keep the band whose frequency lies nearest 500 MHz.
2. Pump. Keep 0.9 V on ``vctrl_pin`` and drive ``data_in`` with a 1010 pattern near 200 Mb/s that is not locked to ``clock_out``, so that over the averaging time the data edges meet every phase of the clock evenly. Measure the mean current that the force supplies at ``vctrl_pin`` and divide it by the transition rate, which gives the charge of one transition. Take this reading with the chosen band and with the adjacent band nearer 500 MHz, at pump codes 4 and 12. A weight error gives a charge that grows with the clock period, while the data-path delay gives one that does not, so the two readings agree at the code where the weights balance. Interpolate that code from the difference of the readings, which is linear in the code, then read the two codes on either side of it and interpolate again.
3. Delay. With the same set-up, the chosen band and the pump code of step 2, read the charge at delay codes 8 and 12 and then at the two codes on either side of the interpolated zero, and interpolate the code at which the charge is zero. Add 1.0 code to it and take the nearest code. This offset was found on the detector before each XOR input got its own inverter, and the procedure has not been simulated on the present core, so check it against the benches' codes before you rely on it. With data that is not locked to the clock, this null lies 1.0 to 1.3 codes before the null in lock (simulated on the extracted core at 1.8 V and 27 C of the tt process). FF1's setup offset, 33.8 ps as the mean of -17.4 ps for rising data and +85.1 ps for falling data, would put it 2.2 codes after the null in lock, but the pump's charge does not grow in proportion to the wait for the sampling edge, so the setup offset alone does not give the correction.

These steps were simulated at 1.8 V and 27 C of the tt process on the extracted core of that earlier detector (``make trim-procedure``) and compared with the codes that the benches choose on the blocks. The procedure chose band 2, pump code 8 and delay code 10, and the benches band 2, pump code 7 and delay code 11. The pump step's zero lies at code 7.83, and at pump code 8 the benches' own null in lock lies at delay code 10.48, so the two sets of codes are consistent with each other. With the procedure's codes the loop's sampling edge sits 7.7 ps from bit centre at tt (one ``loop`` deck run from the start of the preset below), against 15.0 ps with the benches' codes. At the ss and ff processes the procedure chose band 2, pump 8 and delay 10, and band 1, pump 7 and delay 12, against the benches' 2, 7 and 11, and 1, 6 and 12 at the time of that run. The benches now choose 1, 7 and 11 at ff, and the procedure has not been run again since. The design notes give the runs.
