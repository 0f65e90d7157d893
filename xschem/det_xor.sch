v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Complementary XOR with balanced outputs} -280 -240 0 0 0.6 0.6 {}
T {pass gate matches the inverter delay} -40 150 0 0 0.2 0.2 {layer=4}
T {pass gate matches the inverter delay} 220 150 0 0 0.2 0.2 {layer=4}
T {passes b while a is high} 920 150 0 0 0.2 0.2 {layer=4}
T {passes b while a is high} 1180 150 0 0 0.2 0.2 {layer=4}
T {passes b inverted while a is low} 1480 150 0 0 0.2 0.2 {layer=4}
T {passes b inverted while a is low} 1740 150 0 0 0.2 0.2 {layer=4}
T {rising edge kept level with the pass
gate} 730 -20 0 0 0.2 0.2 {layer=4}
T {drives the select gates} 730 140 0 0 0.2 0.2 {layer=4}
T {sized with the NMOS for equal edges} 2290 -20 0 0 0.2 0.2 {layer=4}
T {drives a steering gate and 10 fF} 2290 140 0 0 0.2 0.2 {layer=4}
T {pass gate matches the inverter delay} -40 710 0 0 0.2 0.2 {layer=4}
T {pass gate matches the inverter delay} 220 710 0 0 0.2 0.2 {layer=4}
T {mirror of the XNOR mux} 920 710 0 0 0.2 0.2 {layer=4}
T {mirror of the XNOR mux} 1180 710 0 0 0.2 0.2 {layer=4}
T {mirror of the XNOR mux} 1480 710 0 0 0.2 0.2 {layer=4}
T {mirror of the XNOR mux} 1740 710 0 0 0.2 0.2 {layer=4}
T {twice the NMOS for equal edges} 730 540 0 0 0.2 0.2 {layer=4}
T {drives two mux data inputs} 730 700 0 0 0.2 0.2 {layer=4}
T {sized with the NMOS for equal edges} 2290 540 0 0 0.2 0.2 {layer=4}
T {drives a steering gate and 10 fF} 2290 700 0 0 0.2 0.2 {layer=4}
T {keeps the mux off the driving
flip-flop output} -700 170 0 0 0.2 0.2 {layer=4}
T {as the flip-flop output stage} -700 -60 0 0 0.2 0.2 {layer=4}
T {keeps the mux off the driving
flip-flop output} -700 730 0 0 0.2 0.2 {layer=4}
T {as the flip-flop output stage} -700 500 0 0 0.2 0.2 {layer=4}
T {Both inputs are inverted first, so the outputs keep their sense.} -700 -200 0 0 0.3 0.3 {}
N -640 80 -520 80 {}
N -520 0 -520 80 {}
N -520 80 -520 160 {}
N -480 30 -480 80 {}
N -480 80 -480 130 {}
N -480 80 -420 80 {}
N -480 -80 -480 -30 {}
N -480 -30 -480 0 {}
N -480 160 -480 190 {}
N -480 190 -480 240 {}
N -480 -80 -240 -80 {}
N -480 240 -240 240 {}
N -640 640 -520 640 {}
N -520 560 -520 640 {}
N -520 640 -520 720 {}
N -480 590 -480 640 {}
N -480 640 -480 690 {}
N -480 640 -420 640 {}
N -480 480 -480 530 {}
N -480 530 -480 560 {}
N -480 720 -480 750 {}
N -480 750 -480 800 {}
N -480 480 -240 480 {}
N -480 800 -240 800 {}
N 20 30 20 50 {}
N 20 30 280 30 {}
N 280 30 280 50 {}
N -240 130 20 130 {}
N 20 130 280 130 {}
N 280 130 480 130 {}
N 480 80 480 130 {}
N 20 110 20 130 {}
N 280 110 280 130 {}
N 280 30 400 30 {}
N 580 0 580 80 {}
N 580 80 580 160 {}
N 620 30 620 80 {}
N 620 80 620 130 {}
N 480 80 580 80 {}
N 620 80 680 80 {}
N 980 110 980 130 {}
N 980 130 1240 130 {}
N 1240 110 1240 130 {}
N 900 130 980 130 {}
N 980 30 980 50 {}
N 1240 30 1240 50 {}
N 1540 110 1540 130 {}
N 1540 130 1800 130 {}
N 1800 110 1800 130 {}
N 1460 130 1540 130 {}
N 1540 30 1540 50 {}
N 1800 30 1800 50 {}
N 2140 0 2140 30 {}
N 2140 30 2140 160 {}
N 2180 30 2180 80 {}
N 2180 80 2180 130 {}
N 980 30 1240 30 {}
N 1240 30 1540 30 {}
N 1540 30 1800 30 {}
N 1800 30 2140 30 {}
N 2180 80 2280 80 {}
N 620 -80 620 -30 {}
N 2180 -80 2180 -30 {}
N 620 190 620 240 {}
N 2180 190 2180 240 {}
N -240 -80 620 -80 {}
N 620 -80 2180 -80 {}
N -240 240 620 240 {}
N 620 240 2180 240 {}
N 20 590 20 610 {}
N 20 590 280 590 {}
N 280 590 280 610 {}
N -240 690 20 690 {}
N 20 690 280 690 {}
N 280 690 480 690 {}
N 480 640 480 690 {}
N 20 670 20 690 {}
N 280 670 280 690 {}
N 280 590 400 590 {}
N 580 560 580 640 {}
N 580 640 580 720 {}
N 620 590 620 640 {}
N 620 640 620 690 {}
N 480 640 580 640 {}
N 620 640 680 640 {}
N 980 670 980 690 {}
N 980 690 1240 690 {}
N 1240 670 1240 690 {}
N 900 690 980 690 {}
N 980 590 980 610 {}
N 1240 590 1240 610 {}
N 1540 670 1540 690 {}
N 1540 690 1800 690 {}
N 1800 670 1800 690 {}
N 1460 690 1540 690 {}
N 1540 590 1540 610 {}
N 1800 590 1800 610 {}
N 2140 560 2140 590 {}
N 2140 590 2140 720 {}
N 2180 590 2180 640 {}
N 2180 640 2180 690 {}
N 980 590 1240 590 {}
N 1240 590 1540 590 {}
N 1540 590 1800 590 {}
N 1800 590 2140 590 {}
N 2180 640 2280 640 {}
N 620 480 620 530 {}
N 2180 480 2180 530 {}
N 620 750 620 800 {}
N 2180 750 2180 800 {}
N -240 480 620 480 {}
N 620 480 2180 480 {}
N -240 800 620 800 {}
N 620 800 2180 800 {}
N 20 80 110 80 {}
N 280 80 370 80 {}
N 620 -30 620 0 {}
N 620 160 620 190 {}
N 980 80 1070 80 {}
N 1240 80 1330 80 {}
N 1540 80 1630 80 {}
N 1800 80 1890 80 {}
N 2180 -30 2180 0 {}
N 2180 160 2180 190 {}
N 20 640 110 640 {}
N 280 640 370 640 {}
N 620 530 620 560 {}
N 620 720 620 750 {}
N 980 640 1070 640 {}
N 1240 640 1330 640 {}
N 1540 640 1630 640 {}
N 1800 640 1890 640 {}
N 2180 530 2180 560 {}
N 2180 720 2180 750 {}
C {ipin.sym} -640 80 0 0 {name=p1 lab=a}
C {ipin.sym} -640 640 0 0 {name=p2 lab=b}
C {opin.sym} 2280 80 0 0 {name=p3 lab=y}
C {opin.sym} 2280 640 0 0 {name=p4 lab=y_b}
C {iopin.sym} -240 -80 0 1 {name=p5 lab=vdd}
C {iopin.sym} -240 240 0 1 {name=p6 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 0 80 0 0 {name=M1 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 260 80 2 1 {name=M2 L=0.15 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 600 160 0 0 {name=M3 L=0.15 W=0.64 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 600 0 0 0 {name=M4 L=0.15 W=1.5 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 0 640 0 0 {name=M5 L=0.15 W=0.84 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 260 640 2 1 {name=M6 L=0.15 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 600 720 0 0 {name=M7 L=0.15 W=0.84 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 600 560 0 0 {name=M8 L=0.15 W=1.68 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 960 80 0 0 {name=M9 L=0.15 W=0.84 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 1220 80 2 1 {name=M10 L=0.15 W=1.26 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 1520 80 0 0 {name=M11 L=0.15 W=0.84 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 1780 80 2 1 {name=M12 L=0.15 W=1.26 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 960 640 0 0 {name=M13 L=0.15 W=0.84 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 1220 640 2 1 {name=M14 L=0.15 W=1.26 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 1520 640 0 0 {name=M15 L=0.15 W=0.84 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 1780 640 2 1 {name=M16 L=0.15 W=1.26 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 2160 160 0 0 {name=M17 L=0.15 W=1.1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 2160 0 0 0 {name=M18 L=0.15 W=1.68 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 2160 720 0 0 {name=M19 L=0.15 W=1.1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 2160 560 0 0 {name=M20 L=0.15 W=1.68 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} -20 80 0 0 {name=l1 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 240 80 0 0 {name=l2 sig_type=std_logic lab=vss}
C {lab_pin.sym} 400 30 0 1 {name=l3 sig_type=std_logic lab=a_true}
C {lab_pin.sym} 680 80 0 1 {name=l4 sig_type=std_logic lab=a_comp}
C {lab_pin.sym} 900 130 0 0 {name=l5 sig_type=std_logic lab=b_true}
C {lab_pin.sym} 940 80 0 0 {name=l6 sig_type=std_logic lab=a_true}
C {lab_pin.sym} 1200 80 0 0 {name=l7 sig_type=std_logic lab=a_comp}
C {lab_pin.sym} 1460 130 0 0 {name=l8 sig_type=std_logic lab=b_comp}
C {lab_pin.sym} 1500 80 0 0 {name=l9 sig_type=std_logic lab=a_comp}
C {lab_pin.sym} 1760 80 0 0 {name=l10 sig_type=std_logic lab=a_true}
C {lab_wire.sym} 1960 30 0 0 {name=l11 sig_type=std_logic lab=xnor_node}
C {lab_pin.sym} -20 640 0 0 {name=l12 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 240 640 0 0 {name=l13 sig_type=std_logic lab=vss}
C {lab_pin.sym} 400 590 0 1 {name=l14 sig_type=std_logic lab=b_true}
C {lab_pin.sym} 680 640 0 1 {name=l15 sig_type=std_logic lab=b_comp}
C {lab_pin.sym} 900 690 0 0 {name=l16 sig_type=std_logic lab=b_comp}
C {lab_pin.sym} 940 640 0 0 {name=l17 sig_type=std_logic lab=a_true}
C {lab_pin.sym} 1200 640 0 0 {name=l18 sig_type=std_logic lab=a_comp}
C {lab_pin.sym} 1460 690 0 0 {name=l19 sig_type=std_logic lab=b_true}
C {lab_pin.sym} 1500 640 0 0 {name=l20 sig_type=std_logic lab=a_comp}
C {lab_pin.sym} 1760 640 0 0 {name=l21 sig_type=std_logic lab=a_true}
C {lab_wire.sym} 1960 590 0 0 {name=l22 sig_type=std_logic lab=xor_node}
C {lab_pin.sym} -240 480 0 0 {name=l23 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -240 800 0 0 {name=l24 sig_type=std_logic lab=vss}
C {lab_pin.sym} 110 80 0 1 {name=l25 sig_type=std_logic lab=vss}
C {lab_pin.sym} 370 80 0 1 {name=l26 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1070 80 0 1 {name=l27 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1330 80 0 1 {name=l28 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1630 80 0 1 {name=l29 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1890 80 0 1 {name=l30 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 110 640 0 1 {name=l31 sig_type=std_logic lab=vss}
C {lab_pin.sym} 370 640 0 1 {name=l32 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1070 640 0 1 {name=l33 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1330 640 0 1 {name=l34 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1630 640 0 1 {name=l35 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1890 640 0 1 {name=l36 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} -500 160 0 0 {name=M21 L=0.15 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} -500 0 0 0 {name=M22 L=0.15 W=1.68 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} -500 720 0 0 {name=M23 L=0.15 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} -500 560 0 0 {name=M24 L=0.15 W=1.68 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} -420 80 0 1 {name=l37 sig_type=std_logic lab=a_inverted}
C {lab_pin.sym} -240 130 0 0 {name=l38 sig_type=std_logic lab=a_inverted}
C {lab_pin.sym} -420 640 0 1 {name=l39 sig_type=std_logic lab=b_inverted}
C {lab_pin.sym} -240 690 0 0 {name=l40 sig_type=std_logic lab=b_inverted}
