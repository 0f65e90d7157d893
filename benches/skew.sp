DULCE clock and clock_b skew at the VCO outputs

.include ../spice/dulce_cdr.spice

* whole CDR with vctrl forced near its locked value at tt, band 1
vdd vdd 0 {vdd}
vload vdd_load 0 {vdd}
vforce vctrl_pin 0 0.9
vtest vctrl_test 0 {vdd}
vdata data_in 0 0
vdelay3 delay_trim3 0 {vdd}
vdelay2 delay_trim2 0 0
vdelay1 delay_trim1 0 0
vdelay0 delay_trim0 0 0
vpump3 pump_trim3 0 {vdd}
vpump2 pump_trim2 0 0
vpump1 pump_trim1 0 0
vpump0 pump_trim0 0 0
vband1 band1 0 0
vband0 band0 0 {vdd}
xcdr vdd 0 data_in data_out clock_out delay_trim3 delay_trim2 delay_trim1 delay_trim0
+ pump_trim3 pump_trim2 pump_trim1 pump_trim0 band1 band0 vctrl_pin vctrl_test dulce_cdr
xload clock_out data_out 0 0 vdd_load vdd_load q_out sky130_fd_sc_hd__dfxtp_1

.options method=gear
.control
set wr_singlescale
set wr_vecnames
save xcdr.clock xcdr.clock_b
tran 4p 28n 0 20p
wrdata skew.txt v(xcdr.clock) v(xcdr.clock_b)
.endc
.end
