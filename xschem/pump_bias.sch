v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Pump bias and cascode references} -380 -260 0 0 0.6 0.6 {}
T {cascode at sink cascode density} -400 210 0 0 0.2 0.2 {layer=4}
T {reference, copy of one sink unit} -400 350 0 0 0.2 0.2 {layer=4}
T {diode for the cascode bias current} 180 -20 0 0 0.2 0.2 {layer=4}
T {5 uA copy, needs no cascode to
start} 180 440 0 0 0.2 0.2 {layer=4}
T {5 uA into the cascode diode} 850 -20 0 0 0.2 0.2 {layer=4}
T {sets sink unit drains near 0.25 V} 850 380 0 0 0.2 0.2 {layer=4}
T {sets source drains near vdd - 0.25 V} 1330 -20 0 0 0.2 0.2 {layer=4}
T {5 uA for the PMOS cascode diode} 1330 380 0 0 0.2 0.2 {layer=4}
T {PMOS reference, one fifth of a
source arm} 1880 -20 0 0 0.2 0.2 {layer=4}
T {accurate 5 uA for the PMOS reference} 1880 380 0 0 0.2 0.2 {layer=4}
T {cascode at source cascode density} 1880 80 0 0 0.2 0.2 {layer=4}
T {cascode, matches the reference drain
voltage} 1880 240 0 0 0.2 0.2 {layer=4}
N 20 270 20 370 {}
N -380 160 -100 160 {}
N -100 160 20 160 {}
N 20 160 20 210 {}
N -100 160 -100 400 {}
N -100 400 -20 400 {}
N 460 30 460 60 {}
N 460 60 460 370 {}
N 740 30 740 300 {}
N 740 300 740 370 {}
N 500 0 600 0 {}
N 600 0 700 0 {}
N 460 60 600 60 {}
N 600 0 600 60 {}
N 640 300 740 300 {}
N 640 300 640 400 {}
N 640 400 700 400 {}
N 1220 30 1220 60 {}
N 1220 60 1220 370 {}
N 1120 60 1220 60 {}
N 1120 0 1120 60 {}
N 1120 0 1180 0 {}
N 1740 30 1740 90 {}
N 1740 150 1740 190 {}
N 1740 190 1740 230 {}
N 1740 290 1740 370 {}
N 1740 190 1840 190 {}
N 1840 190 2240 190 {}
N 1840 0 1840 190 {}
N 1780 0 1840 0 {}
N 460 -100 460 -30 {}
N 740 -100 740 -30 {}
N 1220 -100 1220 -30 {}
N 1740 -100 1740 -30 {}
N 20 430 20 500 {}
N 460 430 460 500 {}
N 740 430 740 500 {}
N 1220 430 1220 500 {}
N 1740 430 1740 500 {}
N -380 -100 460 -100 {}
N 460 -100 740 -100 {}
N 740 -100 1220 -100 {}
N 1220 -100 1740 -100 {}
N -380 500 20 500 {}
N 20 500 460 500 {}
N 460 500 740 500 {}
N 740 500 1220 500 {}
N 1220 500 1740 500 {}
N 20 240 110 240 {}
N 20 400 20 430 {}
N 460 -30 460 0 {}
N 460 400 460 430 {}
N 740 -30 740 0 {}
N 740 400 740 430 {}
N 1220 -30 1220 0 {}
N 1220 400 1220 430 {}
N 1740 -30 1740 0 {}
N 1650 120 1740 120 {}
N 1650 260 1740 260 {}
N 1740 400 1740 430 {}
C {ipin.sym} -380 160 0 0 {name=p1 lab=bias_pump}
C {opin.sym} 2240 -200 0 0 {name=p2 lab=vbnc}
C {opin.sym} 2240 190 0 0 {name=p3 lab=vbp}
C {opin.sym} 2240 -170 0 0 {name=p4 lab=vbpc}
C {iopin.sym} -380 -100 0 1 {name=p5 lab=vdd}
C {iopin.sym} -380 500 0 1 {name=p6 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 0 400 0 0 {name=MN1 L=2 W=4 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 0 240 0 0 {name=MN2 L=0.5 W=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 480 400 0 1 {name=MN3 L=2 W=4 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 480 0 0 1 {name=MP4 L=2 W=14 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 720 0 0 0 {name=MP5 L=2 W=14 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 720 400 0 0 {name=MN6 L=1.6 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 1200 400 0 0 {name=MN7 L=2 W=4 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 1200 0 0 0 {name=MP8 L=1 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 1760 400 0 1 {name=MN9 L=2 W=4 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 1760 260 0 1 {name=MN10 L=0.5 W=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 1760 0 0 1 {name=MP11 L=2 W=14 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 1760 120 0 1 {name=MP12 L=0.5 W=4 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} -20 240 0 0 {name=l1 sig_type=std_logic lab=vbnc}
C {lab_wire.sym} 20 320 0 0 {name=l2 sig_type=std_logic lab=nref}
C {lab_pin.sym} 500 400 0 1 {name=l3 sig_type=std_logic lab=bias_pump}
C {lab_wire.sym} 460 200 0 1 {name=l4 sig_type=std_logic lab=nstart}
C {lab_wire.sym} 740 200 0 0 {name=l5 sig_type=std_logic lab=vbnc}
C {lab_pin.sym} 1180 400 0 0 {name=l6 sig_type=std_logic lab=bias_pump}
C {lab_wire.sym} 1220 200 0 0 {name=l7 sig_type=std_logic lab=vbpc}
C {lab_pin.sym} 1780 120 0 1 {name=l8 sig_type=std_logic lab=vbpc}
C {lab_pin.sym} 1780 260 0 1 {name=l9 sig_type=std_logic lab=vbnc}
C {lab_pin.sym} 1780 400 0 1 {name=l10 sig_type=std_logic lab=bias_pump}
C {lab_wire.sym} 1740 90 0 1 {name=l11 sig_type=std_logic lab=pref}
C {lab_wire.sym} 1740 330 0 1 {name=l12 sig_type=std_logic lab=ncopy}
C {lab_pin.sym} 110 240 0 1 {name=l13 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1650 120 0 0 {name=l14 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1650 260 0 0 {name=l15 sig_type=std_logic lab=vss}
