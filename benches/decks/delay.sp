DULCE net pump charge with the 500 MHz clock at a set phase
* Rerun in the run's folder, such as build/signoff/dulce.sim.model/spec/model/tt/delay_8:
*   SPICE_USERINIT_DIR=../../../../spice ngspice -b delay.sp
* That .spiceinit sets the kit's options and puts the project's root on the sourcepath for spice/.
.include settings.sp
.include spice/dulce_cdr.spice
.options klu method=gear

* The supply, the forced vctrl, the 500 MHz clock at its phase and the data (1100 repeated from
* 4 ns, with 100 ps edges) come first, from settings.sp.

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

* settings.sp sets detector, the prefix of the detector's nets: xcore.xdet_ in the extracted core and
* xcore.xdet. in its schematic.
.control
set wr_singlescale
set wr_vecnames
save v({$detector}sample_clock) v({$detector}sample_clock_b) v({$detector}sample_data)
+ v({$detector}data_delayed) v({$detector}q1) v({$detector}q2) v({$detector}q3) i(vforce)
tran 2p 40n 0 20p
wrdata delay.txt v({$detector}sample_clock) v({$detector}sample_clock_b) v({$detector}sample_data)
+ v({$detector}data_delayed) v({$detector}q1) v({$detector}q2) v({$detector}q3) i(vforce)
.endc
.end
