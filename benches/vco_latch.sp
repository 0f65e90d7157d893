DULCE VCO escape from the common-mode latched state

* VCO and bias, band 3, vctrl forced at the top of the range
vdd vdd 0 {vdd}
vforce vctrl 0 1.4
vband1 band1 0 {vdd}
vband0 band0 0 {vdd}
xbias vdd 0 bias_pump bias_buffer bias_delay bias_vco dulce_bias
xvco vdd 0 vctrl bias_vco band1 band0 clock clock_b clock_out dulce_vco

* clock loads: the core's clock inputs with their wire, and the output flop
cclock clock 0 50f
cclock_b clock_b 0 50f
xload clock_out clock_out 0 0 vdd vdd q_out sky130_fd_sc_hd__dfxtp_1

* threshold for the edge count
vhalf half 0 {vdd/2}

* Both rings start latched alike (odd nodes high, even nodes low), side a 5 mV
* above side b and side b 5 mV below it, so only the latches can pull the sides apart.
.ic v(xvco.ring_a1)={0.78*vdd+0.005} v(xvco.ring_b1)={0.78*vdd-0.005}
+ v(xvco.ring_a2)={0.19*vdd-0.005} v(xvco.ring_b2)={0.19*vdd+0.005}
+ v(xvco.ring_a3)={0.78*vdd+0.005} v(xvco.ring_b3)={0.78*vdd-0.005}
+ v(xvco.ring_a4)={0.19*vdd-0.005} v(xvco.ring_b4)={0.19*vdd+0.005}

.options method=gear
.control
save clock_out half

* run from the latched state
echo "vco_latch: 40 ns from the common-mode latched state"
tran 4p 40n 0 40p

* time to the tenth rising edge of clock_out
let escape = -1
meas tran escape when v(clock_out)=v(half) rise=10
if escape > 0
  let escape_ns = escape*1e9
  echo "escape_ns = $&escape_ns"
else
  echo "vco_latch: clock_out made fewer than ten rising edges, no value"
end
.endc
.end
