DULCE pump packets of isolated data transitions with a 500 MHz clock
* Rerun in the run's folder, such as build/signoff/dulce.sim.packet/spec/packet/tt/packet_0:
*   SPICE_USERINIT_DIR=../../../../spice ngspice -b packet.sp
* That .spiceinit sets the kit's options and puts the project's root on the sourcepath for spice/.
.include settings.sp
.include spice/dulce_cdr.spice
.options klu method=gear

* The supply, the forced vctrl, the 500 MHz clock at its phase and the data (transitions four bits
* apart, with 100 ps edges from 50 ohm) come first, from settings.sp.

* trim codes, most significant bit first
vdelay_trim3 delay_trim3 0 {vdd*(floor(delay_code/8) - 2*floor(delay_code/16))}
vdelay_trim2 delay_trim2 0 {vdd*(floor(delay_code/4) - 2*floor(delay_code/8))}
vdelay_trim1 delay_trim1 0 {vdd*(floor(delay_code/2) - 2*floor(delay_code/4))}
vdelay_trim0 delay_trim0 0 {vdd*(delay_code - 2*floor(delay_code/2))}
vpump_trim3 pump_trim3 0 {vdd*(floor(pump_code/8) - 2*floor(pump_code/16))}
vpump_trim2 pump_trim2 0 {vdd*(floor(pump_code/4) - 2*floor(pump_code/8))}
vpump_trim1 pump_trim1 0 {vdd*(floor(pump_code/2) - 2*floor(pump_code/4))}
vpump_trim0 pump_trim0 0 {vdd*(pump_code - 2*floor(pump_code/2))}

* Bias: bias.sp is a copy of bias_block.sp.
.include bias.sp

xcore vdd 0 data_in clock clock_b vctrl bias_pump bias_buffer bias_delay
+ delay_trim3 delay_trim2 delay_trim1 delay_trim0 pump_trim3 pump_trim2 pump_trim1 pump_trim0 data_out dulce_core
cdata_out data_out 0 5f

* settings.sp sets run_end, detector (the prefix of the detector's nets, xcore.xdet_ extracted and
* xcore.xdet. from the schematic) and pump (xcore.xpump_ or xcore.xpump.).
.control
set wr_singlescale
set wr_vecnames
save v(clock) v(clock_b) v({$detector}sample_clock) v({$detector}sample_clock_b) v({$detector}sample_data)
+ v({$detector}data_delayed) v({$detector}q1) v({$detector}q2) v({$detector}q3)
+ v(xcore.xor1) v(xcore.xor1_b) v(xcore.xor2) v(xcore.xor2_b) v(xcore.xor3) v(xcore.xor3_b)
+ v({$pump}xarm1_nsteer) v({$pump}xarm3_nsteer) v({$pump}xsink_nsteer)
+ v({$pump}vbp) v({$pump}vbpc) v({$pump}vbnc) v(bias_pump) i(vforce)
tran 2p $run_end 0 20p
wrdata packet.txt v(clock) v(clock_b) v({$detector}sample_clock) v({$detector}sample_clock_b) v({$detector}sample_data)
+ v({$detector}data_delayed) v({$detector}q1) v({$detector}q2) v({$detector}q3)
+ v(xcore.xor1) v(xcore.xor1_b) v(xcore.xor2) v(xcore.xor2_b) v(xcore.xor3) v(xcore.xor3_b)
+ v({$pump}xarm1_nsteer) v({$pump}xarm3_nsteer) v({$pump}xsink_nsteer)
+ v({$pump}vbp) v({$pump}vbpc) v({$pump}vbnc) v(bias_pump) i(vforce)
.endc
.end
