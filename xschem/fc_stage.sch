v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Folded cascode stage and its bias} -40 -700 0 0 0.4 0.4 {}
C {iopin.sym} -40 -560 0 1 {name=p1 lab=vdd}
C {iopin.sym} -40 300 0 1 {name=p2 lab=vss}
C {iopin.sym} -40 80 0 1 {name=p3 lab=ib}
C {iopin.sym} -40 20 0 1 {name=p4 lab=tail}
C {iopin.sym} 1540 -320 0 1 {name=p5 lab=fp}
C {iopin.sym} 2340 -320 0 0 {name=p6 lab=fn}
C {iopin.sym} 2340 -120 0 0 {name=p7 lab=out}
C {sky130_fd_pr/nfet_01v8.sym} 80 160 0 0 {name=MNB L=2 W=40 nf=4 mult=1 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 280 160 0 0 {name=MNT1 L=2 W=40 nf=4 mult=1 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 480 160 0 0 {name=MNT2 L=2 W=40 nf=4 mult=1 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 700 160 0 0 {name=MNP L=2 W=40 nf=4 mult=1 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 940 160 0 0 {name=MNPC L=2 W=10 nf=2 mult=1 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 700 -400 0 0 {name=MPB L=11.2 W=12.6 nf=2 mult=1 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 1200 -400 0 0 {name=MPNC L=4 W=1 nf=2 mult=1 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 980 -400 0 1 {name=MPPC1 L=8 W=0.84 nf=2 mult=1 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 980 -240 0 1 {name=MPPC2 L=8 W=0.84 nf=2 mult=1 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 1200 160 0 0 {name=MNNC L=16 W=2 nf=2 mult=1 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 1740 -400 0 1 {name=MPF1 L=11.2 W=28 nf=4 mult=1 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 2140 -400 0 0 {name=MPF2 L=11.2 W=28 nf=4 mult=1 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 1740 -240 0 1 {name=MPC1 L=1 W=16 nf=4 mult=1 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 2140 -240 0 0 {name=MPC2 L=1 W=16 nf=4 mult=1 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 1740 -20 0 1 {name=MNC1 L=1 W=16 nf=4 mult=1 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 2140 -20 0 0 {name=MNC2 L=1 W=16 nf=4 mult=1 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 1740 160 0 1 {name=MNM1 L=8 W=8 nf=4 mult=1 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 2140 160 0 0 {name=MNM2 L=8 W=8 nf=4 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_wire.sym} 1850 -400 0 0 {name=l1 lab=pb}
C {lab_wire.sym} 1400 -180 0 0 {name=l2 lab=pc}
C {lab_wire.sym} 960 -330 0 0 {name=l3 lab=pcm}
C {lab_wire.sym} 1400 -80 0 0 {name=l4 lab=nc}
C {lab_wire.sym} 1840 -140 0 0 {name=l5 lab=mir}
C {lab_wire.sym} 1720 70 0 0 {name=l6 lab=xa}
C {lab_wire.sym} 2160 70 0 0 {name=l7 lab=xb}
C {sky130_fd_pr/res_high_po.sym} 560 -490 0 0 {name=RB[2:1] W=0.69 L=42 mult=1 model=res_high_po spiceprefix=X}
C {lab_pin.sym} 560 -540 0 1 {name=l8 lab=vdd,rb[1]}
C {lab_pin.sym} 560 -440 0 1 {name=l9 lab=rb[1],sb}
C {lab_pin.sym} 530 -490 0 0 {name=l10 lab=vss}
C {lab_pin.sym} 720 -450 0 0 {name=l11 lab=sb}
C {lab_pin.sym} 770 -400 0 1 {name=l12 lab=vdd}
C {sky130_fd_pr/res_high_po.sym} 1320 -440 0 0 {name=RPN[4:1] W=0.69 L=42 mult=1 model=res_high_po spiceprefix=X}
C {lab_pin.sym} 1320 -490 0 1 {name=l13 lab=vdd,rpn[3:1]}
C {lab_pin.sym} 1320 -390 0 1 {name=l14 lab=rpn[3:1],spn}
C {lab_pin.sym} 1290 -440 0 0 {name=l15 lab=vss}
C {lab_pin.sym} 1220 -450 0 0 {name=l16 lab=spn}
C {lab_pin.sym} 1270 -400 0 1 {name=l17 lab=vdd}
C {sky130_fd_pr/res_high_po.sym} 1720 -500 0 0 {name=RF1 W=0.69 L=42 mult=1 model=res_high_po spiceprefix=X}
C {lab_pin.sym} 1680 -500 0 0 {name=l18 lab=vss}
C {lab_pin.sym} 1680 -400 0 0 {name=l19 lab=vdd}
C {lab_wire.sym} 1720 -450 0 0 {name=l20 lab=sf1}
C {sky130_fd_pr/res_high_po.sym} 2160 -500 0 0 {name=RF2 W=0.69 L=42 mult=1 model=res_high_po spiceprefix=X}
C {lab_pin.sym} 2120 -500 0 0 {name=l21 lab=vss}
C {lab_pin.sym} 2200 -400 0 1 {name=l22 lab=vdd}
C {lab_wire.sym} 2160 -450 0 1 {name=l23 lab=sf2}
C {sky130_fd_pr/res_high_po.sym} 1300 240 0 0 {name=RNC[10:1] W=0.69 L=78.95 mult=1 model=res_high_po spiceprefix=X}
C {lab_pin.sym} 1300 190 0 1 {name=l24 lab=snc,rnc[9:1]}
C {lab_pin.sym} 1300 285 0 1 {name=l25 lab=rnc[9:1],vss}
C {lab_pin.sym} 1270 240 0 0 {name=l26 lab=vss}
C {lab_pin.sym} 1270 160 0 1 {name=l27 lab=vss}
C {lab_pin.sym} 1220 210 0 0 {name=l28 lab=snc}
C {sky130_fd_pr/res_high_po.sym} 1800 240 0 0 {name=RM1[5:1] W=0.69 L=78.95 mult=1 model=res_high_po spiceprefix=X}
C {lab_pin.sym} 1800 190 0 1 {name=l29 lab=sm1,rm1[4:1]}
C {lab_pin.sym} 1800 285 0 1 {name=l30 lab=rm1[4:1],vss}
C {lab_pin.sym} 1770 240 0 0 {name=l31 lab=vss}
C {lab_pin.sym} 1690 160 0 0 {name=l32 lab=vss}
C {lab_pin.sym} 1720 210 0 1 {name=l33 lab=sm1}
C {sky130_fd_pr/res_high_po.sym} 2240 240 0 0 {name=RM2[5:1] W=0.69 L=78.95 mult=1 model=res_high_po spiceprefix=X}
C {lab_pin.sym} 2240 190 0 1 {name=l34 lab=sm2,rm2[4:1]}
C {lab_pin.sym} 2240 285 0 1 {name=l35 lab=rm2[4:1],vss}
C {lab_pin.sym} 2210 240 0 0 {name=l36 lab=vss}
C {lab_pin.sym} 2210 160 0 1 {name=l37 lab=vss}
C {lab_pin.sym} 2160 210 0 1 {name=l38 lab=sm2}
T {2 x 20 kohm, the drop
of RF1 at 2 uA keeps
the 2.2 ratio} 540 -420 0 0 0.2 0.2 {}
T {4 x 20 kohm, the same
drop at 1 uA} 1435 -470 0 0 0.2 0.2 {}
T {20 kohm, 0.09 V, lowers the noise
of MPF1. At 30 kohm MPB starves
with VG low at 1.62 V, ff, 85 C,
and the stage latches there} 1835 -525 0 0 0.2 0.2 {}
T {20 kohm, as RF1} 2300 -525 0 0 0.2 0.2 {}
T {10 x 37 kohm, lifts nc
by the drop of RM1} 1440 215 0 0 0.2 0.2 {}
T {5 x 37 kohm, 0.36 V,
mirror gm down 6 times} 1910 215 0 0 0.2 0.2 {}
T {5 x 37 kohm, as RM1} 2355 215 0 0 0.2 0.2 {}
T {diode for ib, weak
inversion, same L as
its copies} 110 210 0 0 0.2 0.2 {}
T {tail half, 2 uA for the
pair's noise, W/L 20 for
low VDS at ff hot} 310 210 0 0 0.2 0.2 {}
T {tail half, 2 uA} 510 210 0 0 0.2 0.2 {}
T {2 uA into MPB} 730 210 0 0 0.2 0.2 {}
T {0.5 uA into
MPPC1 and MPPC2} 970 210 0 0 0.2 0.2 {}
T {L 16 and RNC set
VDS of the mirror} 1240 110 0 0 0.2 0.2 {}
T {diode for pb, finger W
close to MPF1 and MPF2} 740 -490 0 0 0.2 0.2 {}
T {fingers under 1 um keep
it out of the bin that
fails at ss, -20 C} 1030 -460 0 0 0.2 0.2 {}
T {stack L/W 19 sets
VSD of MPF1, MPF2} 1040 -280 0 0 0.2 0.2 {}
T {about 0.5 uA for nc,
fingers as MPPC1} 1230 -360 0 0 0.2 0.2 {}
T {4.4 uA, 314 um2 for
matching at VSD 0.35 V.
More gate area on pb
slows start-up.} 1440 -405 0 0 0.2 0.2 {}
T {cascode, wide
for low VSG} 1440 -280 0 0 0.2 0.2 {}
T {NMOS cascode} 1440 -40 0 0 0.2 0.2 {}
T {mirror, 64 um2 behind half the
RM of 32 um2. At four times the
RM C of that its gate settled in
0.8 us and leaned the search} 1790 80 0 0 0.2 0.2 {}
T {4.5 uA, matched
to MPF1} 2300 -440 0 0 0.2 0.2 {}
T {PMOS cascode} 2300 -270 0 0 0.2 0.2 {}
T {NMOS cascode} 2300 -40 0 0 0.2 0.2 {}
T {mirror output} 2300 150 0 0 0.2 0.2 {}
N -40 -560 720 -560 {}
N 720 -560 960 -560 {}
N 960 -560 1220 -560 {}
N 1220 -560 1600 -560 {}
N 1600 -560 1720 -560 {}
N 1720 -560 2160 -560 {}
N -40 300 100 300 {}
N 100 300 300 300 {}
N 300 300 500 300 {}
N 500 300 720 300 {}
N 720 300 960 300 {}
N 960 300 1220 300 {}
N 1220 300 1600 300 {}
N 1600 300 1720 300 {}
N 1720 300 2160 300 {}
N 2160 300 2500 300 {}
N -40 80 40 80 {}
N 40 80 100 80 {}
N 100 80 240 80 {}
N 240 80 440 80 {}
N 440 80 660 80 {}
N 660 80 900 80 {}
N 60 160 40 160 {}
N 40 160 40 80 {}
N 100 130 100 80 {}
N 260 160 240 160 {}
N 240 160 240 80 {}
N 460 160 440 160 {}
N 440 160 440 80 {}
N 680 160 660 160 {}
N 660 160 660 80 {}
N 920 160 900 160 {}
N 900 160 900 80 {}
N -40 20 300 20 {}
N 300 20 500 20 {}
N 300 130 300 20 {}
N 500 130 500 20 {}
N 100 160 100 190 {}
N 100 190 100 300 {}
N 300 160 300 190 {}
N 300 190 300 300 {}
N 500 160 500 190 {}
N 500 190 500 300 {}
N 720 160 720 190 {}
N 720 190 720 300 {}
N 960 160 960 190 {}
N 960 190 960 300 {}
N 1220 160 1270 160 {}
N 1220 190 1220 210 {}
N 720 -430 720 -450 {}
N 720 -400 770 -400 {}
N 680 -400 680 -330 {}
N 680 -330 720 -330 {}
N 720 -370 720 -330 {}
N 720 -330 720 -300 {}
N 720 -300 720 130 {}
N 720 -300 1160 -300 {}
N 1160 -300 1160 -400 {}
N 1160 -400 1180 -400 {}
N 1160 -300 1940 -300 {}
N 1940 -300 1940 -400 {}
N 960 -430 960 -460 {}
N 960 -460 960 -560 {}
N 960 -400 960 -430 {}
N 960 -370 960 -270 {}
N 960 -240 860 -240 {}
N 860 -240 860 -460 {}
N 860 -460 960 -460 {}
N 960 -210 960 -180 {}
N 960 -180 960 130 {}
N 1000 -400 1020 -400 {}
N 1020 -400 1020 -240 {}
N 1000 -240 1020 -240 {}
N 1020 -240 1020 -180 {}
N 1020 -180 960 -180 {}
N 1020 -180 1880 -180 {}
N 1880 -180 1880 -240 {}
N 1220 -430 1220 -450 {}
N 1220 -400 1270 -400 {}
N 1220 -370 1220 -80 {}
N 1220 -80 1220 100 {}
N 1220 100 1220 130 {}
N 1180 160 1160 160 {}
N 1160 160 1160 100 {}
N 1160 100 1220 100 {}
N 1220 -80 1840 -80 {}
N 1840 -80 1840 -20 {}
N 1720 -560 1720 -530 {}
N 1720 -470 1720 -430 {}
N 1700 -500 1680 -500 {}
N 1720 -400 1680 -400 {}
N 1720 -240 1600 -240 {}
N 1600 -240 1600 -560 {}
N 1720 -370 1720 -320 {}
N 1720 -320 1720 -270 {}
N 1720 -320 1540 -320 {}
N 1720 -210 1720 -140 {}
N 1720 -140 1720 -50 {}
N 1720 -140 2000 -140 {}
N 2000 -140 2000 160 {}
N 1720 -20 1600 -20 {}
N 1600 -20 1600 300 {}
N 1720 10 1720 130 {}
N 1720 160 1690 160 {}
N 1720 190 1720 210 {}
N 2160 -560 2160 -530 {}
N 2160 -470 2160 -430 {}
N 2140 -500 2120 -500 {}
N 2160 -400 2200 -400 {}
N 2160 -240 2280 -240 {}
N 2160 -560 2280 -560 {}
N 2280 -240 2280 -560 {}
N 2160 -370 2160 -320 {}
N 2160 -320 2160 -270 {}
N 2160 -320 2340 -320 {}
N 2160 -210 2160 -120 {}
N 2160 -120 2160 -50 {}
N 2160 -120 2340 -120 {}
N 2160 -20 2500 -20 {}
N 2500 -20 2500 300 {}
N 2160 10 2160 130 {}
N 2160 160 2210 160 {}
N 2160 190 2160 210 {}
N 1760 -400 1940 -400 {}
N 1940 -400 2120 -400 {}
N 1760 -240 1880 -240 {}
N 1880 -240 2120 -240 {}
N 1760 -20 1840 -20 {}
N 1840 -20 2120 -20 {}
N 1760 160 2000 160 {}
N 2000 160 2120 160 {}
N 560 -520 560 -540 {}
N 560 -460 560 -440 {}
N 540 -490 530 -490 {}
N 1320 -470 1320 -490 {}
N 1320 -410 1320 -390 {}
N 1300 -440 1290 -440 {}
N 1300 210 1300 190 {}
N 1300 270 1300 285 {}
N 1280 240 1270 240 {}
N 1800 210 1800 190 {}
N 1800 270 1800 285 {}
N 1780 240 1770 240 {}
N 2240 210 2240 190 {}
N 2240 270 2240 285 {}
N 2220 240 2210 240 {}
