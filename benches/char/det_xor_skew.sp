XOR output crossing skew
* Run from a folder holding a .spiceinit (num_threads=1, ng_nomodcheck, ngbehavior=hsa):
*   ngspice -b benches/char/det_xor_skew.sp
* For ss_high (1.71 V, -40 C) or ff_low (1.89 V, 105 C), swap the header, vdd and temp lines and set
* the 0.9 V thresholds to vdd/2.
* Skew is the 50% time of the true output minus that of the inverted output. With data 0011 the four
* edges of each gate are an edge of input a and of input b in each direction. The crossing level is
* where the two outputs meet.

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

.save v(xor1) v(xor1_b) v(xor2) v(xor2_b) v(xor3) v(xor3_b)
.tran 5p 22n

.control
run
foreach gate 1 2 3
  let worst = 0
  foreach edge 1 2

    * true output rising
    meas tran t_rise when v(xor$gate)=0.9 rise=$edge
    let window = t_rise - 200p
    meas tran tb_fall when v(xor{$gate}_b)=0.9 fall=1 from=$&window
    meas tran x_rise when v(xor$gate)=v(xor{$gate}_b) cross=1 from=$&window
    meas tran v_rise find v(xor$gate) at=$&x_rise
    let skew = (t_rise - tb_fall) * 1e12
    echo "xor{$gate}_rise{$edge}_skew_ps = $&skew"
    echo "xor{$gate}_rise{$edge}_cross_v = $&v_rise"
    if abs(skew) > worst
      let worst = abs(skew)
    end

    * true output falling
    meas tran t_fall when v(xor$gate)=0.9 fall=$edge
    let window = t_fall - 200p
    meas tran tb_rise when v(xor{$gate}_b)=0.9 rise=1 from=$&window
    meas tran x_fall when v(xor$gate)=v(xor{$gate}_b) cross=1 from=$&window
    meas tran v_fall find v(xor$gate) at=$&x_fall
    let skew = (t_fall - tb_rise) * 1e12
    echo "xor{$gate}_fall{$edge}_skew_ps = $&skew"
    echo "xor{$gate}_fall{$edge}_cross_v = $&v_fall"
    if abs(skew) > worst
      let worst = abs(skew)
    end
  end
  echo "xor{$gate}_worst_skew_ps = $&worst"
end
.endc

.end
