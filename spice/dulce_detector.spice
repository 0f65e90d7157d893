* DULCE triwave phase detector

.include ../build/xschem/det_input_buffer.spice
.include ../build/xschem/det_clock_buffer.spice
.include ../build/xschem/det_output_buffer.spice
.include ../build/xschem/det_delay.spice
.include ../build/xschem/det_tspc.spice
.include ../build/xschem/det_xor.spice

.subckt dulce_detector vdd vss data_in clock clock_b bias_delay delay_trim3 delay_trim2 delay_trim1 delay_trim0
+ xor1 xor1_b xor2 xor2_b xor3 xor3_b data_out

* input and clock buffers
xdata_buffer data_in sample_data vdd vss det_input_buffer
xclock_buffer clock sample_clock vdd vss det_clock_buffer
xclock_b_buffer clock_b sample_clock_b vdd vss det_clock_buffer

* trimmed data delay
xdelay sample_data bias_delay delay_trim3 delay_trim2 delay_trim1 delay_trim0 data_delayed vdd vss det_delay

* flip-flops, FF2 on the clock_b path
xff1 sample_data sample_clock q1 vdd vss det_tspc
xff2 q1 sample_clock_b q2 vdd vss det_tspc
xff3 q2 sample_clock q3 vdd vss det_tspc

* XOR gates
* An edge on input b reaches the two outputs up to 80 ps apart, the inverted one first, while an edge
* on input a reaches them together. Each gate therefore takes on b the edge where that lead makes both
* of its pump switches conduct (turn-on for the source arms, turn-off for the sink), never both open.
xxor1 q1 data_delayed xor1 xor1_b vdd vss det_xor
xxor2 q1 q2 xor2 xor2_b vdd vss det_xor
xxor3 q3 q2 xor3 xor3_b vdd vss det_xor

* retimed data
xdata_out q1 data_out vdd vss det_output_buffer

* Balance the loads with dummies. FF4 gives clock_b a second clock pin and q3 a D pin, XOR4 gives q3 the
* second a input that q1 has, and two driver inputs match the one on q1.
xff4 q3 sample_clock_b q4 vdd vss det_tspc
xxor4 q3 vss xor4 xor4_b vdd vss det_xor
xdummy_q2 q2 dummy_q2 vdd vss det_output_buffer
xdummy_q3 q3 dummy_q3 vdd vss det_output_buffer

.ends dulce_detector
