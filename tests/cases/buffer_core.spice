* Small stand-in for the extracted core, with the buffer's input pairs as Magic writes them
.subckt dulce_core vdd vss data_in clock clock_b vctrl bias_pump bias_buffer bias_delay
+ pump_trim0 data_out
X0 xpump_xbuffer_loada vctrl xpump_xbuffer_tailn vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.5
X1 xpump_xbuffer_loadb xpump_dump xpump_xbuffer_tailn vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.5
X2 xpump_xbuffer_tailn xpump_dump xpump_xbuffer_loadb vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.5
X3 xpump_xbuffer_tailp vctrl xpump_xbuffer_loadd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=0.5
X4 xpump_xbuffer_loade xpump_dump xpump_xbuffer_tailp vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=0.5
X5 xpump_xbuffer_tailp xpump_dump xpump_xbuffer_loade vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=0.5
X6 xpump_xbuffer_hold xpump_dump vss vss sky130_fd_pr__nfet_01v8 w=1 l=2
X7 xpump_dump xor2_b xpump_xsink_nsteer vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15
X8 xpump_xsink_nsteer xor2 vctrl vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15
X9 xpump_xarm1_nsteer xor1 vctrl vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35
X10 xpump_xarm1_nsteer xor1_b xpump_dump vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35
X11 xpump_xarm3_nsteer xor3 vctrl vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35
X12 xpump_xarm3_nsteer xor3_b xpump_dump vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35
Cw0 xpump_dump vss 3e-13
.ends dulce_core
.subckt dulce_bias vdd vss bias_pump bias_buffer bias_delay bias_vco
.ends dulce_bias
