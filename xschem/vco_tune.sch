v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {VCO control current and bands} -520 -500 0 0 0.6 0.6 {}
T {terminates the 5 uA bias,
upper of two stacked diodes} -440 190 0 0 0.2 0.2 {layer=4}
T {lower diode, the stack sits
two gate voltages above ground} -440 330 0 0 0.2 0.2 {layer=4}
T {follower that drops one gate
voltage, so RCTAT carries one gate
voltage over R, rising when cold} 430 160 0 0 0.2 0.2 {layer=4}
T {about 68 kohm, falling share that
offsets the ring slowing when cold} 410 320 0 0 0.2 0.2 {layer=4}
T {low threshold, carries the slope at the
top of the range} 950 170 0 0 0.2 0.2 {layer=4}
T {about 34 kohm, with RVP sets Kvco
near 300 MHz/V} 930 390 0 0 0.2 0.2 {layer=4}
T {band 0 unit, 5.73 times RDEG} 1270 390 0 0 0.2 0.2 {layer=4}
T {band 1 unit, twice the band 0 unit} 1610 390 0 0 0.2 0.2 {layer=4}
T {about 50 kohm} 2050 -240 0 0 0.2 0.2 {layer=4}
T {about 33 kohm, fixed
current that rises with
vdd as the ring needs} 2350 70 0 0 0.2 0.2 {layer=4}
T {band 0 unit, 5.73 times
RBASE, so each band step
scales the whole control
current} 2690 70 0 0 0.2 0.2 {layer=4}
T {band 1 unit, twice the
band 0 unit} 3030 70 0 0 0.2 0.2 {layer=4}
T {band switch, under 1% of
the unit} 1280 520 0 0 0.2 0.2 {layer=4}
T {band switch, twice MSD0} 1620 520 0 0 0.2 0.2 {layer=4}
T {band switch, under 1% of
the unit} 2700 240 0 0 0.2 0.2 {layer=4}
T {band switch, twice MSB0} 3040 240 0 0 0.2 0.2 {layer=4}
T {low threshold, takes current back from the
diode and carries the slope at the bottom of
the range} 2060 -130 0 0 0.2 0.2 {layer=4}
T {diode, a fifteenth of each PMOS starve
device, so the ring runs 1.5 times the
control current and wins back the speed
that the half-size latches take} 2880 -160 0 0 0.2 0.2 {layer=4}
T {0.78 of the diode, so the NMOS starve
current sits below the PMOS one and
centres the ring crossing} 3680 -140 0 0 0.2 0.2 {layer=4}
T {diode, a fifteenth of each NMOS starve
device, as MPD} 3680 180 0 0 0.2 0.2 {layer=4}
N -20 230 -20 280 {}
N -20 280 -20 310 {}
N -520 140 -20 140 {}
N -20 140 -20 170 {}
N -20 140 120 140 {}
N 120 140 120 200 {}
N -20 280 80 280 {}
N 80 280 80 340 {}
N 20 340 80 340 {}
N 20 200 120 200 {}
N 120 200 260 200 {}
N 300 230 300 310 {}
N 300 0 300 170 {}
N 820 0 820 170 {}
N 820 230 820 310 {}
N 820 310 1160 310 {}
N 1160 310 1500 310 {}
N 820 310 820 390 {}
N 1160 310 1160 390 {}
N 1500 310 1500 390 {}
N 1160 450 1160 510 {}
N 1500 450 1500 510 {}
N 1940 -190 1940 -150 {}
N 1940 -90 1940 0 {}
N 2240 0 2240 70 {}
N 2580 0 2580 70 {}
N 2920 0 2920 70 {}
N 2580 130 2580 230 {}
N 2920 130 2920 230 {}
N 3300 -90 3300 -50 {}
N 3300 -50 3300 0 {}
N 3340 -120 3420 -120 {}
N 3420 -120 3520 -120 {}
N 3300 -50 3420 -50 {}
N 3420 -120 3420 -50 {}
N 3560 -90 3560 40 {}
N 3560 40 3560 100 {}
N 3560 100 3560 170 {}
N 3480 100 3560 100 {}
N 3480 100 3480 200 {}
N 3480 200 3520 200 {}
N 3560 40 3700 40 {}
N 300 0 820 0 {}
N 820 0 1940 0 {}
N 1940 0 2240 0 {}
N 2240 0 2580 0 {}
N 2580 0 2920 0 {}
N 2920 0 3300 0 {}
N 1940 -320 1940 -250 {}
N 3300 -320 3300 -150 {}
N 3560 -320 3560 -150 {}
N -20 370 -20 640 {}
N 300 370 300 640 {}
N 820 450 820 640 {}
N 1160 570 1160 640 {}
N 1500 570 1500 640 {}
N 2240 130 2240 640 {}
N 2580 290 2580 640 {}
N 2920 290 2920 640 {}
N 3560 230 3560 640 {}
N -520 -320 1940 -320 {}
N 1940 -320 3300 -320 {}
N 3300 -320 3560 -320 {}
N -520 640 -20 640 {}
N -20 640 300 640 {}
N 300 640 820 640 {}
N 820 640 1160 640 {}
N 1160 640 1500 640 {}
N 1500 640 2240 640 {}
N 2240 640 2580 640 {}
N 2580 640 2920 640 {}
N 2920 640 3560 640 {}
N -80 200 -20 200 {}
N -20 340 -20 370 {}
N 300 200 360 200 {}
N 260 340 280 340 {}
N 820 200 880 200 {}
N 780 420 800 420 {}
N 1120 420 1140 420 {}
N 1460 420 1480 420 {}
N 1160 540 1160 570 {}
N 1500 540 1500 570 {}
N 1940 -120 2000 -120 {}
N 1900 -220 1920 -220 {}
N 2200 100 2220 100 {}
N 2540 100 2560 100 {}
N 2880 100 2900 100 {}
N 2580 260 2580 290 {}
N 2920 260 2920 290 {}
N 3300 -150 3300 -120 {}
N 3560 -150 3560 -120 {}
N 3560 200 3560 230 {}
C {ipin.sym} -520 -420 0 0 {name=p1 lab=vctrl}
C {ipin.sym} -520 140 0 0 {name=p2 lab=bias_vco}
C {ipin.sym} -520 -390 0 0 {name=p3 lab=band1}
C {ipin.sym} -520 -360 0 0 {name=p4 lab=band0}
C {opin.sym} 3700 -20 0 0 {name=p5 lab=bias_p}
C {opin.sym} 3700 40 0 0 {name=p6 lab=bias_n}
C {iopin.sym} -520 -320 0 1 {name=p7 lab=vdd}
C {iopin.sym} -520 640 0 1 {name=p8 lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 200 0 1 {name=MD1 L=1 W=2 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 340 0 1 {name=MD2 L=1 W=2 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 280 200 0 0 {name=MF L=1 W=3.16 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/res_high_po.sym} 300 340 0 0 {name=RCTAT W=0.35 L=66.82 mult=1 model=res_high_po spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 3320 -120 0 1 {name=MPD L=0.35 W=1.07 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 3540 -120 0 0 {name=MPM L=0.35 W=0.83 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 3540 200 0 0 {name=MND L=0.35 W=0.53 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 800 200 0 0 {name=MVI L=0.35 W=2.47 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/res_high_po.sym} 820 420 0 0 {name=RDEG W=0.35 L=33.4 mult=1 model=res_high_po spiceprefix=X}
C {sky130_fd_pr/res_high_po.sym} 1160 420 0 0 {name=RD0 W=0.35 L=191.38 mult=1 model=res_high_po spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 1140 540 0 0 {name=MSD0 L=0.15 W=4 nf=2 mult=1 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/res_high_po.sym} 1500 420 0 0 {name=RD1 W=0.35 L=95.69 mult=1 model=res_high_po spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 1480 540 0 0 {name=MSD1 L=0.15 W=8 nf=4 mult=1 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1920 -120 0 0 {name=MVP L=0.5 W=3.25 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/res_high_po.sym} 1940 -220 0 0 {name=RVP W=0.35 L=48.92 mult=1 model=res_high_po spiceprefix=X}
C {sky130_fd_pr/res_high_po.sym} 2240 100 0 0 {name=RBASE W=0.35 L=32.2 mult=1 model=res_high_po spiceprefix=X}
C {sky130_fd_pr/res_high_po.sym} 2580 100 0 0 {name=RB0 W=0.35 L=184.51 mult=1 model=res_high_po spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 2560 260 0 0 {name=MSB0 L=0.15 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/res_high_po.sym} 2920 100 0 0 {name=RB1 W=0.35 L=92.25 mult=1 model=res_high_po spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 2900 260 0 0 {name=MSB1 L=0.15 W=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_wire.sym} -20 260 0 0 {name=l1 sig_type=std_logic lab=stack}
C {lab_wire.sym} 300 280 0 1 {name=l2 sig_type=std_logic lab=ctat}
C {lab_pin.sym} 780 200 0 0 {name=l3 sig_type=std_logic lab=vctrl}
C {lab_wire.sym} 980 310 0 0 {name=l4 sig_type=std_logic lab=degeneration}
C {lab_wire.sym} 1160 490 0 1 {name=l5 sig_type=std_logic lab=band0_degeneration}
C {lab_wire.sym} 1500 490 0 1 {name=l6 sig_type=std_logic lab=band1_degeneration}
C {lab_pin.sym} 1120 540 0 0 {name=l7 sig_type=std_logic lab=band0}
C {lab_pin.sym} 1460 540 0 0 {name=l8 sig_type=std_logic lab=band1}
C {lab_pin.sym} 1900 -120 0 0 {name=l9 sig_type=std_logic lab=vctrl}
C {lab_wire.sym} 1940 -170 0 1 {name=l10 sig_type=std_logic lab=source_p}
C {lab_pin.sym} 2540 260 0 0 {name=l11 sig_type=std_logic lab=band0}
C {lab_pin.sym} 2880 260 0 0 {name=l12 sig_type=std_logic lab=band1}
C {lab_wire.sym} 2580 160 0 1 {name=l13 sig_type=std_logic lab=band0_base}
C {lab_wire.sym} 2920 160 0 1 {name=l14 sig_type=std_logic lab=band1_base}
C {lab_wire.sym} 460 0 0 0 {name=l15 sig_type=std_logic lab=bias_p}
C {lab_pin.sym} -80 200 0 0 {name=l16 sig_type=std_logic lab=vss}
C {lab_pin.sym} 360 200 0 1 {name=l17 sig_type=std_logic lab=vss}
C {lab_pin.sym} 260 340 0 0 {name=l18 sig_type=std_logic lab=vss}
C {lab_pin.sym} 880 200 0 1 {name=l19 sig_type=std_logic lab=vss}
C {lab_pin.sym} 780 420 0 0 {name=l20 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1120 420 0 0 {name=l21 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1460 420 0 0 {name=l22 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2000 -120 0 1 {name=l23 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1900 -220 0 0 {name=l24 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2200 100 0 0 {name=l25 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2540 100 0 0 {name=l26 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2880 100 0 0 {name=l27 sig_type=std_logic lab=vss}
