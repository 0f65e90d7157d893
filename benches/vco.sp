DULCE VCO range with the band held from 1.8 V and 27 C

.include ../spice/dulce_cdr.spice
.param band=0 level=0.9 use_trim=0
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

* every band at the corner
foreach band 0 1 2 3
  foreach level 0.6 1.2
    alterparam band = $band
    alterparam level = $level
    reset
    tran 4p 50n 0 20p
    wrdata corner_{$band}_{$level}.txt v(clock_out)
  end
end

* band choice at 1.8 V and 27 C
* The temperature is set after each reset, because reset restores the corner's.
alterparam use_trim = 1
foreach band 0 1 2 3
  alterparam band = $band
  alterparam level = 0.9
  reset
  option temp=27
  tran 4p 50n 0 20p
  wrdata trim_{$band}.txt v(clock_out)
end
.endc
.end
