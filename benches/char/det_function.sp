Triwave detector, PRBS7 functional run
* Run from a folder holding a .spiceinit (num_threads=1, ng_nomodcheck, ngbehavior=hsa):
*   ngspice -b benches/char/det_function.sp
* For ss_high (1.71 V, -40 C) or ff_low (1.89 V, 105 C), swap the header, vdd, temp and supply
* lines and set the 0.9 V thresholds to vdd/2.
* Widths are means over one PRBS7 period (127 bits, 64 transitions) after 10 ns of settling.

.include ../../build/header/tt.spice
.include ../../spice/dulce_detector.spice
.include ../../build/header/stdcells.spice
.param vdd=1.8 phase=0
.temp 27

* supply and bias
vsupply vdd vss {vdd}
vground vss 0 0
ibias vdd bias_delay 5u

* PRBS7 data, 100 ps edges, 50 ohm source
vdata data_source vss pwl(0 1.8
+ 1.95n 1.8 2.05n 0 13.95n 0 14.05n 1.8 15.95n 1.8 16.05n 0 25.95n 0 26.05n 1.8 29.95n 1.8 
+ 30.05n 0 37.95n 0 38.05n 1.8 39.95n 1.8 40.05n 0 41.95n 0 42.05n 1.8 43.95n 1.8 44.05n 0 49.95n 0 
+ 50.05n 1.8 57.95n 1.8 58.05n 0 61.95n 0 62.05n 1.8 63.95n 1.8 64.05n 0 69.95n 0 70.05n 1.8 
+ 71.95n 1.8 72.05n 0 73.95n 0 74.05n 1.8 77.95n 1.8 78.05n 0 81.95n 0 82.05n 1.8 87.95n 1.8 
+ 88.05n 0 89.95n 0 90.05n 1.8 91.95n 1.8 92.05n 0 93.95n 0 94.05n 1.8 95.95n 1.8 96.05n 0 99.95n 0 
+ 100.05n 1.8 109.95n 1.8 110.05n 0 111.95n 0 112.05n 1.8 113.95n 1.8 114.05n 0 121.95n 0 
+ 122.05n 1.8 127.95n 1.8 128.05n 0 133.95n 0 134.05n 1.8 135.95n 1.8 136.05n 0 139.95n 0 
+ 140.05n 1.8 141.95n 1.8 142.05n 0 145.95n 0 146.05n 1.8 149.95n 1.8 150.05n 0 151.95n 0 
+ 152.05n 1.8 155.95n 1.8 156.05n 0 157.95n 0 158.05n 1.8 159.95n 1.8 160.05n 0 161.95n 0 
+ 162.05n 1.8 165.95n 1.8 166.05n 0 167.95n 0 168.05n 1.8 175.95n 1.8 176.05n 0 177.95n 0 
+ 178.05n 1.8 181.95n 1.8 182.05n 0 187.95n 0 188.05n 1.8 191.95n 1.8 192.05n 0 193.95n 0 
+ 194.05n 1.8 195.95n 1.8 196.05n 0 199.95n 0 200.05n 1.8 201.95n 1.8 202.05n 0 203.95n 0 
+ 204.05n 1.8 209.95n 1.8 210.05n 0 211.95n 0 212.05n 1.8 217.95n 1.8 218.05n 0 221.95n 0 
+ 222.05n 1.8 225.95n 1.8 226.05n 0 229.95n 0 230.05n 1.8 231.95n 1.8 232.05n 0 233.95n 0 
+ 234.05n 1.8 235.95n 1.8 236.05n 0 237.95n 0 238.05n 1.8 239.95n 1.8 240.05n 0 241.95n 0 
+ 242.05n 1.8 255.95n 1.8 256.05n 0 267.95n 0 268.05n 1.8 269.95n 1.8 270.05n 0)

rdata data_source data_in 50

* complementary 500 MHz clock, 50 ps edges
vclock clock_source vss pulse(0 {vdd} {0.94n+phase} 50p 50p 950p 2n)
vclock_b clock_b_source vss pulse({vdd} 0 {0.94n+phase} 50p 50p 950p 2n)
rclock clock_source clock 25
rclock_b clock_b_source clock_b 25

* trim code 1000
vtrim3 delay_trim3 vss {vdd}
vtrim2 delay_trim2 vss 0
vtrim1 delay_trim1 vss 0
vtrim0 delay_trim0 vss 0

xdet vdd vss data_in clock clock_b bias_delay delay_trim3 delay_trim2 delay_trim1 delay_trim0
+ xor1 xor1_b xor2 xor2_b xor3 xor3_b data_out dulce_detector

* pump gate loads and the retiming flip-flop
cxor1 xor1 vss 10f
cxor1_b xor1_b vss 10f
cxor2 xor2 vss 10f
cxor2_b xor2_b vss 10f
cxor3 xor3 vss 10f
cxor3_b xor3_b vss 10f
cwire data_out vss 20f
xretime clock_source data_out vss vss vdd vdd retimed sky130_fd_sc_hd__dfxtp_1

.save v(xdet.sample_data) v(xdet.sample_clock) v(xor1) v(xor2) v(xor3) v(data_out) i(vsupply)
.tran 10p 264n

.control
let supply = 1.8
let start = 10n
let stop = 264n
foreach shift -200p 0 200p
  alterparam phase = $shift
  reset
  run
  echo "clock shift $shift"

  * sampling phase: first sample_clock edge after a sample_data edge
  meas tran data_edge when v(xdet.sample_data)=0.9 cross=4
  meas tran clock_edge when v(xdet.sample_clock)=0.9 rise=1 from=$&data_edge
  let phase_ps = (clock_edge - data_edge) * 1e12
  echo "sample_phase_ps = $&phase_ps"

  * mean XOR widths over one PRBS7 period
  meas tran a1 integ v(xor1) from=$&start to=$&stop
  meas tran a2 integ v(xor2) from=$&start to=$&stop
  meas tran a3 integ v(xor3) from=$&start to=$&stop
  let w1 = a1 / supply / 64 * 1e12
  let w2 = a2 / supply / 64 * 1e12
  let w3 = a3 / supply / 64 * 1e12
  let imbalance = w1 - 2 * w2 + w3
  echo "xor1_width_ps = $&w1"
  echo "xor2_width_ps = $&w2"
  echo "xor3_width_ps = $&w3"
  echo "triwave_imbalance_ps = $&imbalance"

  * supply current
  meas tran isupply avg i(vsupply) from=$&start to=$&stop
  let current_ua = -isupply * 1e6
  let power_uw = current_ua * supply
  echo "supply_current_ua = $&current_ua"
  echo "supply_power_uw = $&power_uw"
end
.endc

.end
