v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Binary trim DAC, six bits steered between fn and fp, and the centring unit of the search} -40 -760 0 0 0.4 0.4 {}
C {iopin.sym} -40 -600 0 1 {name=p1 lab=vdd}
C {iopin.sym} -40 180 0 1 {name=p2 lab=vss}
C {iopin.sym} -40 -30 0 1 {name=p3 lab=ib}
C {iopin.sym} 500 -380 0 0 {name=p4 lab=t0}
C {iopin.sym} 1060 -380 0 0 {name=p5 lab=t1}
C {iopin.sym} 1620 -380 0 0 {name=p6 lab=t2}
C {iopin.sym} 2180 -380 0 0 {name=p7 lab=t3}
C {iopin.sym} 2740 -380 0 0 {name=p8 lab=t4}
C {iopin.sym} 3300 -380 0 0 {name=p9 lab=t5}
C {iopin.sym} 3720 -520 0 0 {name=p10 lab=fp}
C {iopin.sym} 3720 -480 0 0 {name=p11 lab=fn}
C {iopin.sym} 3860 -380 0 0 {name=p12 lab=cal}
C {sky130_fd_pr/nfet_01v8.sym} 100 60 0 0 {name=MNB L=5 W=35.5 nf=4 mult=1 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 660 60 0 0 {name=MU1 L=20 W=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 420 -240 0 1 {name=MSN0 L=0.5 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 700 -240 0 0 {name=MSP0 L=0.5 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 540 -180 0 0 {name=MIN0 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 540 -300 0 0 {name=MIP0 L=0.15 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 1220 60 0 0 {name=MU[3:2] L=20 W=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 980 -240 0 1 {name=MSN1 L=0.5 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 1260 -240 0 0 {name=MSP1 L=0.5 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 1100 -180 0 0 {name=MIN1 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 1100 -300 0 0 {name=MIP1 L=0.15 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 1780 60 0 0 {name=MU[7:4] L=20 W=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 1540 -240 0 1 {name=MSN2 L=0.5 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 1820 -240 0 0 {name=MSP2 L=0.5 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 1660 -180 0 0 {name=MIN2 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 1660 -300 0 0 {name=MIP2 L=0.15 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 2340 60 0 0 {name=MU[15:8] L=20 W=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 2100 -240 0 1 {name=MSN3 L=0.5 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 2380 -240 0 0 {name=MSP3 L=0.5 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 2220 -180 0 0 {name=MIN3 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 2220 -300 0 0 {name=MIP3 L=0.15 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 2900 60 0 0 {name=MU[31:16] L=20 W=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 2660 -240 0 1 {name=MSN4 L=0.5 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 2940 -240 0 0 {name=MSP4 L=0.5 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 2780 -180 0 0 {name=MIN4 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 2780 -300 0 0 {name=MIP4 L=0.15 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 3460 60 0 0 {name=MU[63:32] L=20 W=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 3220 -240 0 1 {name=MSN5 L=0.5 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 3500 -240 0 0 {name=MSP5 L=0.5 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 3340 -180 0 0 {name=MIN5 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 3340 -300 0 0 {name=MIP5 L=0.15 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 4020 60 0 0 {name=MUC L=20 W=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 3780 -240 0 1 {name=MSC L=0.5 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 4060 -240 0 0 {name=MSD L=0.5 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 3900 -180 0 0 {name=MINC L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 3900 -300 0 0 {name=MIPC L=0.15 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_wire.sym} 4000 -240 0 0 {name=l13 lab=calb}
C {lab_wire.sym} 4000 -100 0 0 {name=l14 lab=sc}
C {lab_wire.sym} 640 -240 0 0 {name=l1 lab=tb0}
C {lab_wire.sym} 640 -100 0 0 {name=l2 lab=s0}
C {lab_wire.sym} 1200 -240 0 0 {name=l3 lab=tb1}
C {lab_wire.sym} 1200 -100 0 0 {name=l4 lab=s1}
C {lab_wire.sym} 1760 -240 0 0 {name=l5 lab=tb2}
C {lab_wire.sym} 1760 -100 0 0 {name=l6 lab=s2}
C {lab_wire.sym} 2320 -240 0 0 {name=l7 lab=tb3}
C {lab_wire.sym} 2320 -100 0 0 {name=l8 lab=s3}
C {lab_wire.sym} 2880 -240 0 0 {name=l9 lab=tb4}
C {lab_wire.sym} 2880 -100 0 0 {name=l10 lab=s4}
C {lab_wire.sym} 3440 -240 0 0 {name=l11 lab=tb5}
C {lab_wire.sym} 3440 -100 0 0 {name=l12 lab=s5}
T {W/L 7.1 against 0.1 per
unit at 1 uA, with the pair
at 2 uA a side, gives 0.65 mV
steps at tt, 27 C and a 16 mV
range at ss, -20 C} 140 100 0 0 0.2 0.2 {}
T {bit 0, one unit of
40 um2 for a 1% match} 690 100 0 0 0.2 0.2 {}
T {to fn when set,
small to keep
injection low} 310 -360 0 0 0.2 0.2 {}
T {to fp when clear,
same size as MSN0} 730 -360 0 0 0.2 0.2 {}
T {complement,
minimum size} 570 -380 0 0 0.2 0.2 {}
T {minimum size} 570 -140 0 0 0.2 0.2 {}
T {bit 1, 2 units} 1250 100 0 0 0.2 0.2 {}
T {to fn when set} 870 -360 0 0 0.2 0.2 {}
T {to fp when clear} 1290 -360 0 0 0.2 0.2 {}
T {complement} 1130 -380 0 0 0.2 0.2 {}
T {bit 2, 4 units} 1810 100 0 0 0.2 0.2 {}
T {to fn when set} 1430 -360 0 0 0.2 0.2 {}
T {to fp when clear} 1850 -360 0 0 0.2 0.2 {}
T {complement} 1690 -380 0 0 0.2 0.2 {}
T {bit 3, 8 units} 2370 100 0 0 0.2 0.2 {}
T {to fn when set} 1990 -360 0 0 0.2 0.2 {}
T {to fp when clear} 2410 -360 0 0 0.2 0.2 {}
T {complement} 2250 -380 0 0 0.2 0.2 {}
T {bit 4, 16 units} 2930 100 0 0 0.2 0.2 {}
T {to fn when set} 2550 -360 0 0 0.2 0.2 {}
T {to fp when clear} 2970 -360 0 0 0.2 0.2 {}
T {complement} 2810 -380 0 0 0.2 0.2 {}
T {bit 5, 32 units} 3490 100 0 0 0.2 0.2 {}
T {to fn when set} 3110 -360 0 0 0.2 0.2 {}
T {to fp when clear} 3530 -360 0 0 0.2 0.2 {}
T {complement} 3370 -380 0 0 0.2 0.2 {}
T {centring unit, one unit
from the same copy} 4070 100 0 0 0.2 0.2 {}
T {into fp while cal is high,
so every decision moves
by half a step} 3610 -420 0 0 0.2 0.2 {}
T {to vdd while cal is low,
the unit never stops} 4110 -360 0 0 0.2 0.2 {}
T {complement} 3930 -380 0 0 0.2 0.2 {}
N -40 -600 560 -600 {}
N 560 -600 1120 -600 {}
N 1120 -600 1680 -600 {}
N 1680 -600 2240 -600 {}
N 2240 -600 2800 -600 {}
N 2800 -600 3360 -600 {}
N -40 180 120 180 {}
N 120 180 300 180 {}
N 300 180 560 180 {}
N 560 180 680 180 {}
N 680 180 860 180 {}
N 860 180 1120 180 {}
N 1120 180 1240 180 {}
N 1240 180 1420 180 {}
N 1420 180 1680 180 {}
N 1680 180 1800 180 {}
N 1800 180 1980 180 {}
N 1980 180 2240 180 {}
N 2240 180 2360 180 {}
N 2360 180 2540 180 {}
N 2540 180 2800 180 {}
N 2800 180 2920 180 {}
N 2920 180 3100 180 {}
N 3100 180 3360 180 {}
N 3360 180 3480 180 {}
N 3480 180 3660 180 {}
N -40 -30 60 -30 {}
N 60 -30 120 -30 {}
N 120 -30 600 -30 {}
N 600 -30 1160 -30 {}
N 1160 -30 1720 -30 {}
N 1720 -30 2280 -30 {}
N 2280 -30 2840 -30 {}
N 2840 -30 3400 -30 {}
N 400 -480 960 -480 {}
N 960 -480 1520 -480 {}
N 1520 -480 2080 -480 {}
N 2080 -480 2640 -480 {}
N 2640 -480 3200 -480 {}
N 3200 -480 3720 -480 {}
N 720 -520 1280 -520 {}
N 1280 -520 1840 -520 {}
N 1840 -520 2400 -520 {}
N 2400 -520 2960 -520 {}
N 2960 -520 3520 -520 {}
N 3520 -520 3720 -520 {}
N 80 60 60 60 {}
N 60 60 60 -30 {}
N 120 30 120 -30 {}
N 120 60 120 90 {}
N 120 90 120 180 {}
N 300 -240 400 -240 {}
N 300 -240 300 180 {}
N 400 -270 400 -480 {}
N 400 -210 400 -100 {}
N 440 -240 500 -240 {}
N 500 -380 500 -300 {}
N 500 -300 500 -240 {}
N 500 -240 500 -180 {}
N 500 -300 520 -300 {}
N 500 -180 520 -180 {}
N 560 -330 560 -600 {}
N 560 -300 560 -330 {}
N 560 -270 560 -240 {}
N 560 -240 560 -210 {}
N 560 -240 680 -240 {}
N 560 -180 560 -150 {}
N 560 -150 560 180 {}
N 720 -270 720 -520 {}
N 720 -210 720 -100 {}
N 400 -100 680 -100 {}
N 680 -100 720 -100 {}
N 680 -100 680 30 {}
N 640 60 600 60 {}
N 600 60 600 -30 {}
N 680 60 680 90 {}
N 680 90 680 180 {}
N 720 -240 860 -240 {}
N 860 -240 960 -240 {}
N 860 -240 860 180 {}
N 960 -270 960 -480 {}
N 960 -210 960 -100 {}
N 1000 -240 1060 -240 {}
N 1060 -380 1060 -300 {}
N 1060 -300 1060 -240 {}
N 1060 -240 1060 -180 {}
N 1060 -300 1080 -300 {}
N 1060 -180 1080 -180 {}
N 1120 -330 1120 -600 {}
N 1120 -300 1120 -330 {}
N 1120 -270 1120 -240 {}
N 1120 -240 1120 -210 {}
N 1120 -240 1240 -240 {}
N 1120 -180 1120 -150 {}
N 1120 -150 1120 180 {}
N 1280 -270 1280 -520 {}
N 1280 -210 1280 -100 {}
N 960 -100 1240 -100 {}
N 1240 -100 1280 -100 {}
N 1240 -100 1240 30 {}
N 1200 60 1160 60 {}
N 1160 60 1160 -30 {}
N 1240 60 1240 90 {}
N 1240 90 1240 180 {}
N 1280 -240 1420 -240 {}
N 1420 -240 1520 -240 {}
N 1420 -240 1420 180 {}
N 1520 -270 1520 -480 {}
N 1520 -210 1520 -100 {}
N 1560 -240 1620 -240 {}
N 1620 -380 1620 -300 {}
N 1620 -300 1620 -240 {}
N 1620 -240 1620 -180 {}
N 1620 -300 1640 -300 {}
N 1620 -180 1640 -180 {}
N 1680 -330 1680 -600 {}
N 1680 -300 1680 -330 {}
N 1680 -270 1680 -240 {}
N 1680 -240 1680 -210 {}
N 1680 -240 1800 -240 {}
N 1680 -180 1680 -150 {}
N 1680 -150 1680 180 {}
N 1840 -270 1840 -520 {}
N 1840 -210 1840 -100 {}
N 1520 -100 1800 -100 {}
N 1800 -100 1840 -100 {}
N 1800 -100 1800 30 {}
N 1760 60 1720 60 {}
N 1720 60 1720 -30 {}
N 1800 60 1800 90 {}
N 1800 90 1800 180 {}
N 1840 -240 1980 -240 {}
N 1980 -240 2080 -240 {}
N 1980 -240 1980 180 {}
N 2080 -270 2080 -480 {}
N 2080 -210 2080 -100 {}
N 2120 -240 2180 -240 {}
N 2180 -380 2180 -300 {}
N 2180 -300 2180 -240 {}
N 2180 -240 2180 -180 {}
N 2180 -300 2200 -300 {}
N 2180 -180 2200 -180 {}
N 2240 -330 2240 -600 {}
N 2240 -300 2240 -330 {}
N 2240 -270 2240 -240 {}
N 2240 -240 2240 -210 {}
N 2240 -240 2360 -240 {}
N 2240 -180 2240 -150 {}
N 2240 -150 2240 180 {}
N 2400 -270 2400 -520 {}
N 2400 -210 2400 -100 {}
N 2080 -100 2360 -100 {}
N 2360 -100 2400 -100 {}
N 2360 -100 2360 30 {}
N 2320 60 2280 60 {}
N 2280 60 2280 -30 {}
N 2360 60 2360 90 {}
N 2360 90 2360 180 {}
N 2400 -240 2540 -240 {}
N 2540 -240 2640 -240 {}
N 2540 -240 2540 180 {}
N 2640 -270 2640 -480 {}
N 2640 -210 2640 -100 {}
N 2680 -240 2740 -240 {}
N 2740 -380 2740 -300 {}
N 2740 -300 2740 -240 {}
N 2740 -240 2740 -180 {}
N 2740 -300 2760 -300 {}
N 2740 -180 2760 -180 {}
N 2800 -330 2800 -600 {}
N 2800 -300 2800 -330 {}
N 2800 -270 2800 -240 {}
N 2800 -240 2800 -210 {}
N 2800 -240 2920 -240 {}
N 2800 -180 2800 -150 {}
N 2800 -150 2800 180 {}
N 2960 -270 2960 -520 {}
N 2960 -210 2960 -100 {}
N 2640 -100 2920 -100 {}
N 2920 -100 2960 -100 {}
N 2920 -100 2920 30 {}
N 2880 60 2840 60 {}
N 2840 60 2840 -30 {}
N 2920 60 2920 90 {}
N 2920 90 2920 180 {}
N 2960 -240 3100 -240 {}
N 3100 -240 3200 -240 {}
N 3100 -240 3100 180 {}
N 3200 -270 3200 -480 {}
N 3200 -210 3200 -100 {}
N 3240 -240 3300 -240 {}
N 3300 -380 3300 -300 {}
N 3300 -300 3300 -240 {}
N 3300 -240 3300 -180 {}
N 3300 -300 3320 -300 {}
N 3300 -180 3320 -180 {}
N 3360 -330 3360 -600 {}
N 3360 -300 3360 -330 {}
N 3360 -270 3360 -240 {}
N 3360 -240 3360 -210 {}
N 3360 -240 3480 -240 {}
N 3360 -180 3360 -150 {}
N 3360 -150 3360 180 {}
N 3520 -270 3520 -520 {}
N 3520 -210 3520 -100 {}
N 3200 -100 3480 -100 {}
N 3480 -100 3520 -100 {}
N 3480 -100 3480 30 {}
N 3440 60 3400 60 {}
N 3400 60 3400 -30 {}
N 3480 60 3480 90 {}
N 3480 90 3480 180 {}
N 3520 -240 3660 -240 {}
N 3660 -240 3660 180 {}
N 3360 -600 3920 -600 {}
N 3920 -600 4080 -600 {}
N 3660 180 3920 180 {}
N 3920 180 4040 180 {}
N 4040 180 4220 180 {}
N 3400 -30 3960 -30 {}
N 3720 -520 3760 -520 {}
N 3660 -240 3760 -240 {}
N 3760 -270 3760 -520 {}
N 3760 -210 3760 -100 {}
N 3800 -240 3860 -240 {}
N 3860 -380 3860 -300 {}
N 3860 -300 3860 -240 {}
N 3860 -240 3860 -180 {}
N 3860 -300 3880 -300 {}
N 3860 -180 3880 -180 {}
N 3920 -330 3920 -600 {}
N 3920 -300 3920 -330 {}
N 3920 -270 3920 -240 {}
N 3920 -240 3920 -210 {}
N 3920 -240 4040 -240 {}
N 3920 -180 3920 -150 {}
N 3920 -150 3920 180 {}
N 4080 -270 4080 -600 {}
N 4080 -210 4080 -100 {}
N 3760 -100 4040 -100 {}
N 4040 -100 4080 -100 {}
N 4040 -100 4040 30 {}
N 4000 60 3960 60 {}
N 3960 60 3960 -30 {}
N 4040 60 4040 90 {}
N 4040 90 4040 180 {}
N 4080 -240 4220 -240 {}
N 4220 -240 4220 180 {}
