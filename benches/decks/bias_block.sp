* Bias block of the core decks, with the VCO's load on its VCO output
xbias vdd 0 bias_pump bias_buffer bias_delay bias_vco dulce_bias
vvco_load bias_vco vco_load 0
xvco_load vco_load vco_load 0 0 sky130_fd_pr__nfet_01v8 W=2 L=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
