DULCE VCO frequency at a forced vctrl
* Rerun in the run's folder, such as build/signoff/dulce.sim.model/spec/model/tt/band_2_0.9:
*   SPICE_USERINIT_DIR=../../../../spice ngspice -b vco.sp
* That .spiceinit sets the kit's options and puts the project's root on the sourcepath for spice/.
.include settings.sp
.include spice/dulce_cdr.spice
.options klu method=gear

* The supply and the forced vctrl come first, from settings.sp.

* band
vband1 band1 0 {vdd*(floor(band/2) - 2*floor(band/4))}
vband0 band0 0 {vdd*(band - 2*floor(band/2))}

* VCO with its bias and the loads of its clock outputs
xbias vdd 0 bias_pump bias_buffer bias_delay bias_vco dulce_bias
xvco vdd 0 vctrl bias_vco band1 band0 clock clock_b clock_out dulce_vco
cclock clock 0 50f
cclock_b clock_b 0 50f
cclock_out clock_out 0 20f

.control
set wr_singlescale
set wr_vecnames
save v(clock_out) v(clock) v(clock_b)
tran 4p 50n 0 20p
wrdata vco.txt v(clock_out) v(clock) v(clock_b)
.endc
.end
