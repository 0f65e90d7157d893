* DULCE pump dump-node buffer loop gain
* The sign-off tool prepends models, .temp and .param vdd. For a hand run, copy the deck
* beside a header that includes build/header/tt.spice and sets .param vdd=1.8.

.include ../build/xschem/pump_bias.spice
.include ../build/xschem/pump_source.spice
.include ../build/xschem/pump_sink.spice
.include ../build/xschem/pump_buffer.spice

.param vc=0.9 up1=0 down=0

* supply and bias inputs
vdd vdd 0 {vdd}
ipump vdd bias_pump 5u
ibuffer vdd bias_buffer 5u

* control voltage held by the filter
vctrl vctrl 0 {vc}

* arms as in the pump, each steered statically to vctrl or to the dump node
vup1 up1 0 {up1*vdd}
vup1b up1_b 0 {(1-up1)*vdd}
vdown down 0 {down*vdd}
vdownb down_b 0 {(1-down)*vdd}
xbias bias_pump vbnc vbp vbpc vdd 0 pump_bias
xarm1 up1 up1_b vbp vbpc vctrl dump vdd pump_source
xarm3 0 vdd vbp vbpc vctrl dump vdd pump_source
xsink down down_b bias_pump vbnc vdd 0 0 0 vctrl dump 0 pump_sink

* buffer with its loop broken at the inverting input
xbuffer bias_buffer vctrl feedback dump vdd 0 pump_buffer
lbreak dump feedback 1T
cinject feedback inject 1T
vinject inject 0 dc 0 ac 1

.control
set noaskquit
set worst_margin = 1000
set worst_tracking = 0
set idle_tracking = 0
set valid = 1

* sweep the arm states (all dumped, one source on, sink on) and vctrl
foreach state 0 1 2
  alterparam up1=0
  alterparam down=0
  if $state = 1
    alterparam up1=1
  end
  if $state = 2
    alterparam down=1
  end
  foreach level 0.60 0.65 0.70 0.75 0.80 0.85 0.90 0.95 1.00 1.05 1.10 1.15 1.20
    alterparam vc=$level
    reset
    op
    let tracking = abs(v(dump) - v(vctrl))*1000
    set tracking = "$&tracking"
    if tracking > $worst_tracking
      set worst_tracking = "$&tracking"
    end
    if $state = 0
      if tracking > $idle_tracking
        set idle_tracking = "$&tracking"
      end
    end
    ac dec 20 10 10G

    * find the first unity-gain crossing by hand, because meas prints under its own name
    let loop = -v(dump)/v(feedback)
    let loop_db = db(loop)
    let loop_phase = cph(loop)*180/pi
    let dc_gain = loop_db[0]
    let margin = -1000
    let unity_mhz = 0
    let hertz = real(frequency)
    let points = length(loop_db)
    let k = 1
    while k < points
      if loop_db[k] <= 0
        let a = loop_db[k-1]
        let b = loop_db[k]
        let margin = 180 + loop_phase[k-1] + (loop_phase[k] - loop_phase[k-1])*a/(a - b)
        let unity_mhz = hertz[k-1]*(hertz[k]/hertz[k-1])^(a/(a - b))/1e6
        let k = points
      end
      let k = k + 1
    end
    echo "state $state vctrl $level dc_gain_db $&dc_gain margin_deg $&margin unity_mhz $&unity_mhz tracking_mv $tracking"
    if dc_gain < 40
      set valid = 0
    end
    if margin < -500
      set valid = 0
    end
    if margin < $worst_margin
      set worst_margin = "$&margin"
    end
  end
end

* report the worst point, and no margin where the loop gain was too low
if $valid = 1
  echo "phase_margin_deg = $worst_margin"
else
  echo "phase_margin_deg = nan"
end
echo "tracking_mv = $worst_tracking"
echo "tracking_idle_mv = $idle_tracking"
.endc

.end
