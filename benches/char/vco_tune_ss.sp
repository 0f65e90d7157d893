VCO tuning at ss, 1.71 V, -40 C, passives high
* Run from the project root after make netlists headers: ngspice -b benches/char/vco_tune_ss.sp
* The band is chosen at 1.8 V and 27 C of this corner and held at 1.71 V and -40 C.
* Frequencies in MHz, Kvco in MHz/V, bias_sensitivity is (df/f)/(dI/I) of bias_vco.

.include ../../build/header/ss_high.spice

.control
set vdd_corner = 1.71
set temp_corner = -40
.endc

.include vco_tune_body.sp
.end
