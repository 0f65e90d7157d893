* Bench sources of bench_bias amperes in place of the bias block, for the core bench
ibias_pump vdd bias_pump {bench_bias}
ibias_buffer vdd bias_buffer {bench_bias}
ibias_delay vdd bias_delay {bench_bias}
