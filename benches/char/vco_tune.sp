VCO tuning at tt, 1.8 V, 27 C
* Run from the project root after make netlists headers: ngspice -b benches/char/vco_tune.sp
* The process corners are vco_tune_ss.sp and vco_tune_ff.sp.
* Frequencies in MHz, Kvco in MHz/V, bias_sensitivity is (df/f)/(dI/I) of bias_vco.

.include ../../build/header/tt.spice

.control
set vdd_corner = 1.8
set temp_corner = 27
.endc

.include vco_tune_body.sp
.end
