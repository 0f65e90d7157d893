VCO frequency with its estimated wire loads and with twice those loads, ss, 1.71 V, -40 C
* Run from the project root after make netlists headers:
*   SPICE_USERINIT_DIR=build/signoff/dulce.sim.vco/spice ngspice -b benches/char/vco_wire.sp
* That folder holds the .spiceinit of any signoff sim run, which the models need at -40 C.
* The band is the one that the vco bench holds at ss_cold, and vctrl is at the top of the range.

.include ../../build/header/ss_high.spice
.include ../../build/header/stdcells.spice
.include ../../spice/dulce_bias.spice
.include ../../spice/dulce_vco.spice
.temp -40

vdd vdd 0 1.71
vctrl vctrl 0 1.2
vband1 band1 0 1.71
vband0 band0 0 0

* bias with diode loads on the outputs that the VCO does not use
xbias vdd 0 bias_pump bias_buffer bias_delay bias_vco dulce_bias
xload_pump bias_pump bias_pump 0 0 sky130_fd_pr__nfet_01v8 W=2 L=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xload_buffer bias_buffer bias_buffer 0 0 sky130_fd_pr__nfet_01v8 W=2 L=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xload_delay bias_delay bias_delay 0 0 sky130_fd_pr__nfet_01v8 W=2 L=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

xvco vdd 0 vctrl bias_vco band1 band0 clock clock_b clock_out dulce_vco

* 20 fF of top-level wire and about 5 fF of core clock buffer on each phase, kit flip-flop on clock_out
cclock clock 0 25f
cclock_b clock_b 0 25f
xload clock_out 0 0 0 vdd vdd load_q sky130_fd_sc_hd__dfxtp_1

.control
save clock_out

* estimated loads
tran 4p 40n 0 20p
meas tran t_first when v(clock_out)=0.855 rise=1 td=8n
meas tran t_last when v(clock_out)=0.855 rise=11 td=8n
let estimated = 10/(t_last - t_first)/1e6
set estimated = "$&estimated"
echo freq_estimated_mhz = $estimated

* twice every wire load of the block
foreach name ring_a1 ring_b1 ring_a2 ring_b2 ring_a3 ring_b3 ring_a4 ring_b4 clock_mid clock_b_mid out_mid dummy_mid bias_p bias_n clock clock_b clock_out
  let doubled = 2*@c.xvco.cwire_{$name}[capacitance]
  alter c.xvco.cwire_{$name} = $&doubled
end
tran 4p 40n 0 20p
meas tran t_first when v(clock_out)=0.855 rise=1 td=8n
meas tran t_last when v(clock_out)=0.855 rise=11 td=8n
let doubled_loads = 10/(t_last - t_first)/1e6
echo freq_doubled_mhz = $&doubled_loads
let change = 100*(doubled_loads/$estimated - 1)
echo change_percent = $&change
.endc
.end
