TSPC flip-flop clock-to-Q in the detector
* Run from a folder holding a .spiceinit (num_threads=1, ng_nomodcheck, ngbehavior=hsa):
*   ngspice -b benches/char/det_clock_to_q.sp
* For ss_high (1.71 V, -40 C) or ff_low (1.89 V, 105 C), swap the header, vdd and temp lines and set
* the 0.9 V thresholds to vdd/2.
* Delays run from the 50% point of the local clock to the 50% point of Q, with the real loads.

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

.save v(xdet.sample_clock) v(xdet.sample_clock_b) v(xdet.q1) v(xdet.q2) v(xdet.q3)
.tran 5p 22n

.control
run

* FF1 and FF3 on sample_clock, FF2 on sample_clock_b
meas tran q1_rise when v(xdet.q1)=0.9 rise=2
meas tran q1_fall when v(xdet.q1)=0.9 fall=2
let window = q1_rise - 500p
meas tran c1_rise when v(xdet.sample_clock)=0.9 rise=1 from=$&window
let window = q1_fall - 500p
meas tran c1_fall when v(xdet.sample_clock)=0.9 rise=1 from=$&window
meas tran q2_rise when v(xdet.q2)=0.9 rise=2
meas tran q2_fall when v(xdet.q2)=0.9 fall=2
let window = q2_rise - 500p
meas tran c2_rise when v(xdet.sample_clock_b)=0.9 rise=1 from=$&window
let window = q2_fall - 500p
meas tran c2_fall when v(xdet.sample_clock_b)=0.9 rise=1 from=$&window
meas tran q3_rise when v(xdet.q3)=0.9 rise=2
meas tran q3_fall when v(xdet.q3)=0.9 fall=2
let window = q3_rise - 500p
meas tran c3_rise when v(xdet.sample_clock)=0.9 rise=1 from=$&window
let window = q3_fall - 500p
meas tran c3_fall when v(xdet.sample_clock)=0.9 rise=1 from=$&window

let ff1_rise = (q1_rise - c1_rise) * 1e12
let ff1_fall = (q1_fall - c1_fall) * 1e12
let ff2_rise = (q2_rise - c2_rise) * 1e12
let ff2_fall = (q2_fall - c2_fall) * 1e12
let ff3_rise = (q3_rise - c3_rise) * 1e12
let ff3_fall = (q3_fall - c3_fall) * 1e12
let mean = (ff1_rise + ff1_fall) / 2
echo "ff1_clock_to_q_rise_ps = $&ff1_rise"
echo "ff1_clock_to_q_fall_ps = $&ff1_fall"
echo "ff2_clock_to_q_rise_ps = $&ff2_rise"
echo "ff2_clock_to_q_fall_ps = $&ff2_fall"
echo "ff3_clock_to_q_rise_ps = $&ff3_rise"
echo "ff3_clock_to_q_fall_ps = $&ff3_fall"
echo "clock_to_q_ps = $&mean"
.endc

.end
