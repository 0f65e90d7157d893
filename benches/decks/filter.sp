DULCE loop filter admittance at 1 kHz and 2.5 MHz, its test switch off
* Rerun in the run's folder, such as build/signoff/dulce.sim.model/spec/model/tt/model_filter:
*   SPICE_USERINIT_DIR=../../../../spice ngspice -b filter.sp
* That .spiceinit sets the kit's options and puts the project's root on the sourcepath for spice/.
.include settings.sp
.include spice/dulce_cdr.spice
.options klu

* filter driven at vctrl, its pin held at the same level
vdrive vctrl 0 dc 0.9 ac 1
vpin vctrl_pin 0 0.9
vtest vctrl_test 0 0
vdd vdd 0 {vdd}
xfilter vctrl vctrl_pin vctrl_test vdd 0 dulce_filter

.control
ac lin 1 1000 1000
let low_real = real(-i(vdrive))
let low_imag = imag(-i(vdrive))
print low_real low_imag
ac lin 1 2.5e+06 2.5e+06
let mid_real = real(-i(vdrive))
let mid_imag = imag(-i(vdrive))
print mid_real mid_imag
.endc
.end
