v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Current-starved data delay with 4-bit trim} -1200 -820 0 0 0.6 0.6 {}
T {binary varactor, mirror of the
NMOS one} 1720 -140 0 0 0.2 0.2 {layer=4}
T {binary varactor, inverted
while the bit is high} 1720 90 0 0 0.2 0.2 {layer=4}
T {current unit of about
12 uA, set for equal rise
and fall} -180 -720 0 0 0.2 0.2 {layer=4}
T {current unit of about
16 uA} -180 680 0 0 0.2 0.2 {layer=4}
T {drops its current
units while the bit is
high} -10 -360 0 0 0.2 0.2 {layer=4}
T {drops its current
units while the bit is
high} -10 330 0 0 0.2 0.2 {layer=4}
T {current unit of about
12 uA, set for equal rise
and fall} 220 -720 0 0 0.2 0.2 {layer=4}
T {current unit of about
16 uA} 220 680 0 0 0.2 0.2 {layer=4}
T {drops its current
units while the bit is
high} 390 -360 0 0 0.2 0.2 {layer=4}
T {drops its current
units while the bit is
high} 390 330 0 0 0.2 0.2 {layer=4}
T {current unit of about
12 uA, set for equal rise
and fall} 780 -720 0 0 0.2 0.2 {layer=4}
T {current unit of about
16 uA} 780 680 0 0 0.2 0.2 {layer=4}
T {drops its current
units while the bit is
high} 950 -360 0 0 0.2 0.2 {layer=4}
T {drops its current
units while the bit is
high} 950 330 0 0 0.2 0.2 {layer=4}
T {current unit of about
12 uA, set for equal rise
and fall} 1660 -720 0 0 0.2 0.2 {layer=4}
T {current unit of about
16 uA} 1660 680 0 0 0.2 0.2 {layer=4}
T {drops its current
units while the bit is
high} 1830 -360 0 0 0.2 0.2 {layer=4}
T {drops its current
units while the bit is
high} 1830 330 0 0 0.2 0.2 {layer=4}
T {static level only} -570 880 0 0 0.2 0.2 {layer=4}
T {sinks the varactor channel
charge} -570 1040 0 0 0.2 0.2 {layer=4}
T {sources the varactor
channel charge} -150 880 0 0 0.2 0.2 {layer=4}
T {static level only} -150 1040 0 0 0.2 0.2 {layer=4}
T {static level only} 330 880 0 0 0.2 0.2 {layer=4}
T {sinks the varactor channel
charge} 330 1040 0 0 0.2 0.2 {layer=4}
T {sources the varactor
channel charge} 750 880 0 0 0.2 0.2 {layer=4}
T {static level only} 750 1040 0 0 0.2 0.2 {layer=4}
T {static level only} 1230 880 0 0 0.2 0.2 {layer=4}
T {sinks the varactor channel
charge} 1230 1040 0 0 0.2 0.2 {layer=4}
T {sources the varactor
channel charge} 1650 880 0 0 0.2 0.2 {layer=4}
T {static level only} 1650 1040 0 0 0.2 0.2 {layer=4}
T {static level only} 2130 880 0 0 0.2 0.2 {layer=4}
T {sinks the varactor channel
charge} 2130 1040 0 0 0.2 0.2 {layer=4}
T {sources the varactor
channel charge} 2550 880 0 0 0.2 0.2 {layer=4}
T {static level only} 2550 1040 0 0 0.2 0.2 {layer=4}
T {PMOS diode for the rising-
current units} -690 -430 0 0 0.2 0.2 {layer=4}
T {fixed part of the rising
current, five units} -410 -430 0 0 0.2 0.2 {layer=4}
T {terminates the 5 uA bias} -970 380 0 0 0.2 0.2 {layer=4}
T {copies the bias to the PMOS
side} -690 380 0 0 0.2 0.2 {layer=4}
T {fixed part of the falling
current, five units, so that
code 1000 sits near the
typical null} -410 380 0 0 0.2 0.2 {layer=4}
T {wide so that the sources set
the current} 130 -120 0 0 0.2 0.2 {layer=4}
T {wide so that the sources set
the current} 130 90 0 0 0.2 0.2 {layer=4}
T {stronger PMOS for equal edges
from a slow input} 3370 -100 0 0 0.2 0.2 {layer=4}
T {restores the edge from the
starved stage} 3370 60 0 0 0.2 0.2 {layer=4}
T {small fixed stage, so that less of
the delay follows the starving current} 3970 60 0 0 0.2 0.2 {layer=4}
T {twice the NMOS} 3970 -100 0 0 0.2 0.2 {layer=4}
T {drives the delayed data to XOR1} 4370 60 0 0 0.2 0.2 {layer=4}
T {stronger PMOS for equal edges} 4370 -100 0 0 0.2 0.2 {layer=4}
N 3820 -80 3820 0 {}
N 3820 0 3820 80 {}
N 3860 -50 3860 0 {}
N 3860 0 3860 50 {}
N 3860 -660 3860 -110 {}
N 3860 -110 3860 -80 {}
N 3860 80 3860 110 {}
N 3860 110 3860 660 {}
N 4220 -80 4220 0 {}
N 4220 0 4220 80 {}
N 4260 -50 4260 0 {}
N 4260 0 4260 50 {}
N 4260 -660 4260 -110 {}
N 4260 -110 4260 -80 {}
N 4260 80 4260 110 {}
N 4260 110 4260 660 {}
N 3260 -660 3860 -660 {}
N 3860 -660 4260 -660 {}
N 3260 660 3860 660 {}
N 3860 660 4260 660 {}
N 3860 0 4220 0 {}
N 4260 0 4600 0 {}
N -700 -450 -700 -420 {}
N -700 -420 -700 450 {}
N -980 420 -980 450 {}
N -1060 420 -980 420 {}
N -1060 420 -1060 580 {}
N -1020 480 -1020 580 {}
N -1200 420 -1060 420 {}
N -780 -420 -700 -420 {}
N -780 -580 -780 -420 {}
N -740 -580 -740 -480 {}
N -740 480 -740 580 {}
N -420 240 -420 450 {}
N -420 -450 -420 -240 {}
N -460 480 -460 580 {}
N -460 -580 -460 -480 {}
N -20 -80 -20 0 {}
N -20 0 -20 80 {}
N 20 -50 20 0 {}
N 20 0 20 50 {}
N -300 0 -20 0 {}
N 20 -240 20 -110 {}
N 20 110 20 240 {}
N 3220 -80 3220 0 {}
N 3220 0 3220 80 {}
N 3260 -50 3260 0 {}
N 3260 0 3260 50 {}
N 20 0 500 0 {}
N 500 0 780 0 {}
N 780 0 1060 0 {}
N 1060 0 1340 0 {}
N 1340 0 3220 0 {}
N 3260 0 3820 0 {}
N 3260 -660 3260 -110 {}
N 3260 110 3260 660 {}
N 500 -110 500 0 {}
N 500 0 500 110 {}
N 540 -80 540 -60 {}
N 540 -160 540 -140 {}
N 540 60 540 80 {}
N 540 140 540 160 {}
N 780 -110 780 0 {}
N 780 0 780 110 {}
N 820 -80 820 -60 {}
N 820 -160 820 -140 {}
N 820 60 820 80 {}
N 820 140 820 160 {}
N 1060 -110 1060 0 {}
N 1060 0 1060 110 {}
N 1100 -80 1100 -60 {}
N 1100 -160 1100 -140 {}
N 1100 60 1100 80 {}
N 1100 140 1100 160 {}
N 1340 -110 1340 0 {}
N 1340 0 1340 110 {}
N 1380 -80 1380 -60 {}
N 1380 -160 1380 -140 {}
N 1380 60 1380 80 {}
N 1380 140 1380 160 {}
N -140 -290 -140 -240 {}
N -140 240 -140 290 {}
N -140 -450 -140 -400 {}
N -140 400 -140 450 {}
N -180 -580 -180 -480 {}
N -180 480 -180 580 {}
N -140 -400 -140 -350 {}
N -140 350 -140 400 {}
N 260 -290 260 -240 {}
N 260 240 260 290 {}
N 260 -450 260 -400 {}
N 260 400 260 450 {}
N 220 -580 220 -480 {}
N 220 480 220 580 {}
N 420 -450 420 -400 {}
N 420 400 420 450 {}
N 380 -580 380 -480 {}
N 380 480 380 580 {}
N 260 -400 260 -350 {}
N 260 350 260 400 {}
N 260 -400 420 -400 {}
N 260 400 420 400 {}
N 820 -290 820 -240 {}
N 820 240 820 290 {}
N 820 -450 820 -400 {}
N 820 400 820 450 {}
N 780 -580 780 -480 {}
N 780 480 780 580 {}
N 980 -450 980 -400 {}
N 980 400 980 450 {}
N 940 -580 940 -480 {}
N 940 480 940 580 {}
N 1140 -450 1140 -400 {}
N 1140 400 1140 450 {}
N 1100 -580 1100 -480 {}
N 1100 480 1100 580 {}
N 1300 -450 1300 -400 {}
N 1300 400 1300 450 {}
N 1260 -580 1260 -480 {}
N 1260 480 1260 580 {}
N 820 -400 820 -350 {}
N 820 350 820 400 {}
N 820 -400 980 -400 {}
N 980 -400 1140 -400 {}
N 1140 -400 1300 -400 {}
N 820 400 980 400 {}
N 980 400 1140 400 {}
N 1140 400 1300 400 {}
N 1700 -290 1700 -240 {}
N 1700 240 1700 290 {}
N 1700 -450 1700 -400 {}
N 1700 400 1700 450 {}
N 1660 -580 1660 -480 {}
N 1660 480 1660 580 {}
N 1860 -450 1860 -400 {}
N 1860 400 1860 450 {}
N 1820 -580 1820 -480 {}
N 1820 480 1820 580 {}
N 2020 -450 2020 -400 {}
N 2020 400 2020 450 {}
N 1980 -580 1980 -480 {}
N 1980 480 1980 580 {}
N 2180 -450 2180 -400 {}
N 2180 400 2180 450 {}
N 2140 -580 2140 -480 {}
N 2140 480 2140 580 {}
N 2340 -450 2340 -400 {}
N 2340 400 2340 450 {}
N 2300 -580 2300 -480 {}
N 2300 480 2300 580 {}
N 2500 -450 2500 -400 {}
N 2500 400 2500 450 {}
N 2460 -580 2460 -480 {}
N 2460 480 2460 580 {}
N 2660 -450 2660 -400 {}
N 2660 400 2660 450 {}
N 2620 -580 2620 -480 {}
N 2620 480 2620 580 {}
N 2820 -450 2820 -400 {}
N 2820 400 2820 450 {}
N 2780 -580 2780 -480 {}
N 2780 480 2780 580 {}
N 1700 -400 1700 -350 {}
N 1700 350 1700 400 {}
N 1700 -400 1860 -400 {}
N 1860 -400 2020 -400 {}
N 2020 -400 2180 -400 {}
N 2180 -400 2340 -400 {}
N 2340 -400 2500 -400 {}
N 2500 -400 2660 -400 {}
N 2660 -400 2820 -400 {}
N 1700 400 1860 400 {}
N 1860 400 2020 400 {}
N 2020 400 2180 400 {}
N 2180 400 2340 400 {}
N 2340 400 2500 400 {}
N 2500 400 2660 400 {}
N 2660 400 2820 400 {}
N -780 -580 -740 -580 {}
N -740 -580 -460 -580 {}
N -460 -580 -180 -580 {}
N -180 -580 220 -580 {}
N 220 -580 380 -580 {}
N 380 -580 780 -580 {}
N 780 -580 940 -580 {}
N 940 -580 1100 -580 {}
N 1100 -580 1260 -580 {}
N 1260 -580 1660 -580 {}
N 1660 -580 1820 -580 {}
N 1820 -580 1980 -580 {}
N 1980 -580 2140 -580 {}
N 2140 -580 2300 -580 {}
N 2300 -580 2460 -580 {}
N 2460 -580 2620 -580 {}
N 2620 -580 2780 -580 {}
N -1060 580 -1020 580 {}
N -1020 580 -740 580 {}
N -740 580 -460 580 {}
N -460 580 -180 580 {}
N -180 580 220 580 {}
N 220 580 380 580 {}
N 380 580 780 580 {}
N 780 580 940 580 {}
N 940 580 1100 580 {}
N 1100 580 1260 580 {}
N 1260 580 1660 580 {}
N 1660 580 1820 580 {}
N 1820 580 1980 580 {}
N 1980 580 2140 580 {}
N 2140 580 2300 580 {}
N 2300 580 2460 580 {}
N 2460 580 2620 580 {}
N 2620 580 2780 580 {}
N -420 -240 -140 -240 {}
N -140 -240 20 -240 {}
N 20 -240 260 -240 {}
N 260 -240 820 -240 {}
N 820 -240 1700 -240 {}
N -420 240 -140 240 {}
N -140 240 20 240 {}
N 20 240 260 240 {}
N 260 240 820 240 {}
N 820 240 1700 240 {}
N -980 510 -980 660 {}
N -700 510 -700 660 {}
N -700 -660 -700 -510 {}
N -420 510 -420 660 {}
N -420 -660 -420 -510 {}
N -140 -660 -140 -510 {}
N -140 510 -140 660 {}
N 260 -660 260 -510 {}
N 260 510 260 660 {}
N 420 -660 420 -510 {}
N 420 510 420 660 {}
N 820 -660 820 -510 {}
N 820 510 820 660 {}
N 980 -660 980 -510 {}
N 980 510 980 660 {}
N 1140 -660 1140 -510 {}
N 1140 510 1140 660 {}
N 1300 -660 1300 -510 {}
N 1300 510 1300 660 {}
N 1700 -660 1700 -510 {}
N 1700 510 1700 660 {}
N 1860 -660 1860 -510 {}
N 1860 510 1860 660 {}
N 2020 -660 2020 -510 {}
N 2020 510 2020 660 {}
N 2180 -660 2180 -510 {}
N 2180 510 2180 660 {}
N 2340 -660 2340 -510 {}
N 2340 510 2340 660 {}
N 2500 -660 2500 -510 {}
N 2500 510 2500 660 {}
N 2660 -660 2660 -510 {}
N 2660 510 2660 660 {}
N 2820 -660 2820 -510 {}
N 2820 510 2820 660 {}
N -1200 -660 -700 -660 {}
N -700 -660 -420 -660 {}
N -420 -660 -140 -660 {}
N -140 -660 260 -660 {}
N 260 -660 420 -660 {}
N 420 -660 820 -660 {}
N 820 -660 980 -660 {}
N 980 -660 1140 -660 {}
N 1140 -660 1300 -660 {}
N 1300 -660 1700 -660 {}
N 1700 -660 1860 -660 {}
N 1860 -660 2020 -660 {}
N 2020 -660 2180 -660 {}
N 2180 -660 2340 -660 {}
N 2340 -660 2500 -660 {}
N 2500 -660 2660 -660 {}
N 2660 -660 2820 -660 {}
N 2820 -660 3260 -660 {}
N -1200 660 -980 660 {}
N -980 660 -700 660 {}
N -700 660 -420 660 {}
N -420 660 -140 660 {}
N -140 660 260 660 {}
N 260 660 420 660 {}
N 420 660 820 660 {}
N 820 660 980 660 {}
N 980 660 1140 660 {}
N 1140 660 1300 660 {}
N 1300 660 1700 660 {}
N 1700 660 1860 660 {}
N 1860 660 2020 660 {}
N 2020 660 2180 660 {}
N 2180 660 2340 660 {}
N 2340 660 2500 660 {}
N 2500 660 2660 660 {}
N 2660 660 2820 660 {}
N 2820 660 3260 660 {}
N -720 900 -720 980 {}
N -720 980 -720 1060 {}
N -680 930 -680 980 {}
N -680 980 -680 1030 {}
N -300 900 -300 980 {}
N -300 980 -300 1060 {}
N -260 930 -260 980 {}
N -260 980 -260 1030 {}
N -840 980 -720 980 {}
N -680 980 -300 980 {}
N -260 980 -180 980 {}
N -680 820 -680 870 {}
N -260 820 -260 870 {}
N -680 1090 -680 1140 {}
N -260 1090 -260 1140 {}
N 180 900 180 980 {}
N 180 980 180 1060 {}
N 220 930 220 980 {}
N 220 980 220 1030 {}
N 600 900 600 980 {}
N 600 980 600 1060 {}
N 640 930 640 980 {}
N 640 980 640 1030 {}
N 60 980 180 980 {}
N 220 980 600 980 {}
N 640 980 720 980 {}
N 220 820 220 870 {}
N 640 820 640 870 {}
N 220 1090 220 1140 {}
N 640 1090 640 1140 {}
N 1080 900 1080 980 {}
N 1080 980 1080 1060 {}
N 1120 930 1120 980 {}
N 1120 980 1120 1030 {}
N 1500 900 1500 980 {}
N 1500 980 1500 1060 {}
N 1540 930 1540 980 {}
N 1540 980 1540 1030 {}
N 960 980 1080 980 {}
N 1120 980 1500 980 {}
N 1540 980 1620 980 {}
N 1120 820 1120 870 {}
N 1540 820 1540 870 {}
N 1120 1090 1120 1140 {}
N 1540 1090 1540 1140 {}
N 1980 900 1980 980 {}
N 1980 980 1980 1060 {}
N 2020 930 2020 980 {}
N 2020 980 2020 1030 {}
N 2400 900 2400 980 {}
N 2400 980 2400 1060 {}
N 2440 930 2440 980 {}
N 2440 980 2440 1030 {}
N 1860 980 1980 980 {}
N 2020 980 2400 980 {}
N 2440 980 2520 980 {}
N 2020 820 2020 870 {}
N 2440 820 2440 870 {}
N 2020 1090 2020 1140 {}
N 2440 1090 2440 1140 {}
N -1200 820 -680 820 {}
N -680 820 -260 820 {}
N -260 820 220 820 {}
N 220 820 640 820 {}
N 640 820 1120 820 {}
N 1120 820 1540 820 {}
N 1540 820 2020 820 {}
N 2020 820 2440 820 {}
N -1200 1140 -680 1140 {}
N -680 1140 -260 1140 {}
N -260 1140 220 1140 {}
N 220 1140 640 1140 {}
N 640 1140 1120 1140 {}
N 1120 1140 1540 1140 {}
N 1540 1140 2020 1140 {}
N 2020 1140 2440 1140 {}
N -980 480 -980 510 {}
N -700 480 -700 510 {}
N -700 -510 -700 -480 {}
N -420 480 -420 510 {}
N -420 -510 -420 -480 {}
N 20 -80 110 -80 {}
N 20 80 110 80 {}
N 3260 -110 3260 -80 {}
N 3260 80 3260 110 {}
N 540 -110 630 -110 {}
N 540 110 630 110 {}
N 820 -110 910 -110 {}
N 820 110 910 110 {}
N 1100 -110 1190 -110 {}
N 1100 110 1190 110 {}
N 1380 -110 1470 -110 {}
N 1380 110 1470 110 {}
N -140 -320 -50 -320 {}
N -140 320 -50 320 {}
N -140 -510 -140 -480 {}
N -140 480 -140 510 {}
N 260 -320 350 -320 {}
N 260 320 350 320 {}
N 260 -510 260 -480 {}
N 260 480 260 510 {}
N 420 -510 420 -480 {}
N 420 480 420 510 {}
N 820 -320 910 -320 {}
N 820 320 910 320 {}
N 820 -510 820 -480 {}
N 820 480 820 510 {}
N 980 -510 980 -480 {}
N 980 480 980 510 {}
N 1140 -510 1140 -480 {}
N 1140 480 1140 510 {}
N 1300 -510 1300 -480 {}
N 1300 480 1300 510 {}
N 1700 -320 1790 -320 {}
N 1700 320 1790 320 {}
N 1700 -510 1700 -480 {}
N 1700 480 1700 510 {}
N 1860 -510 1860 -480 {}
N 1860 480 1860 510 {}
N 2020 -510 2020 -480 {}
N 2020 480 2020 510 {}
N 2180 -510 2180 -480 {}
N 2180 480 2180 510 {}
N 2340 -510 2340 -480 {}
N 2340 480 2340 510 {}
N 2500 -510 2500 -480 {}
N 2500 480 2500 510 {}
N 2660 -510 2660 -480 {}
N 2660 480 2660 510 {}
N 2820 -510 2820 -480 {}
N 2820 480 2820 510 {}
N -680 870 -680 900 {}
N -680 1060 -680 1090 {}
N -260 870 -260 900 {}
N -260 1060 -260 1090 {}
N 220 870 220 900 {}
N 220 1060 220 1090 {}
N 640 870 640 900 {}
N 640 1060 640 1090 {}
N 1120 870 1120 900 {}
N 1120 1060 1120 1090 {}
N 1540 870 1540 900 {}
N 1540 1060 1540 1090 {}
N 2020 870 2020 900 {}
N 2020 1060 2020 1090 {}
N 2440 870 2440 900 {}
N 2440 1060 2440 1090 {}
C {ipin.sym} -300 0 0 0 {name=p1 lab=a}
C {ipin.sym} -1200 420 0 0 {name=p2 lab=bias}
C {ipin.sym} 1860 980 0 0 {name=p3 lab=trim3}
C {ipin.sym} 960 980 0 0 {name=p4 lab=trim2}
C {ipin.sym} 60 980 0 0 {name=p5 lab=trim1}
C {ipin.sym} -840 980 0 0 {name=p6 lab=trim0}
C {opin.sym} 4600 0 0 0 {name=p7 lab=y}
C {iopin.sym} -1200 -660 0 1 {name=p8 lab=vdd}
C {iopin.sym} -1200 660 0 1 {name=p9 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} -1000 480 0 0 {name=MB1 L=1 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} -720 480 0 0 {name=MB2 L=1 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} -720 -480 0 0 {name=MB3 L=1 W=1.26 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} -440 480 0 0 {name=MF1 L=1 W=6.65 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} -440 -480 0 0 {name=MF2 L=1 W=14.65 nf=2 mult=1 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 0 -80 0 0 {name=M1 L=0.15 W=3.5 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 0 80 0 0 {name=M2 L=0.15 W=1.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 3240 80 0 0 {name=M3 L=0.15 W=1.26 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 3240 -80 0 0 {name=M4 L=0.15 W=3.5 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} -700 1060 0 0 {name=MI0N L=0.15 W=0.84 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} -700 900 0 0 {name=MI0P L=0.15 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} -280 1060 0 0 {name=MJ0N L=0.15 W=0.84 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} -280 900 0 0 {name=MJ0P L=0.15 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 200 1060 0 0 {name=MI1N L=0.15 W=0.84 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 200 900 0 0 {name=MI1P L=0.15 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 620 1060 0 0 {name=MJ1N L=0.15 W=0.84 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 620 900 0 0 {name=MJ1P L=0.15 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 1100 1060 0 0 {name=MI2N L=0.15 W=0.84 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 1100 900 0 0 {name=MI2P L=0.15 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 1520 1060 0 0 {name=MJ2N L=0.15 W=0.84 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 1520 900 0 0 {name=MJ2P L=0.15 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 2000 1060 0 0 {name=MI3N L=0.15 W=0.84 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 2000 900 0 0 {name=MI3P L=0.15 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 2420 1060 0 0 {name=MJ3N L=0.15 W=0.84 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 2420 900 0 0 {name=MJ3P L=0.15 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} -160 320 0 0 {name=MS0N L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} -160 -320 0 0 {name=MS0P L=0.15 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} -160 480 0 0 {name=MU0N0 L=1 W=1.33 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} -160 -480 0 0 {name=MU0P0 L=1 W=2.93 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 240 320 0 0 {name=MS1N L=0.15 W=0.84 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 240 -320 0 0 {name=MS1P L=0.15 W=1.68 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 240 480 0 0 {name=MU1N0 L=1 W=1.33 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 240 -480 0 0 {name=MU1P0 L=1 W=2.93 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 400 480 0 0 {name=MU1N1 L=1 W=1.33 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 400 -480 0 0 {name=MU1P1 L=1 W=2.93 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 800 320 0 0 {name=MS2N L=0.15 W=1.68 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 800 -320 0 0 {name=MS2P L=0.15 W=3.36 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 800 480 0 0 {name=MU2N0 L=1 W=1.33 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 800 -480 0 0 {name=MU2P0 L=1 W=2.93 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 960 480 0 0 {name=MU2N1 L=1 W=1.33 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 960 -480 0 0 {name=MU2P1 L=1 W=2.93 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 1120 480 0 0 {name=MU2N2 L=1 W=1.33 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 1120 -480 0 0 {name=MU2P2 L=1 W=2.93 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 1280 480 0 0 {name=MU2N3 L=1 W=1.33 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 1280 -480 0 0 {name=MU2P3 L=1 W=2.93 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 1680 320 0 0 {name=MS3N L=0.15 W=3.36 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 1680 -320 0 0 {name=MS3P L=0.15 W=6.72 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 1680 480 0 0 {name=MU3N0 L=1 W=1.33 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 1680 -480 0 0 {name=MU3P0 L=1 W=2.93 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 1840 480 0 0 {name=MU3N1 L=1 W=1.33 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 1840 -480 0 0 {name=MU3P1 L=1 W=2.93 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 2000 480 0 0 {name=MU3N2 L=1 W=1.33 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 2000 -480 0 0 {name=MU3P2 L=1 W=2.93 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 2160 480 0 0 {name=MU3N3 L=1 W=1.33 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 2160 -480 0 0 {name=MU3P3 L=1 W=2.93 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 2320 480 0 0 {name=MU3N4 L=1 W=1.33 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 2320 -480 0 0 {name=MU3P4 L=1 W=2.93 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 2480 480 0 0 {name=MU3N5 L=1 W=1.33 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 2480 -480 0 0 {name=MU3P5 L=1 W=2.93 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 2640 480 0 0 {name=MU3N6 L=1 W=1.33 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 2640 -480 0 0 {name=MU3P6 L=1 W=2.93 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 2800 480 0 0 {name=MU3N7 L=1 W=1.33 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 2800 -480 0 0 {name=MU3P7 L=1 W=2.93 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 520 110 0 0 {name=MV0N L=0.3 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 520 -110 0 0 {name=MV0P L=0.3 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 800 110 0 0 {name=MV1N L=0.6 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 800 -110 0 0 {name=MV1P L=0.6 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 1080 110 0 0 {name=MV2N L=1.2 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 1080 -110 0 0 {name=MV2P L=1.2 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 1360 110 0 0 {name=MV3N L=2.4 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 1360 -110 0 0 {name=MV3P L=2.4 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_wire.sym} -700 -200 0 1 {name=l1 sig_type=std_logic lab=pbias}
C {lab_wire.sym} 200 0 0 0 {name=l2 sig_type=std_logic lab=mid}
C {lab_pin.sym} 540 -60 0 1 {name=l3 sig_type=std_logic lab=trim0_t}
C {lab_pin.sym} 540 -160 0 1 {name=l4 sig_type=std_logic lab=trim0_t}
C {lab_pin.sym} 540 60 0 1 {name=l5 sig_type=std_logic lab=trim0_b}
C {lab_pin.sym} 540 160 0 1 {name=l6 sig_type=std_logic lab=trim0_b}
C {lab_pin.sym} 820 -60 0 1 {name=l7 sig_type=std_logic lab=trim1_t}
C {lab_pin.sym} 820 -160 0 1 {name=l8 sig_type=std_logic lab=trim1_t}
C {lab_pin.sym} 820 60 0 1 {name=l9 sig_type=std_logic lab=trim1_b}
C {lab_pin.sym} 820 160 0 1 {name=l10 sig_type=std_logic lab=trim1_b}
C {lab_pin.sym} 1100 -60 0 1 {name=l11 sig_type=std_logic lab=trim2_t}
C {lab_pin.sym} 1100 -160 0 1 {name=l12 sig_type=std_logic lab=trim2_t}
C {lab_pin.sym} 1100 60 0 1 {name=l13 sig_type=std_logic lab=trim2_b}
C {lab_pin.sym} 1100 160 0 1 {name=l14 sig_type=std_logic lab=trim2_b}
C {lab_pin.sym} 1380 -60 0 1 {name=l15 sig_type=std_logic lab=trim3_t}
C {lab_pin.sym} 1380 -160 0 1 {name=l16 sig_type=std_logic lab=trim3_t}
C {lab_pin.sym} 1380 60 0 1 {name=l17 sig_type=std_logic lab=trim3_b}
C {lab_pin.sym} 1380 160 0 1 {name=l18 sig_type=std_logic lab=trim3_b}
C {lab_pin.sym} -180 -320 0 0 {name=l19 sig_type=std_logic lab=trim0_t}
C {lab_pin.sym} -180 320 0 0 {name=l20 sig_type=std_logic lab=trim0_b}
C {lab_wire.sym} -140 -400 0 1 {name=l21 sig_type=std_logic lab=switch0_p}
C {lab_wire.sym} -140 400 0 1 {name=l22 sig_type=std_logic lab=switch0_n}
C {lab_pin.sym} 220 -320 0 0 {name=l23 sig_type=std_logic lab=trim1_t}
C {lab_pin.sym} 220 320 0 0 {name=l24 sig_type=std_logic lab=trim1_b}
C {lab_wire.sym} 320 -400 0 1 {name=l25 sig_type=std_logic lab=switch1_p}
C {lab_wire.sym} 320 400 0 1 {name=l26 sig_type=std_logic lab=switch1_n}
C {lab_pin.sym} 780 -320 0 0 {name=l27 sig_type=std_logic lab=trim2_t}
C {lab_pin.sym} 780 320 0 0 {name=l28 sig_type=std_logic lab=trim2_b}
C {lab_wire.sym} 880 -400 0 1 {name=l29 sig_type=std_logic lab=switch2_p}
C {lab_wire.sym} 880 400 0 1 {name=l30 sig_type=std_logic lab=switch2_n}
C {lab_pin.sym} 1660 -320 0 0 {name=l31 sig_type=std_logic lab=trim3_t}
C {lab_pin.sym} 1660 320 0 0 {name=l32 sig_type=std_logic lab=trim3_b}
C {lab_wire.sym} 1760 -400 0 1 {name=l33 sig_type=std_logic lab=switch3_p}
C {lab_wire.sym} 1760 400 0 1 {name=l34 sig_type=std_logic lab=switch3_n}
C {lab_wire.sym} -200 -240 0 0 {name=l35 sig_type=std_logic lab=starve_p}
C {lab_wire.sym} -200 240 0 0 {name=l36 sig_type=std_logic lab=starve_n}
C {lab_wire.sym} -600 980 0 0 {name=l37 sig_type=std_logic lab=trim0_b}
C {lab_pin.sym} -180 980 0 1 {name=l38 sig_type=std_logic lab=trim0_t}
C {lab_wire.sym} 300 980 0 0 {name=l39 sig_type=std_logic lab=trim1_b}
C {lab_pin.sym} 720 980 0 1 {name=l40 sig_type=std_logic lab=trim1_t}
C {lab_wire.sym} 1200 980 0 0 {name=l41 sig_type=std_logic lab=trim2_b}
C {lab_pin.sym} 1620 980 0 1 {name=l42 sig_type=std_logic lab=trim2_t}
C {lab_wire.sym} 2100 980 0 0 {name=l43 sig_type=std_logic lab=trim3_b}
C {lab_pin.sym} 2520 980 0 1 {name=l44 sig_type=std_logic lab=trim3_t}
C {lab_pin.sym} -1200 820 0 0 {name=l45 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -1200 1140 0 0 {name=l46 sig_type=std_logic lab=vss}
C {lab_pin.sym} 110 -80 0 1 {name=l47 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 110 80 0 1 {name=l48 sig_type=std_logic lab=vss}
C {lab_pin.sym} 630 -110 0 1 {name=l49 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 630 110 0 1 {name=l50 sig_type=std_logic lab=vss}
C {lab_pin.sym} 910 -110 0 1 {name=l51 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 910 110 0 1 {name=l52 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1190 -110 0 1 {name=l53 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1190 110 0 1 {name=l54 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1470 -110 0 1 {name=l55 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1470 110 0 1 {name=l56 sig_type=std_logic lab=vss}
C {lab_pin.sym} -50 -320 0 1 {name=l57 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -50 320 0 1 {name=l58 sig_type=std_logic lab=vss}
C {lab_pin.sym} 350 -320 0 1 {name=l59 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 350 320 0 1 {name=l60 sig_type=std_logic lab=vss}
C {lab_pin.sym} 910 -320 0 1 {name=l61 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 910 320 0 1 {name=l62 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1790 -320 0 1 {name=l63 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1790 320 0 1 {name=l64 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 3840 80 0 0 {name=MO1 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 3840 -80 0 0 {name=MO2 L=0.15 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 4240 80 0 0 {name=MO3 L=0.15 W=1.26 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 4240 -80 0 0 {name=MO4 L=0.15 W=3.5 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_wire.sym} 3600 0 0 0 {name=l65 sig_type=std_logic lab=chain_1}
C {lab_wire.sym} 4000 0 0 0 {name=l66 sig_type=std_logic lab=chain_2}
