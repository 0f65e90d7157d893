* DULCE three-arm charge pump

.include ../build/xschem/pump_bias.spice
.include ../build/xschem/pump_source.spice
.include ../build/xschem/pump_sink.spice
.include ../build/xschem/pump_buffer.spice

.subckt dulce_pump vdd vss vctrl up1 up1_b down down_b up3 up3_b bias_pump bias_buffer
+ pump_trim3 pump_trim2 pump_trim1 pump_trim0

* mirror references
xbias bias_pump vbnc vbp vbpc vdd vss pump_bias

* source arms, drawn ABBA
xarm1 up1 up1_b vbp vbpc vctrl dump vdd pump_source
xarm3 up3 up3_b vbp vbpc vctrl dump vdd pump_source

* trimmed sink arm
xsink down down_b bias_pump vbnc pump_trim3 pump_trim2 pump_trim1 pump_trim0 vctrl dump vss pump_sink

* dump node follows vctrl
xbuffer bias_buffer vctrl dump dump vdd vss pump_buffer

.ends dulce_pump
