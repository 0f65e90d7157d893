* Pump arm currents against vctrl and trim code
* Run from the project root after make netlists headers: ngspice -b benches/char/pump_currents.sp
* The tt header, .temp and vdd below set the corner; swap all three for another one.

.include ../../build/header/tt.spice
.temp 27
.param vdd=1.8
.include ../../spice/dulce_pump.spice

.param up1=0 down=0 up3=0 vc=0.9 code=8
.param bit3={floor(code/8)} bit2={floor(code/4)-2*floor(code/8)}
.param bit1={floor(code/2)-2*floor(code/4)} bit0={code-2*floor(code/2)}

* supply and the two 5 uA bias inputs
vdd vdd 0 {vdd}
ipump vdd bias_pump 5u
ibuffer vdd bias_buffer 5u

* vctrl held, its source current is the arm current
vctrl vctrl 0 {vc}

* static steering and trim levels
vup1 up1 0 {up1*vdd}
vup1b up1_b 0 {(1-up1)*vdd}
vdown down 0 {down*vdd}
vdownb down_b 0 {(1-down)*vdd}
vup3 up3 0 {up3*vdd}
vup3b up3_b 0 {(1-up3)*vdd}
vt3 trim3 0 {bit3*vdd}
vt2 trim2 0 {bit2*vdd}
vt1 trim1 0 {bit1*vdd}
vt0 trim0 0 {bit0*vdd}

xpump vdd 0 vctrl up1 up1_b down down_b up3 up3_b bias_pump bias_buffer
+ trim3 trim2 trim1 trim0 dulce_pump

.control
set noaskquit

* measure each arm alone at three control voltages
* (results are kept in variables because every op starts a new plot)
foreach level 0.6 0.9 1.2
  alterparam vc=$level
  alterparam code=8
  alterparam up1=1
  alterparam down=0
  alterparam up3=0
  reset
  op
  let value = i(vctrl)*1e6
  set source1 = "$&value"
  let value = -i(vdd)*1e6
  set supply = "$&value"
  alterparam up1=0
  alterparam up3=1
  reset
  op
  let value = i(vctrl)*1e6
  set source3 = "$&value"
  alterparam up3=0
  alterparam down=1
  reset
  op
  let sink = -i(vctrl)*1e6
  let ratio = sink/(($source1+$source3)/2)
  echo "source1_ua_$level = $source1"
  echo "source3_ua_$level = $source3"
  echo "sink_ua_$level = $&sink"
  echo "ratio_$level = $&ratio"
  echo "supply_ua_$level = $supply"
  if $level = 0.9
    set source09 = "$source1+$source3"
  end
end

* sweep the trim code at 0.9 V with the sink alone
alterparam vc=0.9
alterparam up1=0
alterparam up3=0
alterparam down=1
foreach code 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
  alterparam code=$code
  reset
  op
  let sink = -i(vctrl)*1e6
  let ratio = sink/(($source09)/2)
  echo "sink_ua_code$code = $&sink"
  echo "ratio_code$code = $&ratio"
end
.endc

.end
