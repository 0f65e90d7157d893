v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Loop filter, second order, with its test switch} -320 -200 0 0 0.6 0.6 {}
T {12 kohm, crossover kept low
against the VCO's lag} 110 50 0 0 0.2 0.2 {layer=4}
T {six 1 pF units, loop
bandwidth near 4 MHz} 110 200 0 0 0.2 0.2 {layer=4}
T {1 pF, a sixth of C1, holds the
first step of each packet to
25 mV} 410 130 0 0 0.2 0.2 {layer=4}
T {off in use, long channel for
low leakage at 105 C} 740 270 0 0 0.2 0.2 {layer=4}
T {passes the top of the range
while forced} 1000 270 0 0 0.2 0.2 {layer=4}
T {weak pull-down, switch off when the
test pin is left open} 40 890 0 0 0.2 0.2 {layer=4}
T {inverter for the PMOS gate, static} 650 620 0 0 0.2 0.2 {layer=4}
T {inverter for the PMOS gate, static} 650 780 0 0 0.2 0.2 {layer=4}
N -320 0 0 0 {}
N 0 0 300 0 {}
N 300 0 760 0 {}
N 0 0 0 50 {}
N 0 110 0 190 {}
N 300 0 300 130 {}
N 0 250 0 360 {}
N 300 190 300 360 {}
N -40 80 -20 80 {}
N 780 0 780 80 {}
N 780 80 780 130 {}
N 780 80 1040 80 {}
N 1040 80 1040 130 {}
N 780 190 780 240 {}
N 780 240 1040 240 {}
N 1040 190 1040 240 {}
N 1040 240 1260 240 {}
N 760 0 780 0 {}
N -320 360 0 360 {}
N 0 360 300 360 {}
N -320 720 200 720 {}
N 200 720 480 720 {}
N 200 720 200 790 {}
N 480 640 480 720 {}
N 480 720 480 800 {}
N 520 670 520 720 {}
N 520 720 520 770 {}
N 520 720 620 720 {}
N 520 520 520 610 {}
N 520 830 520 940 {}
N 200 850 200 940 {}
N -320 520 520 520 {}
N -320 940 200 940 {}
N 200 940 520 940 {}
N 780 160 840 160 {}
N 1040 160 1100 160 {}
N 200 820 200 850 {}
N 520 610 520 640 {}
N 520 800 520 830 {}
C {iopin.sym} -320 0 0 1 {name=p1 lab=vctrl}
C {iopin.sym} 1260 240 0 0 {name=p2 lab=vctrl_pin}
C {ipin.sym} -320 720 0 0 {name=p3 lab=vctrl_test}
C {iopin.sym} -320 520 0 1 {name=p4 lab=vdd}
C {iopin.sym} -320 360 0 1 {name=p5 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 0 80 0 0 {name=R1 W=0.69 L=24.7 mult=1 model=res_high_po spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 220 0 0 {name=C1 W=22.2 L=22.2 MF=6 model=cap_mim_m3_1 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 300 160 0 0 {name=C2 W=22.2 L=22.2 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 500 800 0 0 {name=MNI L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 500 640 0 0 {name=MPI L=0.15 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 760 160 0 0 {name=MNS L=0.5 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 1020 160 2 1 {name=MPS L=0.5 W=2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 180 820 0 0 {name=MPULL L=8 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_wire.sym} 0 150 0 1 {name=l1 sig_type=std_logic lab=zero}
C {lab_pin.sym} -40 80 0 0 {name=l2 sig_type=std_logic lab=vss}
C {lab_pin.sym} 740 160 0 0 {name=l3 sig_type=std_logic lab=vctrl_test}
C {lab_pin.sym} 1000 160 0 0 {name=l4 sig_type=std_logic lab=test_b}
C {lab_pin.sym} 160 820 0 0 {name=l5 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 620 720 0 1 {name=l6 sig_type=std_logic lab=test_b}
C {lab_pin.sym} -320 940 0 0 {name=l7 sig_type=std_logic lab=vss}
C {lab_pin.sym} 840 160 0 1 {name=l8 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1100 160 0 1 {name=l9 sig_type=std_logic lab=vdd}
