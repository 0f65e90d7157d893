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

* Estimated wiring in a core of about 80 by 60 um, all metal 2 at about 0.1 fF/um, until the core is drawn
* 50 um for the sink unit gates from the core edge through the sink array, 40 um for the buffer bias
cwire_bias_pump bias_pump vss 5f
cwire_bias_buffer bias_buffer vss 4f
* 40 um for each mirror and cascode line, from the references to both source arms or to the sink
cwire_vbp vbp vss 4f
cwire_vbpc vbpc vss 4f
cwire_vbnc vbnc vss 4f
* 40 um each for the dump node and vctrl, across the three arms to the buffer and the core edge
cwire_dump dump vss 4f
cwire_vctrl vctrl vss 4f

.ends dulce_pump
