DULCE VCO range with the band held from 1.8 V and 27 C

.include ../spice/dulce_cdr.spice
.param band=1 level=0.9 use_trim=0
.param supply={vdd + use_trim*(1.8 - vdd)}

* VCO with its bias and the loads of its clock outputs, vctrl forced
* The whole CDR at its pins gave the same frequencies within 0.5% at ten times the CPU.
vdd vdd 0 {supply}
vforce vctrl 0 {level}
vband1 band1 0 {supply*floor(band/2)}
vband0 band0 0 {supply*(band - 2*floor(band/2))}
xbias vdd 0 bias_pump bias_buffer bias_delay bias_vco dulce_bias
xvco vdd 0 vctrl bias_vco band1 band0 clock clock_b clock_out dulce_vco
cclock clock 0 50f
cclock_b clock_b 0 50f
cclock_out clock_out 0 20f

.options method=gear
.control
set wr_singlescale
set wr_vecnames
save clock_out clock clock_b

* Each run starts from the symmetric operating point and counts ten periods from 5 ns.
* The band choice reads the same ten periods, so vco_post.py can repeat it from the files.
* A 40 ps limit on the time step moves the frequencies by under 0.2% against 20 ps and
* takes a third less time.

* every band at 1.8 V, 27 C and vctrl 0.9 V, nearest 500 MHz kept
alterparam use_trim = 1
alterparam level = 0.9
set chosen = 0
set best_error = 1e12
foreach code 0 1 2 3
  alterparam band = $code
  reset
  option temp=27
  tran 4p 38n 0 40p
  wrdata trim_{$code}.txt v(clock_out)
  meas tran t_first when v(clock_out)=0.9 rise=1 td=5n
  meas tran t_last when v(clock_out)=0.9 rise=11 td=5n
  let error = abs(10/(t_last - t_first) - 500e6)
  if error < $best_error
    set best_error = "$&error"
    set chosen = $code
  end
end

* the chosen band at the corner, vctrl 0.6 and 1.2 V
alterparam use_trim = 0
alterparam band = $chosen
foreach level 0.6 1.2
  alterparam level = $level
  reset
  tran 4p 38n 0 40p
  wrdata corner_{$chosen}_{$level}.txt v(clock_out) v(clock) v(clock_b)
end
.endc
.end
