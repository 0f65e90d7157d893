v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Dump node buffer, rail-to-rail input} -320 -320 0 0 0.6 0.6 {}
T {5 uA input diode} -150 680 0 0 0.2 0.2 {layer=4}
T {5 uA for the PMOS tail
diode} 270 680 0 0 0.2 0.2 {layer=4}
T {PMOS tail reference} 270 40 0 0 0.2 0.2 {layer=4}
T {5 uA for the NMOS
cascode diode} 550 40 0 0 0.2 0.2 {layer=4}
T {output sinks held near
0.2 V} 550 680 0 0 0.2 0.2 {layer=4}
T {5 uA for the PMOS
cascode diode} 830 680 0 0 0.2 0.2 {layer=4}
T {output sources held near
vdd - 0.2 V} 830 40 0 0 0.2 0.2 {layer=4}
T {small diode keeps its
pole high} 1010 40 0 0 0.2 0.2 {layer=4}
T {matched to MLA} 1430 40 0 0 0.2 0.2 {layer=4}
T {low threshold, carries
the top of the vctrl
range} 1010 460 0 0 0.2 0.2 {layer=4}
T {matched to MN1} 1430 460 0 0 0.2 0.2 {layer=4}
T {NMOS pair tail, 15 uA} 1290 680 0 0 0.2 0.2 {layer=4}
T {PMOS pair tail, 15 uA} 1890 40 0 0 0.2 0.2 {layer=4}
T {low threshold, carries
the bottom of the vctrl
range} 1610 260 0 0 0.2 0.2 {layer=4}
T {matched to MP1} 2030 260 0 0 0.2 0.2 {layer=4}
T {small diode keeps its
pole high} 1610 680 0 0 0.2 0.2 {layer=4}
T {matched to MLD} 2030 680 0 0 0.2 0.2 {layer=4}
T {eighth copy of MOA into
the slow NMOS mirror} 3610 40 0 0 0.2 0.2 {layer=4}
T {slow mirror diode} 3610 680 0 0 0.2 0.2 {layer=4}
T {eighth copy of MOB, the
slow path runs opposite
to the output} 4030 40 0 0 0.2 0.2 {layer=4}
T {slow mirror output} 4030 680 0 0 0.2 0.2 {layer=4}
T {slow mirror output} 4210 40 0 0 0.2 0.2 {layer=4}
T {eighth copy of MOE} 4210 680 0 0 0.2 0.2 {layer=4}
T {slow mirror diode} 4630 40 0 0 0.2 0.2 {layer=4}
T {eighth copy of MOD into
the slow PMOS mirror} 4630 680 0 0 0.2 0.2 {layer=4}
T {35 uA against MH, so the
slow path can source as
well as sink} 4950 40 0 0 0.2 0.2 {layer=4}
T {carries the static dump
current, saturated down
to 0.6 V with the sink
on} 4950 680 0 0 0.2 0.2 {layer=4}
T {6x, feeds the NMOS
mirror} 2430 40 0 0 0.2 0.2 {layer=4}
T {same drain voltage as
MOA} 2430 260 0 0 0.2 0.2 {layer=4}
T {same drain voltage as
MOC} 2430 460 0 0 0.2 0.2 {layer=4}
T {mirror diode, 45 uA} 2430 680 0 0 0.2 0.2 {layer=4}
T {6x, sources 45 uA into
the output} 2750 40 0 0 0.2 0.2 {layer=4}
T {output cascode for DC
gain} 2750 260 0 0 0.2 0.2 {layer=4}
T {output cascode for DC
gain} 2750 460 0 0 0.2 0.2 {layer=4}
T {sinks 45 uA, up to
90 uA with the sink
arm on} 2750 680 0 0 0.2 0.2 {layer=4}
T {sources 45 uA into the
output} 2900 40 0 0 0.2 0.2 {layer=4}
T {output cascode for DC
gain} 2900 260 0 0 0.2 0.2 {layer=4}
T {output cascode for DC
gain} 2900 460 0 0 0.2 0.2 {layer=4}
T {6x, sinks 45 uA from
the output} 2900 680 0 0 0.2 0.2 {layer=4}
T {mirror diode, 45 uA} 3370 40 0 0 0.2 0.2 {layer=4}
T {same drain voltage as
MOF} 3370 260 0 0 0.2 0.2 {layer=4}
T {same drain voltage as
MOD} 3370 460 0 0 0.2 0.2 {layer=4}
T {6x, feeds the PMOS
mirror} 3370 680 0 0 0.2 0.2 {layer=4}
T {integrates the input
error, its zero well
below the crossover
near 40 MHz} 4200 510 0 0 0.2 0.2 {layer=4}
T {dominant pole, 66 degrees at
ff_hot with the slow path, and
holds the dump node through a
pump pulse} 5170 450 0 0 0.2 0.2 {layer=4}
N -20 670 -20 760 {}
N 260 30 260 60 {}
N 260 60 260 610 {}
N 260 -100 260 -30 {}
N 260 670 260 760 {}
N 540 30 540 580 {}
N 540 580 540 610 {}
N 540 -100 540 -30 {}
N 540 670 540 760 {}
N 820 30 820 60 {}
N 820 60 820 610 {}
N 820 -100 820 -30 {}
N 820 670 820 760 {}
N 20 640 120 640 {}
N 120 640 220 640 {}
N -20 570 -20 610 {}
N -20 570 120 570 {}
N 120 570 120 640 {}
N -320 570 -20 570 {}
N 180 60 260 60 {}
N 180 0 180 60 {}
N 180 0 220 0 {}
N 460 580 540 580 {}
N 460 580 460 640 {}
N 460 640 500 640 {}
N 740 60 820 60 {}
N 740 0 740 60 {}
N 740 0 780 0 {}
N 1180 30 1180 60 {}
N 1180 60 1180 390 {}
N 1180 -100 1180 -30 {}
N 1380 30 1380 60 {}
N 1380 60 1380 390 {}
N 1380 -100 1380 -30 {}
N 1280 670 1280 760 {}
N 1100 60 1180 60 {}
N 1100 0 1100 60 {}
N 1100 0 1140 0 {}
N 1380 60 1460 60 {}
N 1460 0 1460 60 {}
N 1420 0 1460 0 {}
N 1180 450 1180 500 {}
N 1180 500 1280 500 {}
N 1280 500 1380 500 {}
N 1380 450 1380 500 {}
N 1280 500 1280 610 {}
N 1780 250 1780 580 {}
N 1780 580 1780 610 {}
N 1780 670 1780 760 {}
N 1980 250 1980 580 {}
N 1980 580 1980 610 {}
N 1980 670 1980 760 {}
N 1880 -100 1880 -30 {}
N 1780 110 1780 190 {}
N 1780 110 1880 110 {}
N 1880 110 1980 110 {}
N 1980 110 1980 190 {}
N 1880 30 1880 110 {}
N 1700 580 1780 580 {}
N 1700 580 1700 640 {}
N 1700 640 1740 640 {}
N 1980 580 2060 580 {}
N 2060 580 2060 640 {}
N 2020 640 2060 640 {}
N 2420 30 2420 190 {}
N 2420 250 2420 320 {}
N 2420 320 2420 390 {}
N 2420 450 2420 610 {}
N 2420 -100 2420 -30 {}
N 2420 670 2420 760 {}
N 2740 30 2740 190 {}
N 2740 250 2740 320 {}
N 2740 320 2740 390 {}
N 2740 450 2740 610 {}
N 2740 -100 2740 -30 {}
N 2740 670 2740 760 {}
N 3020 30 3020 190 {}
N 3020 250 3020 320 {}
N 3020 320 3020 390 {}
N 3020 450 3020 610 {}
N 3020 -100 3020 -30 {}
N 3020 670 3020 760 {}
N 3360 30 3360 190 {}
N 3360 250 3360 320 {}
N 3360 320 3360 390 {}
N 3360 450 3360 610 {}
N 3360 -100 3360 -30 {}
N 3360 670 3360 760 {}
N 2300 320 2420 320 {}
N 2300 320 2300 640 {}
N 2300 640 2380 640 {}
N 2420 320 2620 320 {}
N 2620 320 2620 640 {}
N 2620 640 2700 640 {}
N 3060 0 3260 0 {}
N 3260 0 3320 0 {}
N 3260 320 3360 320 {}
N 3260 0 3260 320 {}
N 2740 320 3020 320 {}
N 3740 30 3740 580 {}
N 3740 580 3740 610 {}
N 3740 -100 3740 -30 {}
N 3740 670 3740 760 {}
N 4020 30 4020 320 {}
N 4020 320 4020 610 {}
N 4020 -100 4020 -30 {}
N 4020 670 4020 760 {}
N 4340 30 4340 320 {}
N 4340 320 4340 610 {}
N 4340 -100 4340 -30 {}
N 4340 670 4340 760 {}
N 4620 30 4620 60 {}
N 4620 60 4620 610 {}
N 4620 -100 4620 -30 {}
N 4620 670 4620 760 {}
N 3780 640 3880 640 {}
N 3880 640 3980 640 {}
N 3740 580 3880 580 {}
N 3880 580 3880 640 {}
N 4380 0 4500 0 {}
N 4500 0 4580 0 {}
N 4500 60 4620 60 {}
N 4500 0 4500 60 {}
N 4020 320 4180 320 {}
N 4180 320 4340 320 {}
N 4180 320 4180 440 {}
N 4180 500 4180 760 {}
N 4940 30 4940 320 {}
N 4940 320 4940 610 {}
N 4940 -100 4940 -30 {}
N 4940 670 4940 760 {}
N 4940 320 5060 320 {}
N 5060 320 5220 320 {}
N 5060 320 5060 440 {}
N 5060 500 5060 760 {}
N -320 -100 260 -100 {}
N 260 -100 540 -100 {}
N 540 -100 820 -100 {}
N 820 -100 1180 -100 {}
N 1180 -100 1380 -100 {}
N 1380 -100 1880 -100 {}
N 1880 -100 2420 -100 {}
N 2420 -100 2740 -100 {}
N 2740 -100 3020 -100 {}
N 3020 -100 3360 -100 {}
N 3360 -100 3740 -100 {}
N 3740 -100 4020 -100 {}
N 4020 -100 4340 -100 {}
N 4340 -100 4620 -100 {}
N 4620 -100 4940 -100 {}
N -320 760 -20 760 {}
N -20 760 260 760 {}
N 260 760 540 760 {}
N 540 760 820 760 {}
N 820 760 1280 760 {}
N 1280 760 1780 760 {}
N 1780 760 1980 760 {}
N 1980 760 2420 760 {}
N 2420 760 2740 760 {}
N 2740 760 3020 760 {}
N 3020 760 3360 760 {}
N 3360 760 3740 760 {}
N 3740 760 4020 760 {}
N 4020 760 4180 760 {}
N 4180 760 4340 760 {}
N 4340 760 4620 760 {}
N 4620 760 4940 760 {}
N 4940 760 5060 760 {}
N -20 640 -20 670 {}
N 260 -30 260 0 {}
N 260 640 260 670 {}
N 540 -30 540 0 {}
N 540 640 540 670 {}
N 820 -30 820 0 {}
N 820 640 820 670 {}
N 1180 -30 1180 0 {}
N 1180 420 1220 420 {}
N 1380 -30 1380 0 {}
N 1340 420 1380 420 {}
N 1280 640 1280 670 {}
N 1780 220 1820 220 {}
N 1780 640 1780 670 {}
N 1940 220 1980 220 {}
N 1980 640 1980 670 {}
N 1880 -30 1880 0 {}
N 2420 -30 2420 0 {}
N 2420 220 2490 220 {}
N 2420 420 2490 420 {}
N 2420 640 2420 670 {}
N 2740 -30 2740 0 {}
N 2740 220 2810 220 {}
N 2740 420 2810 420 {}
N 2740 640 2740 670 {}
N 3020 -30 3020 0 {}
N 2950 220 3020 220 {}
N 2950 420 3020 420 {}
N 3020 640 3020 670 {}
N 3360 -30 3360 0 {}
N 3360 220 3430 220 {}
N 3360 420 3430 420 {}
N 3360 640 3360 670 {}
N 3740 -30 3740 0 {}
N 3740 640 3740 670 {}
N 4020 -30 4020 0 {}
N 4020 640 4020 670 {}
N 4340 -30 4340 0 {}
N 4340 640 4340 670 {}
N 4620 -30 4620 0 {}
N 4620 640 4620 670 {}
N 4940 -30 4940 0 {}
N 4940 640 4940 670 {}
C {ipin.sym} -320 570 0 0 {name=p1 lab=bias_buffer}
C {ipin.sym} -320 -240 0 0 {name=p2 lab=inp}
C {ipin.sym} -320 -210 0 0 {name=p3 lab=inn}
C {opin.sym} 5220 320 0 0 {name=p4 lab=out}
C {iopin.sym} -320 -100 0 1 {name=p5 lab=vdd}
C {iopin.sym} -320 760 0 1 {name=p6 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 0 640 0 1 {name=MB1 L=1 W=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 240 640 0 0 {name=MB2 L=1 W=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 240 0 0 0 {name=MB3 L=1 W=4 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 520 0 0 0 {name=MB4 L=1 W=4 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 520 640 0 0 {name=MB5 L=1.2 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 800 640 0 0 {name=MB6 L=1 W=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 800 0 0 0 {name=MB7 L=1.2 W=0.42 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 1260 640 0 0 {name=MTN L=1 W=6 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1860 0 0 0 {name=MTP L=1 W=12 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1160 420 0 0 {name=MN1 L=0.5 W=8 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1400 420 0 1 {name=MN2 L=0.5 W=8 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1160 0 0 0 {name=MLA L=0.5 W=2 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1400 0 0 1 {name=MLB L=0.5 W=2 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2720 0 0 0 {name=MOA L=0.5 W=12 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2720 220 0 0 {name=MOAC L=1 W=24 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2400 0 0 0 {name=MOB L=0.5 W=12 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2400 220 0 0 {name=MOBC L=1 W=24 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 2400 640 0 0 {name=MMN L=0.5 W=12 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 2400 420 0 0 {name=MMNC L=0.5 W=12 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 2720 640 0 0 {name=MOC L=0.5 W=12 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 2720 420 0 0 {name=MOCC L=0.5 W=12 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1760 220 0 0 {name=MP1 L=0.5 W=16 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2000 220 0 1 {name=MP2 L=0.5 W=16 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 1760 640 0 0 {name=MLD L=0.5 W=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 2000 640 0 1 {name=MLE L=0.5 W=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 3040 640 0 1 {name=MOD L=0.5 W=12 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 3040 420 0 1 {name=MODC L=0.5 W=12 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 3340 640 0 0 {name=MOE L=0.5 W=12 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 3340 420 0 0 {name=MOEC L=0.5 W=12 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 3340 0 0 0 {name=MMP L=0.5 W=12 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 3340 220 0 0 {name=MMPC L=1 W=24 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 3040 0 0 1 {name=MOF L=0.5 W=12 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 3040 220 0 1 {name=MOFC L=1 W=24 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 5060 470 0 0 {name=C1 W=44 L=44 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 4000 0 0 0 {name=MHA L=2 W=1 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 3760 0 0 1 {name=MHB L=2 W=1 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 3760 640 0 1 {name=MHM L=2 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 4000 640 0 0 {name=MHC L=2 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 4360 640 0 1 {name=MHD L=2 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 4600 640 0 0 {name=MHE L=2 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 4600 0 0 0 {name=MHN L=2 W=1 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 4360 0 0 1 {name=MHF L=2 W=1 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 4180 470 0 0 {name=CH W=28 L=28 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 4920 640 0 0 {name=MH L=2 W=8 nf=2 mult=1 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 4920 0 0 0 {name=MHP L=1 W=28 nf=4 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 500 0 0 0 {name=l1 sig_type=std_logic lab=pbias}
C {lab_pin.sym} 780 640 0 0 {name=l2 sig_type=std_logic lab=bias_buffer}
C {lab_wire.sym} 260 320 0 1 {name=l3 sig_type=std_logic lab=pbias}
C {lab_wire.sym} 540 320 0 1 {name=l4 sig_type=std_logic lab=vbnc}
C {lab_wire.sym} 820 320 0 1 {name=l5 sig_type=std_logic lab=vbpc}
C {lab_pin.sym} 1140 420 0 0 {name=l6 sig_type=std_logic lab=inp}
C {lab_pin.sym} 1420 420 0 1 {name=l7 sig_type=std_logic lab=inn}
C {lab_pin.sym} 1240 640 0 0 {name=l8 sig_type=std_logic lab=bias_buffer}
C {lab_wire.sym} 1180 320 0 1 {name=l9 sig_type=std_logic lab=loada}
C {lab_wire.sym} 1380 320 0 0 {name=l10 sig_type=std_logic lab=loadb}
C {lab_wire.sym} 1330 500 0 1 {name=l11 sig_type=std_logic lab=tailn}
C {lab_pin.sym} 1740 220 0 0 {name=l12 sig_type=std_logic lab=inp}
C {lab_pin.sym} 2020 220 0 1 {name=l13 sig_type=std_logic lab=inn}
C {lab_pin.sym} 1840 0 0 0 {name=l14 sig_type=std_logic lab=pbias}
C {lab_wire.sym} 1780 420 0 1 {name=l15 sig_type=std_logic lab=loadd}
C {lab_wire.sym} 1980 420 0 0 {name=l16 sig_type=std_logic lab=loade}
C {lab_wire.sym} 1930 110 0 1 {name=l17 sig_type=std_logic lab=tailp}
C {lab_wire.sym} 2490 320 0 0 {name=l18 sig_type=std_logic lab=mirn}
C {lab_wire.sym} 3300 320 0 1 {name=l19 sig_type=std_logic lab=mirp}
C {lab_wire.sym} 2880 320 0 0 {name=l20 sig_type=std_logic lab=out}
C {lab_pin.sym} 2380 0 0 0 {name=l21 sig_type=std_logic lab=loadb}
C {lab_pin.sym} 2700 0 0 0 {name=l22 sig_type=std_logic lab=loada}
C {lab_pin.sym} 3060 640 0 1 {name=l23 sig_type=std_logic lab=loadd}
C {lab_pin.sym} 3320 640 0 0 {name=l24 sig_type=std_logic lab=loade}
C {lab_pin.sym} 2380 220 0 0 {name=l25 sig_type=std_logic lab=vbpc}
C {lab_pin.sym} 2700 220 0 0 {name=l26 sig_type=std_logic lab=vbpc}
C {lab_pin.sym} 3060 220 0 1 {name=l27 sig_type=std_logic lab=vbpc}
C {lab_pin.sym} 3320 220 0 0 {name=l28 sig_type=std_logic lab=vbpc}
C {lab_pin.sym} 2380 420 0 0 {name=l29 sig_type=std_logic lab=vbnc}
C {lab_pin.sym} 2700 420 0 0 {name=l30 sig_type=std_logic lab=vbnc}
C {lab_pin.sym} 3060 420 0 1 {name=l31 sig_type=std_logic lab=vbnc}
C {lab_pin.sym} 3320 420 0 0 {name=l32 sig_type=std_logic lab=vbnc}
C {lab_wire.sym} 2420 110 0 1 {name=l33 sig_type=std_logic lab=srcb}
C {lab_wire.sym} 2420 530 0 1 {name=l34 sig_type=std_logic lab=mirnx}
C {lab_wire.sym} 2740 110 0 1 {name=l35 sig_type=std_logic lab=srca}
C {lab_wire.sym} 2740 530 0 1 {name=l36 sig_type=std_logic lab=sinkc}
C {lab_wire.sym} 3020 110 0 0 {name=l37 sig_type=std_logic lab=srcf}
C {lab_wire.sym} 3020 530 0 0 {name=l38 sig_type=std_logic lab=sinkd}
C {lab_wire.sym} 3360 110 0 1 {name=l39 sig_type=std_logic lab=mirpx}
C {lab_wire.sym} 3360 530 0 1 {name=l40 sig_type=std_logic lab=sinke}
C {lab_pin.sym} 3780 0 0 1 {name=l41 sig_type=std_logic lab=loada}
C {lab_pin.sym} 3980 0 0 0 {name=l42 sig_type=std_logic lab=loadb}
C {lab_pin.sym} 4380 640 0 1 {name=l43 sig_type=std_logic lab=loade}
C {lab_pin.sym} 4580 640 0 0 {name=l44 sig_type=std_logic lab=loadd}
C {lab_wire.sym} 4080 320 0 0 {name=l45 sig_type=std_logic lab=hold}
C {lab_wire.sym} 3740 320 0 0 {name=l46 sig_type=std_logic lab=mirh}
C {lab_wire.sym} 4620 320 0 1 {name=l47 sig_type=std_logic lab=mirph}
C {lab_pin.sym} 4900 0 0 0 {name=l48 sig_type=std_logic lab=pbias}
C {lab_pin.sym} 4900 640 0 0 {name=l49 sig_type=std_logic lab=hold}
C {lab_pin.sym} 1220 420 0 1 {name=l50 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1340 420 0 0 {name=l51 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1820 220 0 1 {name=l52 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1940 220 0 0 {name=l53 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2490 220 0 1 {name=l54 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2490 420 0 1 {name=l55 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2810 220 0 1 {name=l56 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2810 420 0 1 {name=l57 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2950 220 0 0 {name=l58 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2950 420 0 0 {name=l59 sig_type=std_logic lab=vss}
C {lab_pin.sym} 3430 220 0 1 {name=l60 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 3430 420 0 1 {name=l61 sig_type=std_logic lab=vss}
