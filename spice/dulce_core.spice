* DULCE detector and charge pump core

.include dulce_detector.spice
.include dulce_pump.spice

.subckt dulce_core vdd vss data_in clock clock_b vctrl bias_pump bias_buffer bias_delay
+ delay_trim3 delay_trim2 delay_trim1 delay_trim0 pump_trim3 pump_trim2 pump_trim1 pump_trim0 data_out

* triwave detector
xdet vdd vss data_in clock clock_b bias_delay delay_trim3 delay_trim2 delay_trim1 delay_trim0
+ xor1 xor1_b xor2 xor2_b xor3 xor3_b data_out dulce_detector

* pump arms weighted +1, -2, +1
xpump vdd vss vctrl xor1 xor1_b xor2 xor2_b xor3 xor3_b bias_pump bias_buffer
+ pump_trim3 pump_trim2 pump_trim1 pump_trim0 dulce_pump

.ends dulce_core
