DULCE bias start-up on a 1 us supply ramp

* bias on the ramp, each output into a diode load as in the blocks
xbias vdd 0 pump buffer delay vco dulce_bias
vpump pump pump_load 0
vbuffer buffer buffer_load 0
vdelay delay delay_load 0
vvco vco vco_load 0
xload_pump pump_load pump_load 0 0 sky130_fd_pr__nfet_01v8 W=2 L=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xload_buffer buffer_load buffer_load 0 0 sky130_fd_pr__nfet_01v8 W=2 L=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xload_delay delay_load delay_load 0 0 sky130_fd_pr__nfet_01v8 W=2 L=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xload_vco vco_load vco_load 0 0 sky130_fd_pr__nfet_01v8 W=2 L=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
vsupply vdd 0 pwl(0 0 1u {vdd})

* second copy on a steady supply, started by a nodeset, for the expected currents
xforced fvdd 0 fpump fbuffer fdelay fvco dulce_bias
vfpump fpump fpump_load 0
vfbuffer fbuffer fbuffer_load 0
vfdelay fdelay fdelay_load 0
vfvco fvco fvco_load 0
xfload_pump fpump_load fpump_load 0 0 sky130_fd_pr__nfet_01v8 W=2 L=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xfload_buffer fbuffer_load fbuffer_load 0 0 sky130_fd_pr__nfet_01v8 W=2 L=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xfload_delay fdelay_load fdelay_load 0 0 sky130_fd_pr__nfet_01v8 W=2 L=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xfload_vco fvco_load fvco_load 0 0 sky130_fd_pr__nfet_01v8 W=2 L=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
vfsupply fvdd 0 {vdd}
.nodeset v(fpump_load)=0.6 v(fbuffer_load)=0.6 v(fdelay_load)=0.6 v(fvco_load)=0.6

.options method=gear
.control
set wr_singlescale
set wr_vecnames
option numdgt=8

* expected currents with the start forced
op
print i(vfpump) i(vfbuffer) i(vfdelay) i(vfvco)
echo "expected_pump = $&i(vfpump)"
echo "expected_buffer = $&i(vfbuffer)"
echo "expected_delay = $&i(vfdelay)"
echo "expected_vco = $&i(vfvco)"

* ramp from zero
tran 0.2n 1.4u 0 0.5n uic
wrdata startup.txt v(vdd) i(vpump) i(vbuffer) i(vdelay) i(vvco)
.endc
.end
