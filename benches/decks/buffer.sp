DULCE dump buffer loop gain in the extracted core
* Rerun in the run's folder, such as build/signoff/dulce.sim.buffer/spec/buffer/tt/buffer:
*   SPICE_USERINIT_DIR=../../../../spice ngspice -b buffer.sp
* settings.sp includes core_broken.spice, the extracted core with the gates of the buffer's inverting
* input pairs on buffer_break, and the dump node, the break and the XOR outputs as extra ports.
.include settings.sp
.include spice/dulce_cdr.spice
.options klu

* The supply comes first, from settings.sp.

* detector inputs held, trim codes 1000
vdata data_in 0 0
vclock clock 0 0
vclock_b clock_b 0 {vdd}
vdelay_trim3 delay_trim3 0 {vdd}
vdelay_trim2 delay_trim2 0 0
vdelay_trim1 delay_trim1 0 0
vdelay_trim0 delay_trim0 0 0
vpump_trim3 pump_trim3 0 {vdd}
vpump_trim2 pump_trim2 0 0
vpump_trim1 pump_trim1 0 0
vpump_trim0 pump_trim0 0 0

* control voltage held by the filter
vctrl vctrl 0 0.9

* XOR outputs forced, so each arm is steered to vctrl or dumped
vxor1 xor1 0 0
vxor1_b xor1_b 0 {vdd}
vxor2 xor2 0 0
vxor2_b xor2_b 0 {vdd}
vxor3 xor3 0 0
vxor3_b xor3_b 0 {vdd}

* Bias: bias.sp is a copy of bias_block.sp.
.include bias.sp

xcore vdd 0 data_in clock clock_b vctrl bias_pump bias_buffer bias_delay
+ delay_trim3 delay_trim2 delay_trim1 delay_trim0 pump_trim3 pump_trim2 pump_trim1 pump_trim0 data_out
+ dump feedback xor1 xor1_b xor2 xor2_b xor3 xor3_b dulce_core
cdata_out data_out 0 5f

* loop broken at the inverting gates
lbreak dump feedback 1T
cinject feedback inject 1T
vinject inject 0 dc 0 ac 1

.control
set noaskquit
set wr_singlescale
set wr_vecnames

* Set the sources with alter rather than alterparam, because a reset reloads the core and
* costs more than its operating point and AC sweep together.
op
let supply = v(vdd)
set supply = "$&supply"

* sweep the arm states (all dumped, one source on, sink on) and vctrl
foreach state 0 1 2
  let source_on = 0
  let sink_on = 0
  if $state = 1
    let source_on = $supply
  end
  if $state = 2
    let sink_on = $supply
  end
  let source_off = $supply - source_on
  let sink_off = $supply - sink_on
  alter vxor1 dc = $&source_on
  alter vxor1_b dc = $&source_off
  alter vxor2 dc = $&sink_on
  alter vxor2_b dc = $&sink_off
  foreach level 0.60 0.65 0.70 0.75 0.80 0.85 0.90 0.95 1.00 1.05 1.10 1.15 1.20
    alter vctrl dc = $level
    op
    let tracking = (v(dump) - v(vctrl))*1000
    echo "point state $state vctrl $level tracking_mv $&tracking file loop_{$state}_{$level}.txt"

    * loop gain at the break, written as real and imaginary parts
    ac dec 20 10 10G
    let loop_real = real(-v(dump)/v(feedback))
    let loop_imaginary = imag(-v(dump)/v(feedback))
    wrdata loop_{$state}_{$level}.txt loop_real loop_imaginary
  end
end
.endc

.end
