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

.ends dulce_vco
