v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Start-up detector and VG pull-down} -100 -440 0 0 0.4 0.4 {}
C {iopin.sym} -100 -320 0 1 {name=p1 lab=vdd}
C {iopin.sym} -100 400 0 1 {name=p2 lab=vss}
C {iopin.sym} 3040 60 0 0 {name=p3 lab=vg}
C {iopin.sym} -100 -120 0 1 {name=p4 lab=a}
C {iopin.sym} -100 40 0 1 {name=p5 lab=b}
C {iopin.sym} 720 80 0 0 {name=p6 lab=ib_su}
C {iopin.sym} 2360 -200 0 1 {name=p7 lab=cal}
C {iopin.sym} 2260 -60 0 0 {name=p8 lab=core_ok}
T {not connected here} -150 60 0 0 0.2 0.2 {}

C {sky130_fd_pr/pfet_01v8.sym} 120 -40 0 0 {name=MRD L=4 W=2 nf=2 mult=1 ad=0.58 as=0.29 pd=5.16 ps=2.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {replica of the C DTMOSTs,
40 nA from A} 170 -105 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 160 240 0 1 {name=MS1 L=1 W=2 nf=2 mult=1 model=nfet_01v8 spiceprefix=X}
T {wide diode, keeps the
replica drain junction
from leaking hot} 20 285 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 380 240 0 0 {name=MS3 L=1 W=3 nf=3 mult=1 model=nfet_01v8 spiceprefix=X}
T {1.5 x the replica,
MS1 finger width} 420 285 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 420 -240 0 1 {name=MP4 L=2 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
T {sensor mirror
input diode} 290 -200 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 820 -240 0 0 {name=MP5 L=2 W=3 nf=3 mult=1 model=pfet_01v8 spiceprefix=X}
T {4.5 x the replica into z,
MP4 finger width} 860 -195 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 700 240 0 1 {name=MSU L=2 W=4 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
T {diode of the
0.5 uA copy} 590 285 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 820 240 0 0 {name=MSR L=4 W=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
T {ib_su / 16 out of z,
20 to 50 % of sensor} 860 285 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1400 -120 0 1 {name=MLB[1:16] L=20 W=0.55 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
T {16 in series, own bias
of 20 to 65 nA
without a mirror} 1440 -280 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1360 240 0 0 {name=MNB L=1 W=4 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
T {own bias diode} 1400 285 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1180 240 0 1 {name=MZD L=1 W=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
T {own bias / 8, holds z
low with the mirror off} 1030 285 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1640 240 0 0 {name=CZ W=5 L=5 MF=1 model=cap_mim_m3_1 spiceprefix=X}
T {50 fF, holds z low on a
fast supply edge via MP5} 1660 285 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1820 -20 0 0 {name=MI1P L=1 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
T {long, little crossover
current on the slow z edge} 1860 -130 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1820 140 0 0 {name=MI1N L=1 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
T {long, as MI1P} 1860 190 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2060 -20 0 0 {name=MI2P L=0.15 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
T {output buffer,
minimum length} 2100 -130 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2060 140 0 0 {name=MI2N L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
T {minimum size} 2100 190 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2500 -200 0 0 {name=MNP1 L=0.15 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
T {NOR of cal and core_ok,
cal keeps the pull-down off} 2300 -290 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2500 -100 0 0 {name=MNP2 L=0.15 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
T {series device of the NOR} 2550 -65 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2500 200 0 0 {name=MNN1 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
T {minimum size} 2540 285 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2720 200 0 0 {name=MNN2 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
T {minimum size} 2760 285 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2940 200 0 0 {name=MPD L=2 W=0.84 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
T {long, 35 uA on vg
at ss_cold} 2980 285 0 0 0.2 0.2 {}
C {capa.sym} 2200 240 0 0 {name=CW_ok m=1 value=10f}
T {wire load to the logic} 2220 290 0 0 0.2 0.2 {}

N -100 -320 400 -320 {}
N 400 -320 840 -320 {}
N 840 -320 1240 -320 {}
N 1240 -320 1840 -320 {}
N 1840 -320 2080 -320 {}
N 2080 -320 2520 -320 {}
N 2520 -320 2640 -320 {}

N -100 400 0 400 {}
N 0 400 140 400 {}
N 140 400 260 400 {}
N 260 400 400 400 {}
N 400 400 680 400 {}
N 680 400 840 400 {}
N 840 400 1160 400 {}
N 1160 400 1380 400 {}
N 1380 400 1520 400 {}
N 1520 400 1640 400 {}
N 1640 400 1840 400 {}
N 1840 400 2080 400 {}
N 2080 400 2200 400 {}
N 2200 400 2520 400 {}
N 2520 400 2740 400 {}
N 2740 400 2960 400 {}

N -100 -120 140 -120 {}
N 140 -120 140 -70 {}
N 100 -40 0 -40 {}
N 0 -40 0 240 {}
N 0 240 0 400 {}
N 140 -40 260 -40 {}
N 260 -40 260 400 {}
N 140 -10 140 160 {}
N 140 160 140 210 {}
C {lab_wire.sym} 140 60 0 0 {name=l1 lab=xs}
N 180 240 180 160 {}
N 180 160 140 160 {}
N 180 240 360 240 {}
N 140 240 0 240 {}
N 140 240 140 270 {}
N 140 270 140 400 {}

N 400 240 400 270 {}
N 400 270 400 400 {}
N 400 210 400 -180 {}
N 400 -180 400 -210 {}
C {lab_wire.sym} 400 60 0 0 {name=l2 lab=pp}
N 440 -240 440 -180 {}
N 440 -180 400 -180 {}
N 440 -240 800 -240 {}
N 400 -240 400 -270 {}
N 400 -270 400 -320 {}
N 840 -240 840 -270 {}
N 840 -270 840 -320 {}
N 840 -210 840 60 {}
N 840 60 840 210 {}

N 680 210 680 160 {}
N 720 240 720 160 {}
N 720 160 680 160 {}
N 680 160 680 80 {}
N 680 80 720 80 {}
N 720 240 800 240 {}
N 680 240 680 270 {}
N 680 270 680 400 {}
N 840 240 840 270 {}
N 840 270 840 400 {}

N 840 60 1160 60 {}
C {lab_wire.sym} 1000 60 0 0 {name=l3 lab=z}
N 1160 60 1160 210 {}
N 1160 240 1160 270 {}
N 1160 270 1160 400 {}
N 1200 240 1340 240 {}
N 1340 240 1340 160 {}
N 1340 160 1380 160 {}
N 1380 210 1380 160 {}
N 1380 160 1380 120 {}
C {lab_pin.sym} 1380 120 0 0 {name=l4 lab=nb}
N 1380 240 1380 270 {}
N 1380 270 1380 400 {}

N 1380 -150 1380 -180 {}
C {lab_pin.sym} 1380 -180 0 1 {name=l5 lab=vdd,lb[1:15]}
N 1380 -90 1380 -60 {}
C {lab_pin.sym} 1380 -60 0 0 {name=l6 lab=lb[1:15],nb}
N 1380 -120 1240 -120 {}
N 1240 -120 1240 -320 {}
N 1420 -120 1520 -120 {}
N 1520 -120 1520 400 {}

N 1160 60 1640 60 {}
N 1640 60 1640 210 {}
N 1640 270 1640 400 {}

N 1640 60 1800 60 {}
N 1800 -20 1800 60 {}
N 1800 60 1800 140 {}
N 1840 10 1840 60 {}
N 1840 60 1840 110 {}
N 1840 -20 1840 -50 {}
N 1840 -50 1840 -320 {}
N 1840 140 1840 170 {}
N 1840 170 1840 400 {}
N 1840 60 2040 60 {}
C {lab_wire.sym} 1940 60 0 0 {name=l7 lab=zb}
N 2040 -20 2040 60 {}
N 2040 60 2040 140 {}
N 2080 10 2080 60 {}
N 2080 60 2080 110 {}
N 2080 -20 2080 -50 {}
N 2080 -50 2080 -320 {}
N 2080 140 2080 170 {}
N 2080 170 2080 400 {}
N 2080 60 2200 60 {}
N 2200 60 2200 210 {}
N 2200 270 2200 400 {}
N 2200 60 2260 60 {}
N 2260 60 2260 -60 {}

N 2360 -200 2420 -200 {}
N 2420 -200 2480 -200 {}
N 2420 -200 2420 200 {}
N 2420 200 2480 200 {}
N 2260 60 2460 60 {}
N 2460 60 2460 -100 {}
N 2460 -100 2480 -100 {}
N 2460 60 2680 60 {}
N 2680 60 2680 200 {}
N 2680 200 2700 200 {}
N 2520 -200 2520 -230 {}
N 2520 -230 2520 -320 {}
N 2520 -100 2640 -100 {}
N 2640 -100 2640 -320 {}
N 2520 -170 2520 -130 {}
C {lab_wire.sym} 2520 -150 0 0 {name=l8 lab=n1}
N 2520 -70 2520 -20 {}
N 2520 -20 2520 170 {}
N 2520 -20 2740 -20 {}
C {lab_wire.sym} 2600 -20 0 0 {name=l9 lab=pd}
N 2740 -20 2740 170 {}
N 2740 -20 2900 -20 {}
N 2900 -20 2900 200 {}
N 2900 200 2920 200 {}
N 2520 200 2520 230 {}
N 2520 230 2520 400 {}
N 2740 200 2740 230 {}
N 2740 230 2740 400 {}
N 2960 200 2960 230 {}
N 2960 230 2960 400 {}
N 2960 170 2960 60 {}
N 2960 60 3040 60 {}
