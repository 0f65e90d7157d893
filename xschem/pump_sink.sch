v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Pump sink arm with 4-bit trim} -240 -320 0 0 0.6 0.6 {}
T {fixed unit, 1% under the reference so that code 1000 gives 2.00} -20 1060 0 0 0.2 0.2 {layer=4}
T {bit switch for eight
trim units, few mV drop} 1550 380 0 0 0.2 0.2 {layer=4}
T {trim unit of four L=2 segments,
0.63 uA, tracks the fixed units over
temperature} 1380 1060 0 0 0.2 0.2 {layer=4}
T {bit switch} 3450 380 0 0 0.2 0.2 {layer=4}
T {trim unit of four L=2 segments,
0.63 uA, tracks the fixed units over
temperature} 3280 1060 0 0 0.2 0.2 {layer=4}
T {bit switch} 4390 380 0 0 0.2 0.2 {layer=4}
T {trim unit of four L=2 segments,
0.63 uA, tracks the fixed units over
temperature} 4220 1060 0 0 0.2 0.2 {layer=4}
T {bit switch} 4850 380 0 0 0.2 0.2 {layer=4}
T {trim unit of four
L=2 segments,
0.63 uA, tracks the
fixed units over
temperature} 4680 1060 0 0 0.2 0.2 {layer=4}
T {low threshold to pass 50 uA at
vctrl 1.2 V} 90 40 0 0 0.2 0.2 {layer=4}
T {matched to the vctrl switch} 910 -20 0 0 0.2 0.2 {layer=4}
T {cascode, ten reference
cascodes} 690 160 0 0 0.2 0.2 {layer=4}
N 440 30 440 80 {}
N 440 80 580 80 {}
N 580 80 740 80 {}
N 740 30 740 80 {}
N 440 -100 440 -30 {}
N -240 -100 440 -100 {}
N 740 -100 740 -30 {}
N 740 -100 1100 -100 {}
N -240 0 400 0 {}
N 780 0 1100 0 {}
N 580 80 580 150 {}
N -240 180 540 180 {}
N 20 300 20 890 {}
N -20 920 -20 1000 {}
N 160 300 160 890 {}
N 120 920 120 1000 {}
N 300 300 300 890 {}
N 260 920 260 1000 {}
N 440 300 440 890 {}
N 400 920 400 1000 {}
N 580 300 580 890 {}
N 540 920 540 1000 {}
N 720 300 720 890 {}
N 680 920 680 1000 {}
N 860 300 860 890 {}
N 820 920 820 1000 {}
N 1000 300 1000 890 {}
N 960 920 960 1000 {}
N 1140 300 1140 890 {}
N 1100 920 1100 1000 {}
N 580 210 580 300 {}
N -240 1000 -20 1000 {}
N -20 1000 120 1000 {}
N 120 1000 260 1000 {}
N 260 1000 400 1000 {}
N 400 1000 540 1000 {}
N 540 1000 680 1000 {}
N 680 1000 820 1000 {}
N 820 1000 960 1000 {}
N 960 1000 1100 1000 {}
N 1420 300 1420 370 {}
N 1420 430 1420 480 {}
N 1420 480 1420 530 {}
N 1420 590 1420 650 {}
N 1420 710 1420 770 {}
N 1420 830 1420 890 {}
N 1420 950 1420 1040 {}
N 1380 520 1380 560 {}
N 1380 560 1380 680 {}
N 1380 680 1380 800 {}
N 1380 800 1380 920 {}
N 1420 560 1520 560 {}
N 1420 680 1520 680 {}
N 1420 800 1520 800 {}
N 1420 920 1520 920 {}
N 1520 560 1520 680 {}
N 1520 680 1520 800 {}
N 1520 800 1520 920 {}
N 1520 920 1520 1040 {}
N 1620 480 1620 530 {}
N 1620 590 1620 650 {}
N 1620 710 1620 770 {}
N 1620 830 1620 890 {}
N 1620 950 1620 1040 {}
N 1660 520 1660 560 {}
N 1660 560 1660 680 {}
N 1660 680 1660 800 {}
N 1660 800 1660 920 {}
N 1520 560 1620 560 {}
N 1520 680 1620 680 {}
N 1520 800 1620 800 {}
N 1520 920 1620 920 {}
N 1900 480 1900 530 {}
N 1900 590 1900 650 {}
N 1900 710 1900 770 {}
N 1900 830 1900 890 {}
N 1900 950 1900 1040 {}
N 1860 520 1860 560 {}
N 1860 560 1860 680 {}
N 1860 680 1860 800 {}
N 1860 800 1860 920 {}
N 1900 560 2000 560 {}
N 1900 680 2000 680 {}
N 1900 800 2000 800 {}
N 1900 920 2000 920 {}
N 2000 560 2000 680 {}
N 2000 680 2000 800 {}
N 2000 800 2000 920 {}
N 2000 920 2000 1040 {}
N 2100 480 2100 530 {}
N 2100 590 2100 650 {}
N 2100 710 2100 770 {}
N 2100 830 2100 890 {}
N 2100 950 2100 1040 {}
N 2140 520 2140 560 {}
N 2140 560 2140 680 {}
N 2140 680 2140 800 {}
N 2140 800 2140 920 {}
N 2000 560 2100 560 {}
N 2000 680 2100 680 {}
N 2000 800 2100 800 {}
N 2000 920 2100 920 {}
N 2380 480 2380 530 {}
N 2380 590 2380 650 {}
N 2380 710 2380 770 {}
N 2380 830 2380 890 {}
N 2380 950 2380 1040 {}
N 2340 520 2340 560 {}
N 2340 560 2340 680 {}
N 2340 680 2340 800 {}
N 2340 800 2340 920 {}
N 2380 560 2480 560 {}
N 2380 680 2480 680 {}
N 2380 800 2480 800 {}
N 2380 920 2480 920 {}
N 2480 560 2480 680 {}
N 2480 680 2480 800 {}
N 2480 800 2480 920 {}
N 2480 920 2480 1040 {}
N 2580 480 2580 530 {}
N 2580 590 2580 650 {}
N 2580 710 2580 770 {}
N 2580 830 2580 890 {}
N 2580 950 2580 1040 {}
N 2620 520 2620 560 {}
N 2620 560 2620 680 {}
N 2620 680 2620 800 {}
N 2620 800 2620 920 {}
N 2480 560 2580 560 {}
N 2480 680 2580 680 {}
N 2480 800 2580 800 {}
N 2480 920 2580 920 {}
N 2860 480 2860 530 {}
N 2860 590 2860 650 {}
N 2860 710 2860 770 {}
N 2860 830 2860 890 {}
N 2860 950 2860 1040 {}
N 2820 520 2820 560 {}
N 2820 560 2820 680 {}
N 2820 680 2820 800 {}
N 2820 800 2820 920 {}
N 2860 560 2960 560 {}
N 2860 680 2960 680 {}
N 2860 800 2960 800 {}
N 2860 920 2960 920 {}
N 2960 560 2960 680 {}
N 2960 680 2960 800 {}
N 2960 800 2960 920 {}
N 2960 920 2960 1040 {}
N 3060 480 3060 530 {}
N 3060 590 3060 650 {}
N 3060 710 3060 770 {}
N 3060 830 3060 890 {}
N 3060 950 3060 1040 {}
N 3100 520 3100 560 {}
N 3100 560 3100 680 {}
N 3100 680 3100 800 {}
N 3100 800 3100 920 {}
N 2960 560 3060 560 {}
N 2960 680 3060 680 {}
N 2960 800 3060 800 {}
N 2960 920 3060 920 {}
N 1420 480 1620 480 {}
N 1620 480 1900 480 {}
N 1900 480 2100 480 {}
N 2100 480 2380 480 {}
N 2380 480 2580 480 {}
N 2580 480 2860 480 {}
N 2860 480 3060 480 {}
N 3320 300 3320 370 {}
N 3320 430 3320 480 {}
N 3320 480 3320 530 {}
N 3320 590 3320 650 {}
N 3320 710 3320 770 {}
N 3320 830 3320 890 {}
N 3320 950 3320 1040 {}
N 3280 520 3280 560 {}
N 3280 560 3280 680 {}
N 3280 680 3280 800 {}
N 3280 800 3280 920 {}
N 3320 560 3420 560 {}
N 3320 680 3420 680 {}
N 3320 800 3420 800 {}
N 3320 920 3420 920 {}
N 3420 560 3420 680 {}
N 3420 680 3420 800 {}
N 3420 800 3420 920 {}
N 3420 920 3420 1040 {}
N 3520 480 3520 530 {}
N 3520 590 3520 650 {}
N 3520 710 3520 770 {}
N 3520 830 3520 890 {}
N 3520 950 3520 1040 {}
N 3560 520 3560 560 {}
N 3560 560 3560 680 {}
N 3560 680 3560 800 {}
N 3560 800 3560 920 {}
N 3420 560 3520 560 {}
N 3420 680 3520 680 {}
N 3420 800 3520 800 {}
N 3420 920 3520 920 {}
N 3800 480 3800 530 {}
N 3800 590 3800 650 {}
N 3800 710 3800 770 {}
N 3800 830 3800 890 {}
N 3800 950 3800 1040 {}
N 3760 520 3760 560 {}
N 3760 560 3760 680 {}
N 3760 680 3760 800 {}
N 3760 800 3760 920 {}
N 3800 560 3900 560 {}
N 3800 680 3900 680 {}
N 3800 800 3900 800 {}
N 3800 920 3900 920 {}
N 3900 560 3900 680 {}
N 3900 680 3900 800 {}
N 3900 800 3900 920 {}
N 3900 920 3900 1040 {}
N 4000 480 4000 530 {}
N 4000 590 4000 650 {}
N 4000 710 4000 770 {}
N 4000 830 4000 890 {}
N 4000 950 4000 1040 {}
N 4040 520 4040 560 {}
N 4040 560 4040 680 {}
N 4040 680 4040 800 {}
N 4040 800 4040 920 {}
N 3900 560 4000 560 {}
N 3900 680 4000 680 {}
N 3900 800 4000 800 {}
N 3900 920 4000 920 {}
N 3320 480 3520 480 {}
N 3520 480 3800 480 {}
N 3800 480 4000 480 {}
N 4260 300 4260 370 {}
N 4260 430 4260 480 {}
N 4260 480 4260 530 {}
N 4260 590 4260 650 {}
N 4260 710 4260 770 {}
N 4260 830 4260 890 {}
N 4260 950 4260 1040 {}
N 4220 520 4220 560 {}
N 4220 560 4220 680 {}
N 4220 680 4220 800 {}
N 4220 800 4220 920 {}
N 4260 560 4360 560 {}
N 4260 680 4360 680 {}
N 4260 800 4360 800 {}
N 4260 920 4360 920 {}
N 4360 560 4360 680 {}
N 4360 680 4360 800 {}
N 4360 800 4360 920 {}
N 4360 920 4360 1040 {}
N 4460 480 4460 530 {}
N 4460 590 4460 650 {}
N 4460 710 4460 770 {}
N 4460 830 4460 890 {}
N 4460 950 4460 1040 {}
N 4500 520 4500 560 {}
N 4500 560 4500 680 {}
N 4500 680 4500 800 {}
N 4500 800 4500 920 {}
N 4360 560 4460 560 {}
N 4360 680 4460 680 {}
N 4360 800 4460 800 {}
N 4360 920 4460 920 {}
N 4260 480 4460 480 {}
N 4720 300 4720 370 {}
N 4720 430 4720 480 {}
N 4720 480 4720 530 {}
N 4720 590 4720 650 {}
N 4720 710 4720 770 {}
N 4720 830 4720 890 {}
N 4720 950 4720 1040 {}
N 4680 520 4680 560 {}
N 4680 560 4680 680 {}
N 4680 680 4680 800 {}
N 4680 800 4680 920 {}
N 4720 560 4820 560 {}
N 4720 680 4820 680 {}
N 4720 800 4820 800 {}
N 4720 920 4820 920 {}
N 4820 560 4820 680 {}
N 4820 680 4820 800 {}
N 4820 800 4820 920 {}
N 4820 920 4820 1040 {}
N 20 300 160 300 {}
N 160 300 300 300 {}
N 300 300 440 300 {}
N 440 300 580 300 {}
N 580 300 720 300 {}
N 720 300 860 300 {}
N 860 300 1000 300 {}
N 1000 300 1140 300 {}
N 1140 300 1420 300 {}
N 1420 300 3320 300 {}
N 3320 300 4260 300 {}
N 4260 300 4720 300 {}
N -240 1040 20 1040 {}
N 20 1040 160 1040 {}
N 160 1040 300 1040 {}
N 300 1040 440 1040 {}
N 440 1040 580 1040 {}
N 580 1040 720 1040 {}
N 720 1040 860 1040 {}
N 860 1040 1000 1040 {}
N 1000 1040 1140 1040 {}
N 1140 1040 1420 1040 {}
N 1420 1040 1520 1040 {}
N 1520 1040 1620 1040 {}
N 1620 1040 1900 1040 {}
N 1900 1040 2000 1040 {}
N 2000 1040 2100 1040 {}
N 2100 1040 2380 1040 {}
N 2380 1040 2480 1040 {}
N 2480 1040 2580 1040 {}
N 2580 1040 2860 1040 {}
N 2860 1040 2960 1040 {}
N 2960 1040 3060 1040 {}
N 3060 1040 3320 1040 {}
N 3320 1040 3420 1040 {}
N 3420 1040 3520 1040 {}
N 3520 1040 3800 1040 {}
N 3800 1040 3900 1040 {}
N 3900 1040 4000 1040 {}
N 4000 1040 4260 1040 {}
N 4260 1040 4360 1040 {}
N 4360 1040 4460 1040 {}
N 4460 1040 4720 1040 {}
N 4720 1040 4820 1040 {}
N 440 0 530 0 {}
N 650 0 740 0 {}
N 580 180 670 180 {}
N 20 950 20 1040 {}
N 20 920 20 950 {}
N 160 950 160 1040 {}
N 160 920 160 950 {}
N 300 950 300 1040 {}
N 300 920 300 950 {}
N 440 950 440 1040 {}
N 440 920 440 950 {}
N 580 950 580 1040 {}
N 580 920 580 950 {}
N 720 950 720 1040 {}
N 720 920 720 950 {}
N 860 950 860 1040 {}
N 860 920 860 950 {}
N 1000 950 1000 1040 {}
N 1000 920 1000 950 {}
N 1140 950 1140 1040 {}
N 1140 920 1140 950 {}
N 1420 400 1510 400 {}
N 3320 400 3410 400 {}
N 4260 400 4350 400 {}
N 4720 400 4810 400 {}
C {ipin.sym} -240 0 0 0 {name=p1 lab=down}
C {ipin.sym} 1100 0 0 1 {name=p2 lab=down_b}
C {ipin.sym} -240 1000 0 0 {name=p3 lab=vbn}
C {ipin.sym} -240 180 0 0 {name=p4 lab=vbnc}
C {ipin.sym} -240 -260 0 0 {name=p5 lab=trim3}
C {ipin.sym} -240 -230 0 0 {name=p6 lab=trim2}
C {ipin.sym} -240 -200 0 0 {name=p7 lab=trim1}
C {ipin.sym} -240 -170 0 0 {name=p8 lab=trim0}
C {iopin.sym} -240 -100 0 1 {name=p9 lab=vctrl}
C {iopin.sym} 1100 -100 0 0 {name=p10 lab=dump}
C {iopin.sym} -240 1040 0 1 {name=p11 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 0 920 0 0 {name=MU1 L=2 W=3.95 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 140 920 0 0 {name=MU2 L=2 W=3.95 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 280 920 0 0 {name=MU3 L=2 W=3.95 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 420 920 0 0 {name=MU4 L=2 W=3.95 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 560 920 0 0 {name=MU5 L=2 W=3.95 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 700 920 0 0 {name=MU6 L=2 W=3.95 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 840 920 0 0 {name=MU7 L=2 W=3.95 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 980 920 0 0 {name=MU8 L=2 W=3.95 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 1120 920 0 0 {name=MU9 L=2 W=3.95 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 1400 560 0 0 {name=MT3A1 L=2 W=2.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 1400 680 0 0 {name=MT3A2 L=2 W=2.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 1400 800 0 0 {name=MT3A3 L=2 W=2.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 1400 920 0 0 {name=MT3A4 L=2 W=2.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 1640 560 0 1 {name=MT3B1 L=2 W=2.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 1640 680 0 1 {name=MT3B2 L=2 W=2.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 1640 800 0 1 {name=MT3B3 L=2 W=2.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 1640 920 0 1 {name=MT3B4 L=2 W=2.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 1880 560 0 0 {name=MT3C1 L=2 W=2.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 1880 680 0 0 {name=MT3C2 L=2 W=2.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 1880 800 0 0 {name=MT3C3 L=2 W=2.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 1880 920 0 0 {name=MT3C4 L=2 W=2.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 2120 560 0 1 {name=MT3D1 L=2 W=2.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 2120 680 0 1 {name=MT3D2 L=2 W=2.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 2120 800 0 1 {name=MT3D3 L=2 W=2.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 2120 920 0 1 {name=MT3D4 L=2 W=2.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 2360 560 0 0 {name=MT3E1 L=2 W=2.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 2360 680 0 0 {name=MT3E2 L=2 W=2.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 2360 800 0 0 {name=MT3E3 L=2 W=2.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 2360 920 0 0 {name=MT3E4 L=2 W=2.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 2600 560 0 1 {name=MT3F1 L=2 W=2.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 2600 680 0 1 {name=MT3F2 L=2 W=2.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 2600 800 0 1 {name=MT3F3 L=2 W=2.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 2600 920 0 1 {name=MT3F4 L=2 W=2.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 2840 560 0 0 {name=MT3G1 L=2 W=2.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 2840 680 0 0 {name=MT3G2 L=2 W=2.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 2840 800 0 0 {name=MT3G3 L=2 W=2.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 2840 920 0 0 {name=MT3G4 L=2 W=2.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 3080 560 0 1 {name=MT3H1 L=2 W=2.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 3080 680 0 1 {name=MT3H2 L=2 W=2.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 3080 800 0 1 {name=MT3H3 L=2 W=2.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 3080 920 0 1 {name=MT3H4 L=2 W=2.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 3300 560 0 0 {name=MT2A1 L=2 W=2.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 3300 680 0 0 {name=MT2A2 L=2 W=2.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 3300 800 0 0 {name=MT2A3 L=2 W=2.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 3300 920 0 0 {name=MT2A4 L=2 W=2.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 3540 560 0 1 {name=MT2B1 L=2 W=2.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 3540 680 0 1 {name=MT2B2 L=2 W=2.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 3540 800 0 1 {name=MT2B3 L=2 W=2.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 3540 920 0 1 {name=MT2B4 L=2 W=2.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 3780 560 0 0 {name=MT2C1 L=2 W=2.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 3780 680 0 0 {name=MT2C2 L=2 W=2.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 3780 800 0 0 {name=MT2C3 L=2 W=2.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 3780 920 0 0 {name=MT2C4 L=2 W=2.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 4020 560 0 1 {name=MT2D1 L=2 W=2.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 4020 680 0 1 {name=MT2D2 L=2 W=2.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 4020 800 0 1 {name=MT2D3 L=2 W=2.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 4020 920 0 1 {name=MT2D4 L=2 W=2.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 4240 560 0 0 {name=MT1A1 L=2 W=2.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 4240 680 0 0 {name=MT1A2 L=2 W=2.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 4240 800 0 0 {name=MT1A3 L=2 W=2.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 4240 920 0 0 {name=MT1A4 L=2 W=2.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 4480 560 0 1 {name=MT1B1 L=2 W=2.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 4480 680 0 1 {name=MT1B2 L=2 W=2.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 4480 800 0 1 {name=MT1B3 L=2 W=2.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 4480 920 0 1 {name=MT1B4 L=2 W=2.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 4700 560 0 0 {name=MT0A1 L=2 W=2.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 4700 680 0 0 {name=MT0A2 L=2 W=2.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 4700 800 0 0 {name=MT0A3 L=2 W=2.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 4700 920 0 0 {name=MT0A4 L=2 W=2.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 1400 400 0 0 {name=MS3 L=0.15 W=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 3300 400 0 0 {name=MS2 L=0.15 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 4240 400 0 0 {name=MS1 L=0.15 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 4700 400 0 0 {name=MS0 L=0.15 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 560 180 0 0 {name=MC L=0.5 W=20 nf=2 mult=1 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 420 0 0 0 {name=MW1 L=0.15 W=4 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 760 0 0 1 {name=MW2 L=0.15 W=4 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_wire.sym} 660 80 0 0 {name=l1 sig_type=std_logic lab=nsteer}
C {lab_pin.sym} 1380 400 0 0 {name=l2 sig_type=std_logic lab=trim3}
C {lab_wire.sym} 1420 620 0 1 {name=l3 sig_type=std_logic lab=t3a1}
C {lab_wire.sym} 1420 740 0 1 {name=l4 sig_type=std_logic lab=t3a2}
C {lab_wire.sym} 1420 860 0 1 {name=l5 sig_type=std_logic lab=t3a3}
C {lab_pin.sym} 1380 520 0 0 {name=l6 sig_type=std_logic lab=vbn}
C {lab_wire.sym} 1620 620 0 0 {name=l7 sig_type=std_logic lab=t3b1}
C {lab_wire.sym} 1620 740 0 0 {name=l8 sig_type=std_logic lab=t3b2}
C {lab_wire.sym} 1620 860 0 0 {name=l9 sig_type=std_logic lab=t3b3}
C {lab_pin.sym} 1660 520 0 1 {name=l10 sig_type=std_logic lab=vbn}
C {lab_wire.sym} 1900 620 0 1 {name=l11 sig_type=std_logic lab=t3c1}
C {lab_wire.sym} 1900 740 0 1 {name=l12 sig_type=std_logic lab=t3c2}
C {lab_wire.sym} 1900 860 0 1 {name=l13 sig_type=std_logic lab=t3c3}
C {lab_pin.sym} 1860 520 0 0 {name=l14 sig_type=std_logic lab=vbn}
C {lab_wire.sym} 2100 620 0 0 {name=l15 sig_type=std_logic lab=t3d1}
C {lab_wire.sym} 2100 740 0 0 {name=l16 sig_type=std_logic lab=t3d2}
C {lab_wire.sym} 2100 860 0 0 {name=l17 sig_type=std_logic lab=t3d3}
C {lab_pin.sym} 2140 520 0 1 {name=l18 sig_type=std_logic lab=vbn}
C {lab_wire.sym} 2380 620 0 1 {name=l19 sig_type=std_logic lab=t3e1}
C {lab_wire.sym} 2380 740 0 1 {name=l20 sig_type=std_logic lab=t3e2}
C {lab_wire.sym} 2380 860 0 1 {name=l21 sig_type=std_logic lab=t3e3}
C {lab_pin.sym} 2340 520 0 0 {name=l22 sig_type=std_logic lab=vbn}
C {lab_wire.sym} 2580 620 0 0 {name=l23 sig_type=std_logic lab=t3f1}
C {lab_wire.sym} 2580 740 0 0 {name=l24 sig_type=std_logic lab=t3f2}
C {lab_wire.sym} 2580 860 0 0 {name=l25 sig_type=std_logic lab=t3f3}
C {lab_pin.sym} 2620 520 0 1 {name=l26 sig_type=std_logic lab=vbn}
C {lab_wire.sym} 2860 620 0 1 {name=l27 sig_type=std_logic lab=t3g1}
C {lab_wire.sym} 2860 740 0 1 {name=l28 sig_type=std_logic lab=t3g2}
C {lab_wire.sym} 2860 860 0 1 {name=l29 sig_type=std_logic lab=t3g3}
C {lab_pin.sym} 2820 520 0 0 {name=l30 sig_type=std_logic lab=vbn}
C {lab_wire.sym} 3060 620 0 0 {name=l31 sig_type=std_logic lab=t3h1}
C {lab_wire.sym} 3060 740 0 0 {name=l32 sig_type=std_logic lab=t3h2}
C {lab_wire.sym} 3060 860 0 0 {name=l33 sig_type=std_logic lab=t3h3}
C {lab_pin.sym} 3100 520 0 1 {name=l34 sig_type=std_logic lab=vbn}
C {lab_wire.sym} 1480 480 0 1 {name=l35 sig_type=std_logic lab=bit3}
C {lab_pin.sym} 3280 400 0 0 {name=l36 sig_type=std_logic lab=trim2}
C {lab_wire.sym} 3320 620 0 1 {name=l37 sig_type=std_logic lab=t2a1}
C {lab_wire.sym} 3320 740 0 1 {name=l38 sig_type=std_logic lab=t2a2}
C {lab_wire.sym} 3320 860 0 1 {name=l39 sig_type=std_logic lab=t2a3}
C {lab_pin.sym} 3280 520 0 0 {name=l40 sig_type=std_logic lab=vbn}
C {lab_wire.sym} 3520 620 0 0 {name=l41 sig_type=std_logic lab=t2b1}
C {lab_wire.sym} 3520 740 0 0 {name=l42 sig_type=std_logic lab=t2b2}
C {lab_wire.sym} 3520 860 0 0 {name=l43 sig_type=std_logic lab=t2b3}
C {lab_pin.sym} 3560 520 0 1 {name=l44 sig_type=std_logic lab=vbn}
C {lab_wire.sym} 3800 620 0 1 {name=l45 sig_type=std_logic lab=t2c1}
C {lab_wire.sym} 3800 740 0 1 {name=l46 sig_type=std_logic lab=t2c2}
C {lab_wire.sym} 3800 860 0 1 {name=l47 sig_type=std_logic lab=t2c3}
C {lab_pin.sym} 3760 520 0 0 {name=l48 sig_type=std_logic lab=vbn}
C {lab_wire.sym} 4000 620 0 0 {name=l49 sig_type=std_logic lab=t2d1}
C {lab_wire.sym} 4000 740 0 0 {name=l50 sig_type=std_logic lab=t2d2}
C {lab_wire.sym} 4000 860 0 0 {name=l51 sig_type=std_logic lab=t2d3}
C {lab_pin.sym} 4040 520 0 1 {name=l52 sig_type=std_logic lab=vbn}
C {lab_wire.sym} 3380 480 0 1 {name=l53 sig_type=std_logic lab=bit2}
C {lab_pin.sym} 4220 400 0 0 {name=l54 sig_type=std_logic lab=trim1}
C {lab_wire.sym} 4260 620 0 1 {name=l55 sig_type=std_logic lab=t1a1}
C {lab_wire.sym} 4260 740 0 1 {name=l56 sig_type=std_logic lab=t1a2}
C {lab_wire.sym} 4260 860 0 1 {name=l57 sig_type=std_logic lab=t1a3}
C {lab_pin.sym} 4220 520 0 0 {name=l58 sig_type=std_logic lab=vbn}
C {lab_wire.sym} 4460 620 0 0 {name=l59 sig_type=std_logic lab=t1b1}
C {lab_wire.sym} 4460 740 0 0 {name=l60 sig_type=std_logic lab=t1b2}
C {lab_wire.sym} 4460 860 0 0 {name=l61 sig_type=std_logic lab=t1b3}
C {lab_pin.sym} 4500 520 0 1 {name=l62 sig_type=std_logic lab=vbn}
C {lab_wire.sym} 4320 480 0 1 {name=l63 sig_type=std_logic lab=bit1}
C {lab_pin.sym} 4680 400 0 0 {name=l64 sig_type=std_logic lab=trim0}
C {lab_wire.sym} 4720 620 0 1 {name=l65 sig_type=std_logic lab=t0a1}
C {lab_wire.sym} 4720 740 0 1 {name=l66 sig_type=std_logic lab=t0a2}
C {lab_wire.sym} 4720 860 0 1 {name=l67 sig_type=std_logic lab=t0a3}
C {lab_pin.sym} 4680 520 0 0 {name=l68 sig_type=std_logic lab=vbn}
C {lab_wire.sym} 4720 460 0 1 {name=l69 sig_type=std_logic lab=bit0}
C {lab_wire.sym} 300 300 0 0 {name=l70 sig_type=std_logic lab=nsink}
C {lab_pin.sym} 530 0 0 1 {name=l71 sig_type=std_logic lab=vss}
C {lab_pin.sym} 650 0 0 0 {name=l72 sig_type=std_logic lab=vss}
C {lab_pin.sym} 670 180 0 1 {name=l73 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1510 400 0 1 {name=l74 sig_type=std_logic lab=vss}
C {lab_pin.sym} 3410 400 0 1 {name=l75 sig_type=std_logic lab=vss}
C {lab_pin.sym} 4350 400 0 1 {name=l76 sig_type=std_logic lab=vss}
C {lab_pin.sym} 4810 400 0 1 {name=l77 sig_type=std_logic lab=vss}
