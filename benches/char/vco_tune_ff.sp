VCO tuning at ff, 1.89 V, 105 C, passives low
* Run from the project root after make netlists headers: ngspice -b benches/char/vco_tune_ff.sp
* The band is chosen at 1.8 V and 27 C of this corner and held at 1.89 V and 105 C.
* Frequencies in MHz, Kvco in MHz/V, bias_sensitivity is (df/f)/(dI/I) of bias_vco.

.include ../../build/header/ff_low.spice

.control
set vdd_corner = 1.89
set temp_corner = 105
.endc

.include vco_tune_body.sp
.end
