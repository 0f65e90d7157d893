v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Ring tap buffer} -160 -200 0 0 0.6 0.6 {}
T {first stage, 3.4 times the NMOS} 130 -20 0 0 0.2 0.2 {layer=4}
T {first stage, trip point set with MP1 for
equal clock and clock_b crossings over
corners} 130 140 0 0 0.2 0.2 {layer=4}
T {three times the NMOS} 550 -20 0 0 0.2 0.2 {layer=4}
T {drives about 30 fF with edges near 60 ps,
which keeps its rise and fall delays close
at every corner} 550 140 0 0 0.2 0.2 {layer=4}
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
N 20 80 180 80 {}
N 180 80 400 80 {}
N 180 80 180 120 {}
N 180 120 220 120 {}
N 440 80 560 80 {}
N -120 -80 20 -80 {}
N 20 -80 440 -80 {}
N -120 240 20 240 {}
N 20 240 440 240 {}
C {ipin.sym} -120 80 0 0 {name=p1 lab=in}
C {iopin.sym} 220 120 0 0 {name=p2 lab=mid}
C {opin.sym} 560 80 0 0 {name=p3 lab=out}
C {iopin.sym} -120 -80 0 1 {name=p4 lab=vdd}
C {iopin.sym} -120 240 0 1 {name=p5 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 0 160 0 0 {name=MN1 L=0.15 W=2.2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 0 0 0 0 {name=MP1 L=0.15 W=7.5 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 420 160 0 0 {name=MN2 L=0.15 W=3 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 420 0 0 0 {name=MP2 L=0.15 W=9 nf=2 mult=1 model=pfet_01v8 spiceprefix=X}
