DULCE whole loop with the Hogge connection of detector and pump
* Rerun in the run's folder, such as build/signoff/dulce.sim.hogge/spec/hogge/tt/hogge:
*   SPICE_USERINIT_DIR=../../../../spice ngspice -b hogge.sp
* That .spiceinit sets the kit's options and puts the project's root on the sourcepath for spice/.
.include settings.sp
.include spice/dulce_cdr.spice

* Hogge connection: arm 3 follows XOR2, so the sink and arm 3 together weigh -1. The detector and
* pump come from their schematics, because the extracted core is one flat subcircuit.
.include spice/dulce_detector.spice
.include spice/dulce_pump.spice

.subckt dulce_core_hogge vdd vss data_in clock clock_b vctrl bias_pump bias_buffer bias_delay
+ delay_trim3 delay_trim2 delay_trim1 delay_trim0 pump_trim3 pump_trim2 pump_trim1 pump_trim0 data_out
xdet vdd vss data_in clock clock_b bias_delay delay_trim3 delay_trim2 delay_trim1 delay_trim0
+ xor1 xor1_b xor2 xor2_b xor3 xor3_b data_out dulce_detector
xpump vdd vss vctrl xor1 xor1_b xor2 xor2_b xor2 xor2_b bias_pump bias_buffer
+ pump_trim3 pump_trim2 pump_trim1 pump_trim0 dulce_pump
cxor3 xor3 vss 10f
cxor3_b xor3_b vss 10f
.ends

.subckt dulce_cdr_hogge vdd vss data_in data_out clock_out delay_trim3 delay_trim2 delay_trim1 delay_trim0
+ pump_trim3 pump_trim2 pump_trim1 pump_trim0 band1 band0 vctrl_pin vctrl_test
xbias vdd vss bias_pump bias_buffer bias_delay bias_vco dulce_bias
xcore vdd vss data_in clock clock_b vctrl bias_pump bias_buffer bias_delay
+ delay_trim3 delay_trim2 delay_trim1 delay_trim0 pump_trim3 pump_trim2 pump_trim1 pump_trim0 data_out dulce_core_hogge
xfilter vctrl vctrl_pin vctrl_test vdd vss dulce_filter
xvco vdd vss vctrl bias_vco band1 band0 clock clock_b clock_out dulce_vco
cwire_clock clock vss 20f
cwire_clock_b clock_b vss 20f
cwire_vctrl vctrl vss 30f
.ends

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
+ pump_trim3 pump_trim2 pump_trim1 pump_trim0 band1 band0 vctrl_pin vctrl_test dulce_cdr_hogge
xload_out clock_out data_out 0 0 vdd_load vdd_load q_out sky130_fd_sc_hd__dfxtp_1
.options klu method=gear
cpad vctrl_pin 0 10p

* settings.sp sets run_end, and detector to xcdr.xcore.xdet., because the detector is an instance here.
.control
set wr_singlescale
set wr_vecnames
save v({$detector}sample_clock) v({$detector}sample_data) v(data_out) v(xcdr.vctrl) i(vdd)
tran 2p $run_end 0 20p
wrdata loop.txt v({$detector}sample_clock) v({$detector}sample_data) v(data_out) v(xcdr.vctrl) i(vdd)
.endc
.end
