v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Pump source arm, cascoded and steered} -480 -240 0 0 0.6 0.6 {}
T {25 uA, five reference fingers, long for
matching} 130 -20 0 0 0.2 0.2 {layer=4}
T {cascode for flat current over vctrl} 170 120 0 0 0.2 0.2 {layer=4}
T {low threshold to pass current at vctrl
0.6 V} -440 440 0 0 0.2 0.2 {layer=4}
T {matched to the vctrl switch} 180 440 0 0 0.2 0.2 {layer=4}
N 20 30 20 110 {}
N -440 0 -20 0 {}
N -440 140 -20 140 {}
N 20 170 20 250 {}
N -120 250 -120 290 {}
N -120 250 20 250 {}
N 20 250 160 250 {}
N 160 250 160 290 {}
N -120 350 -120 420 {}
N -440 420 -120 420 {}
N 160 350 160 420 {}
N 160 420 400 420 {}
N 20 -100 20 -30 {}
N -440 -100 20 -100 {}
N 20 -30 20 0 {}
N 20 140 110 140 {}
N -210 320 -120 320 {}
N 160 320 250 320 {}
C {ipin.sym} -440 -170 0 0 {name=p1 lab=up}
C {ipin.sym} -440 -140 0 0 {name=p2 lab=up_b}
C {ipin.sym} -440 0 0 0 {name=p3 lab=vbp}
C {ipin.sym} -440 140 0 0 {name=p4 lab=vbpc}
C {iopin.sym} -440 420 0 1 {name=p5 lab=vctrl}
C {iopin.sym} 400 420 0 0 {name=p6 lab=dump}
C {iopin.sym} -440 -100 0 1 {name=p7 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 0 0 0 0 {name=MP1 L=2 W=70 nf=5 mult=1 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 0 140 0 0 {name=MP2 L=0.5 W=20 nf=2 mult=1 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_lvt.sym} -100 320 0 1 {name=MP3 L=0.35 W=4 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 140 320 0 0 {name=MP4 L=0.35 W=4 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_wire.sym} 20 80 0 0 {name=l1 sig_type=std_logic lab=nsource}
C {lab_wire.sym} 100 250 0 0 {name=l2 sig_type=std_logic lab=nsteer}
C {lab_pin.sym} -80 320 0 1 {name=l3 sig_type=std_logic lab=up_b}
C {lab_pin.sym} 120 320 0 0 {name=l4 sig_type=std_logic lab=up}
C {lab_pin.sym} 110 140 0 1 {name=l5 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -210 320 0 0 {name=l6 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 250 320 0 1 {name=l7 sig_type=std_logic lab=vdd}
