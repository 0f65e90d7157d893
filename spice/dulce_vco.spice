* DULCE ring VCO

.include ../build/xschem/vco_tune.spice
.include ../build/xschem/vco_stage.spice
.include ../build/xschem/vco_buffer.spice
.include ../build/xschem/vco_align.spice

.subckt dulce_vco vdd vss vctrl bias_vco band1 band0 clock clock_b clock_out

* control current
xtune vctrl bias_vco band1 band0 bias_p bias_n vdd vss vco_tune

* four stages, crossed at the wrap
xstage1 ring_b4 ring_a4 ring_a1 ring_b1 bias_p bias_n vdd vss vco_stage
xstage2 ring_a1 ring_b1 ring_a2 ring_b2 bias_p bias_n vdd vss vco_stage
xstage3 ring_a2 ring_b2 ring_a3 ring_b3 bias_p bias_n vdd vss vco_stage
xstage4 ring_a3 ring_b3 ring_a4 ring_b4 bias_p bias_n vdd vss vco_stage

* matched clock buffers, held in step at their middle nodes
xclock ring_a4 clock_mid clock vdd vss vco_buffer
xclock_b ring_b4 clock_b_mid clock_b vdd vss vco_buffer
xalign clock_mid clock_b_mid vdd vss vco_align

* output clock from the quadrature phase
* The dummy copy loads ring_b2 exactly as xout loads ring_a2, so the ring stays balanced.
xout ring_a2 out_mid clock_out vdd vss vco_buffer
xdummy ring_b2 dummy_mid dummy vdd vss vco_buffer

* estimated wiring, with the stages placed two by two
* ring nodes: 20 um of metal 2 at about 0.1 fF/um from one stage to the next
cwire_ring_a1 ring_a1 vss 2f
cwire_ring_b1 ring_b1 vss 2f
cwire_ring_a3 ring_a3 vss 2f
cwire_ring_b3 ring_b3 vss 2f

* tapped ring nodes: 20 um to the next stage and 15 um to the buffer, metal 2 at about 0.1 fF/um
cwire_ring_a2 ring_a2 vss 3.5f
cwire_ring_b2 ring_b2 vss 3.5f
cwire_ring_a4 ring_a4 vss 3.5f
cwire_ring_b4 ring_b4 vss 3.5f

* buffer middle nodes: 15 um of metal 1 to the aligner, 8 um inside the output buffers, about 0.1 fF/um
cwire_clock_mid clock_mid vss 1.5f
cwire_clock_b_mid clock_b_mid vss 1.5f
cwire_out_mid out_mid vss 0.8f
cwire_dummy_mid dummy_mid vss 0.8f

* bias rails along the four stages: 60 um of metal 2 at about 0.1 fF/um
cwire_bias_p bias_p vss 6f
cwire_bias_n bias_n vss 6f

* outputs to the block edge: 20 um for clock and clock_b, 40 um for clock_out, metal 2 at about 0.1 fF/um
cwire_clock clock vss 2f
cwire_clock_b clock_b vss 2f
cwire_clock_out clock_out vss 4f

.ends dulce_vco
