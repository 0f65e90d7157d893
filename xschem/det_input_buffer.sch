v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Data input buffer} -160 -200 0 0 0.6 0.6 {}
T {twice the NMOS for equal edges} 130 -20 0 0 0.2 0.2 {layer=4}
T {restores the 100 ps input edges} 130 140 0 0 0.2 0.2 {layer=4}
T {twice the NMOS for equal edges} 550 -20 0 0 0.2 0.2 {layer=4}
T {drives a flip-flop and the delay line} 550 140 0 0 0.2 0.2 {layer=4}
N -20 0 -20 80 {}
N -20 80 -20 160 {}
N 20 30 20 80 {}
N 20 80 20 130 {}
N 400 0 400 80 {}
N 400 80 400 160 {}
N 440 30 440 80 {}
N 440 80 440 130 {}
N 20 -80 20 -30 {}
N 20 190 20 240 {}
N 20 -30 20 0 {}
N 20 160 20 190 {}
N 440 -80 440 -30 {}
N 440 190 440 240 {}
N 440 -30 440 0 {}
N 440 160 440 190 {}
N -120 80 -20 80 {}
N 20 80 400 80 {}
N 440 80 560 80 {}
N -120 -80 20 -80 {}
N 20 -80 440 -80 {}
N -120 240 20 240 {}
N 20 240 440 240 {}
C {ipin.sym} -120 80 0 0 {name=p1 lab=a}
C {opin.sym} 560 80 0 0 {name=p2 lab=y}
C {iopin.sym} -120 -80 0 1 {name=p3 lab=vdd}
C {iopin.sym} -120 240 0 1 {name=p4 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 0 160 0 0 {name=M1 L=0.15 W=0.64 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 0 0 0 0 {name=M2 L=0.15 W=1.28 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 420 160 0 0 {name=M3 L=0.15 W=1.26 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 420 0 0 0 {name=M4 L=0.15 W=2.52 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_wire.sym} 80 80 0 0 {name=l1 sig_type=std_logic lab=mid}
