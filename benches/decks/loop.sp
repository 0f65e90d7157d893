DULCE whole loop from a preset vctrl
* Rerun in the run's folder, such as build/signoff/dulce.sim.loop/spec/loop/tt/loop_above:
*   SPICE_USERINIT_DIR=../../../../spice ngspice -b loop.sp
* A start folder lies one level deeper and needs one ../ more.
* That .spiceinit sets the kit's options and puts the project's root on the sourcepath for spice/.
.include settings.sp
.include spice/dulce_cdr.spice

* The supplies, the data source and the preset of vctrl and of the filter's integrator (.ic) come
* first, from settings.sp.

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

* loop, output flip-flop and pad
xcdr vdd 0 data_in data_out clock_out delay_trim3 delay_trim2 delay_trim1 delay_trim0
+ pump_trim3 pump_trim2 pump_trim1 pump_trim0 band1 band0 vctrl_pin vctrl_test dulce_cdr
xload_out clock_out data_out 0 0 vdd_load vdd_load q_out sky130_fd_sc_hd__dfxtp_1
.options klu method=gear
cpad vctrl_pin 0 10p

* settings.sp sets run_end, and detector, the prefix of the detector's nets: xcdr.xcore.xdet_ in the
* extracted core and xcdr.xcore.xdet. in its schematic.
.control
set wr_singlescale
set wr_vecnames
save v({$detector}sample_clock) v({$detector}sample_data) v(data_out) v(xcdr.vctrl) i(vdd)
tran 2p $run_end 0 20p
wrdata loop.txt v({$detector}sample_clock) v({$detector}sample_data) v(data_out) v(xcdr.vctrl) i(vdd)
.endc
.end
