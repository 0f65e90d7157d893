* VCO tuning bench body

.include ../../spice/dulce_vco.spice
.include ../../build/header/stdcells.spice

* supply, control and bias
vdd vdd 0 1.8
vctrl vctrl 0 0.9
vband1 band1 0 0
vband0 band0 0 0
ibias vdd bias_vco 5u

xvco vdd 0 vctrl bias_vco band1 band0 clock clock_b clock_out dulce_vco

* core clock load and wire on each phase, kit flip-flop on clock_out
cclock clock 0 50f
cclock_b clock_b 0 50f
xload clock_out 0 0 0 vdd vdd load_q sky130_fd_sc_hd__dfxtp_1
cclock_out clock_out 0 20f

* symmetric start: every ring node at the same voltage
.ic v(xvco.ring_a1)=0.9 v(xvco.ring_a2)=0.9 v(xvco.ring_a3)=0.9 v(xvco.ring_a4)=0.9
+ v(xvco.ring_b1)=0.9 v(xvco.ring_b2)=0.9 v(xvco.ring_b3)=0.9 v(xvco.ring_b4)=0.9

.control
save clock clock_b clock_out vdd#branch

* Results are kept in shell variables because every tran opens a new plot.

* sweep every band at 1.8 V and 27 C
* Points 1, 2 and 3 are vctrl 0.6, 0.9 and 1.2 V.
echo running the band table at 1.8 V and 27 C
option temp=27
alter vdd dc=1.8
set half = 0.9
set best_error = 1e9
set band = -1
foreach code 0 1 2 3
  let level1 = 1.8*floor($code/2)
  let level0 = 1.8*($code - 2*floor($code/2))
  alter vband1 dc=$&level1
  alter vband0 dc=$&level0
  foreach point 1 2 3
    let control = 0.3 + 0.3*$point
    alter vctrl dc=$&control
    tran 2p 42n
    let t_start = -1
    let t_stop = -1
    meas tran t_start when v(clock_out)=$half rise=2
    meas tran t_stop when v(clock_out)=$half rise=12
    set freq_$point = 0
    if t_start > 0 & t_stop > 0
      let freq = 10/(t_stop - t_start)/1e6
      set freq_$point = "$&freq"
      echo freq_band{$code}_vctrl$point = $&freq
    else
      echo freq_band{$code}_vctrl$point not measured, fewer than 12 edges
    end
  end
  let kvco = ($freq_3 - $freq_1)/0.6
  echo kvco_band$code = $&kvco
  let error = abs($freq_2 - 500)
  if error < $best_error
    set best_error = "$&error"
    set band = $code
  end
end
echo band = $band

* hold the chosen band at the corner supply and temperature
let level1 = $vdd_corner*floor($band/2)
let level0 = $vdd_corner*($band - 2*floor($band/2))
alter vband1 dc=$&level1
alter vband0 dc=$&level0
alter vdd dc=$vdd_corner
option temp=$temp_corner
let half_level = $vdd_corner/2
set half = "$&half_level"
echo running band $band at $vdd_corner V and $temp_corner C

foreach point 1 3 2
  let control = 0.3 + 0.3*$point
  alter vctrl dc=$&control
  tran 2p 42n
  let t_start = -1
  let t_stop = -1
  meas tran t_start when v(clock_out)=$half rise=2
  meas tran t_stop when v(clock_out)=$half rise=12
  set corner_$point = 0
  if t_start > 0 & t_stop > 0
    let freq = 10/(t_stop - t_start)/1e6
    set corner_$point = "$&freq"
  else
    echo corner frequency at point $point not measured, fewer than 12 edges
  end
end
echo corner_freq_low = $corner_1
echo corner_freq_mid = $corner_2
echo corner_freq_high = $corner_3
let corner_kvco = ($corner_3 - $corner_1)/0.6
echo corner_kvco = $&corner_kvco

* start-up, skew, duty and supply current of the last run (vctrl 0.9 V)
let t_first = -1
meas tran t_first when v(clock_out)=$half rise=1
let startup = t_first*1e9
echo startup = $&startup ns

let t_rise = -1
let t_fall_b = -1
let t_fall = -1
let t_rise_b = -1
let t_next = -1
meas tran t_rise when v(clock)=$half rise=1 td=30n
let window = t_rise - 0.5n
meas tran t_fall_b when v(clock_b)=$half fall=1 td=$&window
meas tran t_fall when v(clock)=$half fall=1 td=$&t_rise
let window = t_fall - 0.5n
meas tran t_rise_b when v(clock_b)=$half rise=1 td=$&window
meas tran t_next when v(clock)=$half rise=2 td=30n
if t_rise > 0 & t_fall_b > 0 & t_fall > 0 & t_rise_b > 0 & t_next > 0
  let skew_rise = (t_fall_b - t_rise)*1e12
  let skew_fall = (t_rise_b - t_fall)*1e12
  let duty = 100*(t_fall - t_rise)/(t_next - t_rise)
  echo skew_rise = $&skew_rise ps
  echo skew_fall = $&skew_fall ps
  echo duty = $&duty %
else
  echo skew and duty not measured
end

let clock_high = 0
let clock_low = 0
meas tran clock_high max v(clock) from=30n to=42n
meas tran clock_low min v(clock) from=30n to=42n
let swing = clock_high - clock_low
echo clock_swing = $&swing V

let supply = 0
meas tran supply avg vdd#branch from=$&t_start to=$&t_stop
let supply_current = -supply*1e6
let power = -supply*$vdd_corner*1e3
echo supply_current = $&supply_current uA
echo power = $&power mW

* frequency against bias_vco, 10 percent step at the same point
alter ibias dc=5.5u
tran 2p 42n
let t_start = -1
let t_stop = -1
meas tran t_start when v(clock_out)=$half rise=2
meas tran t_stop when v(clock_out)=$half rise=12
if t_start > 0 & t_stop > 0
  let freq = 10/(t_stop - t_start)/1e6
  let bias_sensitivity = (freq/$corner_2 - 1)/0.1
  echo bias_sensitivity = $&bias_sensitivity
end
.endc
