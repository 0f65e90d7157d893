v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Beta multiplier with start-up} -1260 -300 0 0 0.6 0.6 {}
T {matches M3} 370 -20 0 0 0.2 0.2 {layer=4}
T {weak inversion at 5 uA} 370 280 0 0 0.2 0.2 {layer=4}
T {5 uA to the pump} 730 -20 0 0 0.2 0.2 {layer=4}
T {5 uA to the dump buffer} 1030 -20 0 0 0.2 0.2 {layer=4}
T {5 uA to the delay trim} 1330 -20 0 0 0.2 0.2 {layer=4}
T {5 uA to the VCO} 1630 -20 0 0 0.2 0.2 {layer=4}
T {weak pull-up, about 0.3 uA} -970 -20 0 0 0.2 0.2 {layer=4}
T {turns start-up off once M1
conducts} -970 280 0 0 0.2 0.2 {layer=4}
T {start-up pull on the PMOS
gate} -570 280 0 0 0.2 0.2 {layer=4}
T {long mirror for low output conductance} -370 -20 0 0 0.2 0.2 {layer=4}
T {eight times M1 gives n VT ln 8 across R1} -370 250 0 0 0.2 0.2 {layer=4}
T {sets 5 uA from n VT ln 8} -360 390 0 0 0.2 0.2 {layer=4}
T {holds the mirror gate
against supply steps} 140 -100 0 0 0.2 0.2 {layer=4}
N 20 0 120 0 {}
N 120 0 220 0 {}
N 20 300 120 300 {}
N 120 300 220 300 {}
N -20 30 -20 60 {}
N -20 60 -20 150 {}
N -20 150 -20 270 {}
N 260 30 260 240 {}
N 260 240 260 270 {}
N -20 60 120 60 {}
N 120 0 120 60 {}
N 120 240 260 240 {}
N 120 240 120 300 {}
N -20 330 -20 370 {}
N 120 -30 120 0 {}
N -1080 30 -1080 200 {}
N -1080 200 -1080 270 {}
N -1080 200 -760 200 {}
N -760 200 -760 300 {}
N -760 300 -720 300 {}
N -680 150 -680 270 {}
N -680 150 -20 150 {}
N 620 30 620 220 {}
N 620 220 1760 220 {}
N 920 30 920 180 {}
N 920 180 1760 180 {}
N 1220 30 1220 140 {}
N 1220 140 1760 140 {}
N 1520 30 1520 100 {}
N 1520 100 1760 100 {}
N -20 -140 -20 -30 {}
N 260 -140 260 -30 {}
N -1080 -140 -1080 -30 {}
N 620 -140 620 -30 {}
N 920 -140 920 -30 {}
N 1220 -140 1220 -30 {}
N 1520 -140 1520 -30 {}
N 120 -140 120 -90 {}
N 260 330 260 500 {}
N -20 430 -20 500 {}
N -680 330 -680 500 {}
N -1080 330 -1080 500 {}
N -1260 -140 -1080 -140 {}
N -1080 -140 -20 -140 {}
N -20 -140 120 -140 {}
N 120 -140 260 -140 {}
N 260 -140 620 -140 {}
N 620 -140 920 -140 {}
N 920 -140 1220 -140 {}
N 1220 -140 1520 -140 {}
N -1260 500 -1080 500 {}
N -1080 500 -680 500 {}
N -680 500 -20 500 {}
N -20 500 260 500 {}
N -20 -30 -20 0 {}
N 260 -30 260 0 {}
N -110 300 -20 300 {}
N 260 300 260 330 {}
N -1080 -30 -1080 0 {}
N -1080 300 -1080 330 {}
N -680 300 -680 330 {}
N 620 -30 620 0 {}
N 920 -30 920 0 {}
N 1220 -30 1220 0 {}
N 1520 -30 1520 0 {}
N -100 400 -40 400 {}
C {opin.sym} 1760 220 0 0 {name=p1 lab=bias_pump}
C {opin.sym} 1760 180 0 0 {name=p2 lab=bias_buffer}
C {opin.sym} 1760 140 0 0 {name=p3 lab=bias_delay}
C {opin.sym} 1760 100 0 0 {name=p4 lab=bias_vco}
C {iopin.sym} -1260 -140 0 1 {name=p5 lab=vdd}
C {iopin.sym} -1260 500 0 1 {name=p6 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 240 300 0 0 {name=M1 L=1 W=10 nf=2 mult=1 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 0 300 0 1 {name=M2 L=1 W=10 nf=2 mult=8 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/res_high_po.sym} -20 400 0 0 {name=R1 W=0.69 L=31.5 mult=1 model=res_high_po spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 0 0 0 1 {name=M3 L=2 W=4 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 240 0 0 0 {name=M4 L=2 W=4 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 600 0 0 0 {name=M5 L=2 W=4 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 900 0 0 0 {name=M6 L=2 W=4 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 1200 0 0 0 {name=M7 L=2 W=4 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 1500 0 0 0 {name=M8 L=2 W=4 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} -700 300 0 0 {name=M9 L=0.5 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} -1100 0 0 0 {name=M10 L=20 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} -1100 300 0 0 {name=M11 L=0.5 W=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 120 -60 2 0 {name=C1 W=10 L=10 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {lab_wire.sym} -20 220 0 1 {name=l1 sig_type=std_logic lab=ndeg}
C {lab_wire.sym} 260 200 0 0 {name=l2 sig_type=std_logic lab=nbias}
C {lab_wire.sym} -20 350 0 1 {name=l3 sig_type=std_logic lab=source}
C {lab_pin.sym} -1120 0 0 0 {name=l4 sig_type=std_logic lab=vss}
C {lab_pin.sym} -1120 300 0 0 {name=l5 sig_type=std_logic lab=nbias}
C {lab_wire.sym} -1080 120 0 1 {name=l6 sig_type=std_logic lab=start}
C {lab_pin.sym} 580 0 0 0 {name=l7 sig_type=std_logic lab=ndeg}
C {lab_pin.sym} 880 0 0 0 {name=l8 sig_type=std_logic lab=ndeg}
C {lab_pin.sym} 1180 0 0 0 {name=l9 sig_type=std_logic lab=ndeg}
C {lab_pin.sym} 1480 0 0 0 {name=l10 sig_type=std_logic lab=ndeg}
C {lab_pin.sym} -110 300 0 0 {name=l11 sig_type=std_logic lab=vss}
C {lab_pin.sym} -100 400 0 0 {name=l12 sig_type=std_logic lab=vss}
