DULCE VCO range with the band held from 1.8 V and 27 C

.include ../spice/dulce_cdr.spice
.param band=1 level=0.9 use_trim=0
.param supply={vdd + use_trim*(1.8 - vdd)}

* whole CDR with vctrl forced and idle data
vdd vdd 0 {supply}
vload vdd_load 0 {supply}
vforce vctrl_pin 0 {level}
vtest vctrl_test 0 {supply}
vdata data_in 0 0
vdelay3 delay_trim3 0 {supply}
vdelay2 delay_trim2 0 0
vdelay1 delay_trim1 0 0
vdelay0 delay_trim0 0 0
vpump3 pump_trim3 0 {supply}
vpump2 pump_trim2 0 0
vpump1 pump_trim1 0 0
vpump0 pump_trim0 0 0
vband1 band1 0 {supply*floor(band/2)}
vband0 band0 0 {supply*(band - 2*floor(band/2))}
xcdr vdd 0 data_in data_out clock_out delay_trim3 delay_trim2 delay_trim1 delay_trim0
+ pump_trim3 pump_trim2 pump_trim1 pump_trim0 band1 band0 vctrl_pin vctrl_test dulce_cdr
xload clock_out data_out 0 0 vdd_load vdd_load q_out sky130_fd_sc_hd__dfxtp_1

.control
set wr_singlescale
set wr_vecnames
save clock_out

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
  wrdata corner_{$chosen}_{$level}.txt v(clock_out)
end
.endc
.end
