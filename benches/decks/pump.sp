DULCE pump arm currents into a forced vctrl
* Rerun in the run's folder, such as build/signoff/dulce.sim.weights/spec/weights/tt/pump_8_0.9:
*   SPICE_USERINIT_DIR=../../../../spice ngspice -b pump.sp
* That .spiceinit sets the kit's options and puts the project's root on the sourcepath for spice/.
.include settings.sp
.include spice/dulce_cdr.spice
.options klu method=gear

* The supply and the forced vctrl come first, from settings.sp.

* 50 MHz clock, and one data transition at its first falling edge
vclock_source clock_source 0 pulse(0 {vdd} 0 50p 50p 9.95n 20n)
rclock clock_source clock 50
vclock_b_source clock_b_source 0 pulse({vdd} 0 0 50p 50p 9.95n 20n)
rclock_b clock_b_source clock_b 50
vdata_source data_source 0 pwl(0 0 10n 0 10.1n {vdd})
rdata data_source data_in 50

* trim codes, most significant bit first
vdelay_trim3 delay_trim3 0 {vdd*(floor(delay_code/8) - 2*floor(delay_code/16))}
vdelay_trim2 delay_trim2 0 {vdd*(floor(delay_code/4) - 2*floor(delay_code/8))}
vdelay_trim1 delay_trim1 0 {vdd*(floor(delay_code/2) - 2*floor(delay_code/4))}
vdelay_trim0 delay_trim0 0 {vdd*(delay_code - 2*floor(delay_code/2))}
vpump_trim3 pump_trim3 0 {vdd*(floor(pump_code/8) - 2*floor(pump_code/16))}
vpump_trim2 pump_trim2 0 {vdd*(floor(pump_code/4) - 2*floor(pump_code/8))}
vpump_trim1 pump_trim1 0 {vdd*(floor(pump_code/2) - 2*floor(pump_code/4))}
vpump_trim0 pump_trim0 0 {vdd*(pump_code - 2*floor(pump_code/2))}

* Bias: bias.sp is a copy of bias_block.sp, or of bias_sources.sp for the core bench.
.include bias.sp

xcore vdd 0 data_in clock clock_b vctrl bias_pump bias_buffer bias_delay
+ delay_trim3 delay_trim2 delay_trim1 delay_trim0 pump_trim3 pump_trim2 pump_trim1 pump_trim0 data_out dulce_core
cdata_out data_out 0 5f

.control
set wr_singlescale
set wr_vecnames
save i(vforce)
tran 5p 40n 0 100p
wrdata pump.txt i(vforce)
.endc
.end
