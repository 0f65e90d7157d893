* Pump switching at 500 MHz
* Run from the project root after make netlists headers: ngspice -b benches/char/pump_switching.sp
* The tt header, .temp and vdd below set the corner; swap all three for another one.

.include ../../build/header/tt.spice
.temp 27
.param vdd=1.8
.include ../../spice/dulce_pump.spice

* steering pattern of 1010 data at lock: both sources on in the first half, the sink in the second
.param on1=1 on2=1 on3=1 period=2n edge=50p
.param half={period/2-edge}

vdd vdd 0 {vdd}
ipump vdd bias_pump 5u
ibuffer vdd bias_buffer 5u
vctrl vctrl 0 0.9

vup1 up1 0 pulse(0 {on1*vdd} 1n {edge} {edge} {half} {period})
vup1b up1_b 0 pulse({vdd} {vdd-on1*vdd} 1n {edge} {edge} {half} {period})
vdown down 0 pulse(0 {on2*vdd} 2n {edge} {edge} {half} {period})
vdownb down_b 0 pulse({vdd} {vdd-on2*vdd} 2n {edge} {edge} {half} {period})
vup3 up3 0 pulse(0 {on3*vdd} 1n {edge} {edge} {half} {period})
vup3b up3_b 0 pulse({vdd} {vdd-on3*vdd} 1n {edge} {edge} {half} {period})

xpump vdd 0 vctrl up1 up1_b down down_b up3 up3_b bias_pump bias_buffer
+ vdd 0 0 0 dulce_pump

.control
set noaskquit
save v(vctrl) v(xpump.dump) i(vctrl) i(vdd)

* run the whole packet pattern
tran 2p 20n
meas tran packet_raw avg i(vctrl) from=10n to=20n
meas tran dump_high max v(xpump.dump) from=10n to=20n
meas tran dump_low min v(xpump.dump) from=10n to=20n
meas tran dump_mean avg v(xpump.dump) from=10n to=20n
meas tran supply_raw avg i(vdd) from=10n to=20n
let packet = packet_raw*1e6
let ripple = (dump_high - dump_low)*1000
let offset = (dump_mean - 0.9)*1000
let supply = -supply_raw*1e6
echo "packet_mean_ua = $&packet"
echo "dump_ripple_mv = $&ripple"
echo "dump_offset_mv = $&offset"
echo "switching_supply_ua = $&supply"

* toggle each arm alone, half duty gives half the arm current
foreach arm 1 2 3
  alterparam on1=0
  alterparam on2=0
  alterparam on3=0
  alterparam on$arm=1
  reset
  tran 2p 20n
  meas tran arm_raw avg i(vctrl) from=10n to=20n
  meas tran arm_dump_high max v(xpump.dump) from=10n to=20n
  meas tran arm_dump_low min v(xpump.dump) from=10n to=20n
  let mean = arm_raw*1e6
  let ripple = (arm_dump_high - arm_dump_low)*1000
  echo "toggled_ua_arm$arm = $&mean"
  echo "dump_ripple_mv_arm$arm = $&ripple"
end
.endc

.end
