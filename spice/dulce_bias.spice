* DULCE bias

.include ../build/xschem/bias_core.spice

.subckt dulce_bias vdd vss bias_pump bias_buffer bias_delay bias_vco
xcore bias_pump bias_buffer bias_delay bias_vco vdd vss bias_core
.ends dulce_bias
