DULCE clock_out at the pins with vctrl forced through the test switch
* Rerun in the run's folder, such as build/signoff/dulce.sim.trim/spec/trim/tt/procedure_band_2:
*   SPICE_USERINIT_DIR=../../../../spice ngspice -b procedure_band.sp
* That .spiceinit sets the kit's options and puts the project's root on the sourcepath for spice/.
.include settings.sp
.include spice/dulce_cdr.spice
.options klu method=gear

* The supply comes first, from settings.sp.

* test switch on, vctrl forced at its pin, data idle
vtest vctrl_test 0 {vdd}
vforce vctrl_pin 0 0.9
vdata data_in 0 0

* trim codes, most significant bit first
vdelay_trim3 delay_trim3 0 {vdd*(floor(delay_code/8) - 2*floor(delay_code/16))}
vdelay_trim2 delay_trim2 0 {vdd*(floor(delay_code/4) - 2*floor(delay_code/8))}
vdelay_trim1 delay_trim1 0 {vdd*(floor(delay_code/2) - 2*floor(delay_code/4))}
vdelay_trim0 delay_trim0 0 {vdd*(delay_code - 2*floor(delay_code/2))}
vpump_trim3 pump_trim3 0 {vdd*(floor(pump_code/8) - 2*floor(pump_code/16))}
vpump_trim2 pump_trim2 0 {vdd*(floor(pump_code/4) - 2*floor(pump_code/8))}
vpump_trim1 pump_trim1 0 {vdd*(floor(pump_code/2) - 2*floor(pump_code/4))}
vpump_trim0 pump_trim0 0 {vdd*(pump_code - 2*floor(pump_code/2))}
vband1 band1 0 {vdd*(floor(band/2) - 2*floor(band/4))}
vband0 band0 0 {vdd*(band - 2*floor(band/2))}

xcdr vdd 0 data_in data_out clock_out delay_trim3 delay_trim2 delay_trim1 delay_trim0
+ pump_trim3 pump_trim2 pump_trim1 pump_trim0 band1 band0 vctrl_pin vctrl_test dulce_cdr
cclock_out clock_out 0 20f
cdata_out data_out 0 20f

.control
set wr_singlescale
set wr_vecnames
save v(clock_out)
tran 4p 50n 0 20p
wrdata procedure_band.txt v(clock_out)
.endc
.end
