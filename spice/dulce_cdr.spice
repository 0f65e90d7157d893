* DULCE clock and data recovery, top level

.subckt dulce_cdr vdd vss data_in data_out clock_out delay_trim3 delay_trim2 delay_trim1 delay_trim0
+ pump_trim3 pump_trim2 pump_trim1 pump_trim0 band1 band0 vctrl_pin vctrl_test

xbias vdd vss bias_pump bias_buffer bias_delay bias_vco dulce_bias

xcore vdd vss data_in clock clock_b vctrl bias_pump bias_buffer bias_delay
+ delay_trim3 delay_trim2 delay_trim1 delay_trim0 pump_trim3 pump_trim2 pump_trim1 pump_trim0 data_out dulce_core

* filter, and the switch to the vctrl test pin
xfilter vctrl vctrl_pin vctrl_test vdd vss dulce_filter

xvco vdd vss vctrl bias_vco band1 band0 clock clock_b clock_out dulce_vco

* estimated wiring from the VCO buffers to the core, dropped once the core is drawn
cwire_clock clock vss 20f
cwire_clock_b clock_b vss 20f
cwire_vctrl vctrl vss 30f

.ends dulce_cdr
