v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Differential current-starved ring stage} -560 -300 0 0 0.6 0.6 {}
T {fifteen times the bias_p diode, sets the edge current} -420 -60 0 0 0.2 0.2 {layer=4}
T {switch, wide so that the starve device alone sets the edge
and the node carries about 55 fF} -420 80 0 0 0.2 0.2 {layer=4}
T {switch, half the PMOS} -420 240 0 0 0.2 0.2 {layer=4}
T {fifteen times the bias_n diode} -420 380 0 0 0.2 0.2 {layer=4}
T {matches side a} 1330 -50 0 0 0.2 0.2 {layer=4}
T {matches side a} 1330 90 0 0 0.2 0.2 {layer=4}
T {matches side a} 1330 250 0 0 0.2 0.2 {layer=4}
T {matches side a} 1330 390 0 0 0.2 0.2 {layer=4}
T {latch at half the switch on the starved rail, so the state
with both rings latched alike is unstable at every corner,
where 0.3 of the switch held it at tt and when hot} 380 -60 0 0 0.2 0.2 {layer=4}
T {latch at half the switch on the starved rail, as MLP_a} 380 420 0 0 0.2 0.2 {layer=4}
T {matches side a} 1000 110 0 0 0.2 0.2 {layer=4}
T {matches side a} 1000 270 0 0 0.2 0.2 {layer=4}
N 20 30 20 70 {}
N 20 70 20 110 {}
N 20 170 20 220 {}
N 20 220 20 270 {}
N 20 330 20 370 {}
N 20 370 20 410 {}
N -20 140 -20 220 {}
N -20 220 -20 300 {}
N 20 -100 20 -30 {}
N 20 470 20 540 {}
N -560 220 -20 220 {}
N 300 70 300 110 {}
N 20 70 300 70 {}
N 300 330 300 370 {}
N 20 370 300 370 {}
N 300 170 300 190 {}
N 300 190 300 220 {}
N 300 220 300 270 {}
N 20 220 300 220 {}
N 340 140 420 140 {}
N 420 140 420 250 {}
N 420 250 420 300 {}
N 340 300 420 300 {}
N 1180 30 1180 70 {}
N 1180 70 1180 110 {}
N 1180 170 1180 220 {}
N 1180 220 1180 270 {}
N 1180 330 1180 370 {}
N 1180 370 1180 410 {}
N 1220 140 1220 220 {}
N 1220 220 1220 300 {}
N 1180 -100 1180 -30 {}
N 1180 470 1180 540 {}
N 1220 220 1560 220 {}
N 900 70 900 110 {}
N 900 70 1180 70 {}
N 900 330 900 370 {}
N 900 370 1180 370 {}
N 900 170 900 220 {}
N 900 220 900 250 {}
N 900 250 900 270 {}
N 900 220 1180 220 {}
N 780 140 860 140 {}
N 780 140 780 190 {}
N 780 190 780 300 {}
N 780 300 860 300 {}
N 300 190 780 190 {}
N 420 250 900 250 {}
N -560 0 -20 0 {}
N -560 440 -20 440 {}
N -560 -100 20 -100 {}
N 20 -100 1180 -100 {}
N -560 540 20 540 {}
N 20 540 1180 540 {}
N 20 -30 20 0 {}
N 20 140 80 140 {}
N 20 300 80 300 {}
N 20 440 20 470 {}
N 240 140 300 140 {}
N 240 300 300 300 {}
N 1180 -30 1180 0 {}
N 1120 140 1180 140 {}
N 1120 300 1180 300 {}
N 1180 440 1180 470 {}
N 900 140 960 140 {}
N 900 300 960 300 {}
C {ipin.sym} -560 220 0 0 {name=p1 lab=in_a}
C {ipin.sym} 1560 220 0 1 {name=p2 lab=in_b}
C {opin.sym} 1560 -200 0 0 {name=p3 lab=out_a}
C {opin.sym} 1560 -170 0 0 {name=p4 lab=out_b}
C {ipin.sym} -560 0 0 0 {name=p5 lab=bias_p}
C {ipin.sym} -560 440 0 0 {name=p6 lab=bias_n}
C {iopin.sym} -560 -100 0 1 {name=p7 lab=vdd}
C {iopin.sym} -560 540 0 1 {name=p8 lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 0 0 0 {name=MPS_a L=0.35 W=16 nf=2 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 0 140 0 0 {name=MP_a L=0.15 W=14 nf=2 mult=1 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 0 300 0 0 {name=MN_a L=0.15 W=7 nf=2 mult=1 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 0 440 0 0 {name=MNS_a L=0.35 W=8 nf=2 mult=1 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1200 0 0 1 {name=MPS_b L=0.35 W=16 nf=2 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 1200 140 0 1 {name=MP_b L=0.15 W=14 nf=2 mult=1 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 1200 300 0 1 {name=MN_b L=0.15 W=7 nf=2 mult=1 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 1200 440 0 1 {name=MNS_b L=0.35 W=8 nf=2 mult=1 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 320 140 0 1 {name=MLP_a L=0.15 W=7 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 320 300 0 1 {name=MLN_a L=0.15 W=3.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 880 140 0 0 {name=MLP_b L=0.15 W=7 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 880 300 0 0 {name=MLN_b L=0.15 W=3.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_wire.sym} 20 200 0 1 {name=l1 sig_type=std_logic lab=out_a}
C {lab_wire.sym} 20 70 0 1 {name=l2 sig_type=std_logic lab=p_a}
C {lab_wire.sym} 20 370 0 1 {name=l3 sig_type=std_logic lab=n_a}
C {lab_wire.sym} 1180 200 0 0 {name=l4 sig_type=std_logic lab=out_b}
C {lab_wire.sym} 1180 70 0 0 {name=l5 sig_type=std_logic lab=p_b}
C {lab_wire.sym} 1180 370 0 0 {name=l6 sig_type=std_logic lab=n_b}
C {lab_pin.sym} 1220 0 0 1 {name=l7 sig_type=std_logic lab=bias_p}
C {lab_pin.sym} 1220 440 0 1 {name=l8 sig_type=std_logic lab=bias_n}
C {lab_pin.sym} 80 140 0 1 {name=l9 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 80 300 0 1 {name=l10 sig_type=std_logic lab=vss}
C {lab_pin.sym} 240 140 0 0 {name=l11 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 240 300 0 0 {name=l12 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1120 140 0 0 {name=l13 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1120 300 0 0 {name=l14 sig_type=std_logic lab=vss}
C {lab_pin.sym} 960 140 0 1 {name=l15 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 960 300 0 1 {name=l16 sig_type=std_logic lab=vss}
