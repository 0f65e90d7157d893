v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Rising-edge TSPC flip-flop} -200 -220 0 0 0.6 0.6 {}
T {two-high pull-up of the input latch} 130 -20 0 0 0.2 0.2 {layer=4}
T {two-high pull-up of the input latch} 170 80 0 0 0.2 0.2 {layer=4}
T {input latch pull-down, light on d} 130 300 0 0 0.2 0.2 {layer=4}
T {precharge within half a period} 570 -20 0 0 0.2 0.2 {layer=4}
T {fast evaluation keeps the output glitch
small} 610 200 0 0 0.2 0.2 {layer=4}
T {fast evaluation keeps the output glitch
small} 570 300 0 0 0.2 0.2 {layer=4}
T {output latch pull-up} 1010 -20 0 0 0.2 0.2 {layer=4}
T {output latch pull-down} 1050 200 0 0 0.2 0.2 {layer=4}
T {output latch pull-down} 1010 300 0 0 0.2 0.2 {layer=4}
T {rise and fall of q matched in the
detector} 1450 -20 0 0 0.2 0.2 {layer=4}
T {drives one flip-flop, two XOR inputs and
a buffer} 1450 300 0 0 0.2 0.2 {layer=4}
N 20 30 20 70 {}
N 20 130 20 220 {}
N 20 220 20 290 {}
N -100 0 -20 0 {}
N -100 0 -100 160 {}
N -100 160 -100 320 {}
N -100 320 -20 320 {}
N -180 160 -100 160 {}
N 460 30 460 110 {}
N 460 110 460 190 {}
N 460 250 460 290 {}
N 20 220 420 220 {}
N 900 30 900 110 {}
N 900 110 900 190 {}
N 900 250 900 290 {}
N 780 0 860 0 {}
N 780 0 780 110 {}
N 780 110 780 320 {}
N 780 320 860 320 {}
N 460 110 780 110 {}
N 1300 0 1300 110 {}
N 1300 110 1300 320 {}
N 1340 30 1340 160 {}
N 1340 160 1340 290 {}
N 900 110 1300 110 {}
N 1340 160 1460 160 {}
N 20 -80 20 -30 {}
N 460 -80 460 -30 {}
N 900 -80 900 -30 {}
N 1340 -80 1340 -30 {}
N 20 350 20 400 {}
N 460 350 460 400 {}
N 900 350 900 400 {}
N 1340 350 1340 400 {}
N -180 -80 20 -80 {}
N 20 -80 460 -80 {}
N 460 -80 900 -80 {}
N 900 -80 1340 -80 {}
N -180 400 20 400 {}
N 20 400 460 400 {}
N 460 400 900 400 {}
N 900 400 1340 400 {}
N 20 -30 20 0 {}
N 20 100 110 100 {}
N 20 320 20 350 {}
N 460 -30 460 0 {}
N 460 220 550 220 {}
N 460 320 460 350 {}
N 900 -30 900 0 {}
N 900 220 990 220 {}
N 900 320 900 350 {}
N 1340 -30 1340 0 {}
N 1340 320 1340 350 {}
C {ipin.sym} -180 160 0 0 {name=p1 lab=d}
C {ipin.sym} -180 -150 0 0 {name=p2 lab=clock}
C {opin.sym} 1460 160 0 0 {name=p3 lab=q}
C {iopin.sym} -180 -80 0 1 {name=p4 lab=vdd}
C {iopin.sym} -180 400 0 1 {name=p5 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 0 0 0 0 {name=M1 L=0.15 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 0 100 0 0 {name=M2 L=0.15 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 0 320 0 0 {name=M3 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 440 0 0 0 {name=M4 L=0.15 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 440 220 0 0 {name=M5 L=0.15 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 440 320 0 0 {name=M6 L=0.15 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 880 0 0 0 {name=M7 L=0.15 W=1.5 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 880 220 0 0 {name=M8 L=0.15 W=0.84 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 880 320 0 0 {name=M9 L=0.15 W=0.84 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 1320 320 0 0 {name=M10 L=0.15 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 1320 0 0 0 {name=M11 L=0.15 W=1.68 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} -20 100 0 0 {name=l1 sig_type=std_logic lab=clock}
C {lab_wire.sym} 20 60 0 1 {name=l2 sig_type=std_logic lab=p1}
C {lab_wire.sym} 140 220 0 0 {name=l3 sig_type=std_logic lab=x}
C {lab_pin.sym} 420 0 0 0 {name=l4 sig_type=std_logic lab=clock}
C {lab_pin.sym} 420 320 0 0 {name=l5 sig_type=std_logic lab=clock}
C {lab_wire.sym} 460 270 0 1 {name=l6 sig_type=std_logic lab=n2}
C {lab_wire.sym} 580 110 0 0 {name=l7 sig_type=std_logic lab=y}
C {lab_pin.sym} 860 220 0 0 {name=l8 sig_type=std_logic lab=clock}
C {lab_wire.sym} 900 270 0 1 {name=l9 sig_type=std_logic lab=n3}
C {lab_wire.sym} 1020 110 0 0 {name=l10 sig_type=std_logic lab=qb}
C {lab_pin.sym} 110 100 0 1 {name=l11 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 550 220 0 1 {name=l12 sig_type=std_logic lab=vss}
C {lab_pin.sym} 990 220 0 1 {name=l13 sig_type=std_logic lab=vss}
