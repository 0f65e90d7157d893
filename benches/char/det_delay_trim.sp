Delay trim against code
* Run from a folder holding a .spiceinit (num_threads=1, ng_nomodcheck, ngbehavior=hsa):
*   ngspice -b benches/char/det_delay_trim.sp
* For ss_high (1.71 V, -40 C) or ff_low (1.89 V, 105 C), swap the header, vdd and temp lines and set
* the 0.9 V thresholds to vdd/2.
* Delay from sample_data to the trimmed data at the XOR1 input, rising and falling, for all 16 codes.

.include ../../build/header/tt.spice
.include ../../spice/dulce_detector.spice
.param vdd=1.8 code3=1 code2=0 code1=0 code0=0
.temp 27

* supply and bias
vsupply vdd vss {vdd}
vground vss 0 0
ibias vdd bias_delay 5u

* data 0011 at 500 Mb/s, 100 ps edges, 50 ohm source
vdata data_source vss pulse(0 {vdd} 3.95n 100p 100p 3.9n 8n)
rdata data_source data_in 50

* complementary 500 MHz clock, 50 ps edges, sampling near bit centre
vclock clock_source vss pulse(0 {vdd} 0.94n 50p 50p 950p 2n)
vclock_b clock_b_source vss pulse({vdd} 0 0.94n 50p 50p 950p 2n)
rclock clock_source clock 25
rclock_b clock_b_source clock_b 25

* delay trim code
vtrim3 delay_trim3 vss {code3*vdd}
vtrim2 delay_trim2 vss {code2*vdd}
vtrim1 delay_trim1 vss {code1*vdd}
vtrim0 delay_trim0 vss {code0*vdd}

xdet vdd vss data_in clock clock_b bias_delay delay_trim3 delay_trim2 delay_trim1 delay_trim0
+ xor1 xor1_b xor2 xor2_b xor3 xor3_b data_out dulce_detector

* pump gate loads and wire on data_out
cxor1 xor1 vss 10f
cxor1_b xor1_b vss 10f
cxor2 xor2 vss 10f
cxor2_b xor2_b vss 10f
cxor3 xor3 vss 10f
cxor3_b xor3_b vss 10f
cwire data_out vss 20f
xretime clock_source data_out vss vss vdd vdd retimed sky130_fd_sc_hd__dfxtp_1
.include ../../build/header/stdcells.spice

.save v(xdet.sample_data) v(xdet.data_delayed)
.tran 5p 13n

.control
let code = 0
while code < 16
  let b3 = floor(code / 8)
  let b2 = floor(code / 4) - 2 * b3
  let b1 = floor(code / 2) - 2 * floor(code / 4)
  let b0 = code - 2 * floor(code / 2)
  alterparam code3 = $&b3
  alterparam code2 = $&b2
  alterparam code1 = $&b1
  alterparam code0 = $&b0
  reset
  run
  meas tran rise trig v(xdet.sample_data) val=0.9 rise=1 targ v(xdet.data_delayed) val=0.9 rise=1
  meas tran fall trig v(xdet.sample_data) val=0.9 fall=1 targ v(xdet.data_delayed) val=0.9 fall=1
  let mean = (rise + fall) / 2 * 1e12
  let skew = (rise - fall) * 1e12
  echo "code $&b3$&b2$&b1$&b0 delay_ps = $&mean rise_minus_fall_ps = $&skew"
  if code = 0
    set delay_0 = $&mean
  end
  if code = 7
    set delay_7 = $&mean
  end
  if code = 8
    set delay_8 = $&mean
  end
  if code = 9
    set delay_9 = $&mean
  end
  if code = 15
    set delay_15 = $&mean
  end
  let code = code + 1
end

* figures around the untrimmed code, kept in variables because every run opens a new plot
let lsb = ($delay_9 - $delay_7) / 2
let below = $delay_8 - $delay_0
let above = $delay_15 - $delay_8
echo "delay_code_1000_ps = $delay_8"
echo "lsb_at_1000_ps = $&lsb"
echo "range_below_1000_ps = $&below"
echo "range_above_1000_ps = $&above"
.endc

.end
