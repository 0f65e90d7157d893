DULCE mean vctrl current of the core with a bench clock and test data
* Rerun in the run's folder, such as build/signoff/dulce.sim.trim/spec/trim/tt/procedure_band2_pump4_delay8:
*   SPICE_USERINIT_DIR=../../../../spice ngspice -b procedure.sp
* That .spiceinit sets the kit's options and puts the project's root on the sourcepath for spice/.
.include settings.sp
.include spice/dulce_cdr.spice
.options klu method=gear

* The supply, the forced vctrl, the clock and the data come first, from settings.sp.

* trim codes, most significant bit first
vdelay_trim3 delay_trim3 0 {vdd*(floor(delay_code/8) - 2*floor(delay_code/16))}
vdelay_trim2 delay_trim2 0 {vdd*(floor(delay_code/4) - 2*floor(delay_code/8))}
vdelay_trim1 delay_trim1 0 {vdd*(floor(delay_code/2) - 2*floor(delay_code/4))}
vdelay_trim0 delay_trim0 0 {vdd*(delay_code - 2*floor(delay_code/2))}
vpump_trim3 pump_trim3 0 {vdd*(floor(pump_code/8) - 2*floor(pump_code/16))}
vpump_trim2 pump_trim2 0 {vdd*(floor(pump_code/4) - 2*floor(pump_code/8))}
vpump_trim1 pump_trim1 0 {vdd*(floor(pump_code/2) - 2*floor(pump_code/4))}
vpump_trim0 pump_trim0 0 {vdd*(pump_code - 2*floor(pump_code/2))}

.include bias.sp

xcore vdd 0 data_in clock clock_b vctrl bias_pump bias_buffer bias_delay
+ delay_trim3 delay_trim2 delay_trim1 delay_trim0 pump_trim3 pump_trim2 pump_trim1 pump_trim0 data_out dulce_core
cdata_out data_out 0 5f

* settings.sp sets detector, the prefix of the detector's nets, and the run's end and step.
.control
set wr_singlescale
set wr_vecnames
save v({$detector}sample_clock) v({$detector}sample_data) v({$detector}q1) i(vforce)
tran 2p $run_end 0 $max_step
wrdata procedure.txt v({$detector}sample_clock) v({$detector}sample_data) v({$detector}q1) i(vforce)
.endc
.end
