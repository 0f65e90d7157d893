v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Clock phase aligner} -260 -240 0 0 0.6 0.6 {}
T {pulls the two phases into step} 50 -60 0 0 0.2 0.2 {layer=4}
T {pulls the two phases into step} 50 280 0 0 0.2 0.2 {layer=4}
T {matches MP1} 490 -60 0 0 0.2 0.2 {layer=4}
T {matches MN1} 490 280 0 0 0.2 0.2 {layer=4}
N 20 -80 20 -30 {}
N 20 -30 20 0 {}
N 20 150 20 200 {}
N 20 120 20 150 {}
N -20 0 -20 60 {}
N -20 60 -20 120 {}
N 20 30 20 60 {}
N 20 60 20 90 {}
N 460 -80 460 -30 {}
N 460 -30 460 0 {}
N 460 150 460 200 {}
N 460 120 460 150 {}
N 420 0 420 60 {}
N 420 60 420 120 {}
N 460 30 460 60 {}
N 460 60 460 90 {}
N -200 -80 20 -80 {}
N 20 -80 460 -80 {}
N -200 200 20 200 {}
N 20 200 460 200 {}
N 20 60 420 60 {}
N 460 60 540 60 {}
N 540 60 540 260 {}
N -100 260 540 260 {}
N -100 60 -100 260 {}
N -100 60 -20 60 {}
C {iopin.sym} -240 -160 0 1 {name=p1 lab=one}
C {iopin.sym} -240 -130 0 1 {name=p2 lab=two}
C {iopin.sym} -200 -80 0 1 {name=p3 lab=vdd}
C {iopin.sym} -200 200 0 1 {name=p4 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 0 120 0 0 {name=MN1 L=0.15 W=0.84 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 0 0 0 0 {name=MP1 L=0.15 W=1.68 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 440 120 0 0 {name=MN2 L=0.15 W=0.84 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 440 0 0 0 {name=MP2 L=0.15 W=1.68 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_wire.sym} 100 60 0 0 {name=l1 sig_type=std_logic lab=one}
C {lab_wire.sym} 500 60 0 0 {name=l2 sig_type=std_logic lab=two}
