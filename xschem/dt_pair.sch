v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -400 -400 0 0 {name=p1 lab=a}
C {iopin.sym} -400 -360 0 0 {name=p2 lab=c}
C {iopin.sym} -400 -320 0 0 {name=p3 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 0 0 0 0 {name=DT1 L=2 W=128 nf=8 mult=1 ad=23.2 as=18.56 pd=162.9 ps=130.32 nrd=0.002266 nrs=0.002266 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 30 0 0 {name=l1 sig_type=std_logic lab=vss}
C {lab_pin.sym} -20 0 0 0 {name=l2 sig_type=std_logic lab=vss}
C {lab_pin.sym} 20 -30 0 0 {name=l3 sig_type=std_logic lab=a}
C {lab_pin.sym} 20 0 0 0 {name=l4 sig_type=std_logic lab=vss}
T {one unit, 2.1 uA at 16.4 nA/um, lowest box TC of the characterization} 30 40 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 160 0 0 0 {name=DT2_1 L=2 W=128 nf=8 mult=1 ad=23.2 as=18.56 pd=162.9 ps=130.32 nrd=0.002266 nrs=0.002266 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 180 30 0 0 {name=l5 sig_type=std_logic lab=vss}
C {lab_pin.sym} 140 0 0 0 {name=l6 sig_type=std_logic lab=vss}
C {lab_pin.sym} 180 -30 0 0 {name=l7 sig_type=std_logic lab=c}
C {lab_pin.sym} 180 0 0 0 {name=l8 sig_type=std_logic lab=vss}
T {unit of the 8:1 side, own n-well} 190 40 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 320 0 0 0 {name=DT2_2 L=2 W=128 nf=8 mult=1 ad=23.2 as=18.56 pd=162.9 ps=130.32 nrd=0.002266 nrs=0.002266 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 340 30 0 0 {name=l9 sig_type=std_logic lab=vss}
C {lab_pin.sym} 300 0 0 0 {name=l10 sig_type=std_logic lab=vss}
C {lab_pin.sym} 340 -30 0 0 {name=l11 sig_type=std_logic lab=c}
C {lab_pin.sym} 340 0 0 0 {name=l12 sig_type=std_logic lab=vss}
T {unit, own n-well} 350 40 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 480 0 0 0 {name=DT2_3 L=2 W=128 nf=8 mult=1 ad=23.2 as=18.56 pd=162.9 ps=130.32 nrd=0.002266 nrs=0.002266 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 500 30 0 0 {name=l13 sig_type=std_logic lab=vss}
C {lab_pin.sym} 460 0 0 0 {name=l14 sig_type=std_logic lab=vss}
C {lab_pin.sym} 500 -30 0 0 {name=l15 sig_type=std_logic lab=c}
C {lab_pin.sym} 500 0 0 0 {name=l16 sig_type=std_logic lab=vss}
T {unit, own n-well} 510 40 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 640 0 0 0 {name=DT2_4 L=2 W=128 nf=8 mult=1 ad=23.2 as=18.56 pd=162.9 ps=130.32 nrd=0.002266 nrs=0.002266 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 660 30 0 0 {name=l17 sig_type=std_logic lab=vss}
C {lab_pin.sym} 620 0 0 0 {name=l18 sig_type=std_logic lab=vss}
C {lab_pin.sym} 660 -30 0 0 {name=l19 sig_type=std_logic lab=c}
C {lab_pin.sym} 660 0 0 0 {name=l20 sig_type=std_logic lab=vss}
T {unit, own n-well} 670 40 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 800 0 0 0 {name=DT2_5 L=2 W=128 nf=8 mult=1 ad=23.2 as=18.56 pd=162.9 ps=130.32 nrd=0.002266 nrs=0.002266 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 820 30 0 0 {name=l21 sig_type=std_logic lab=vss}
C {lab_pin.sym} 780 0 0 0 {name=l22 sig_type=std_logic lab=vss}
C {lab_pin.sym} 820 -30 0 0 {name=l23 sig_type=std_logic lab=c}
C {lab_pin.sym} 820 0 0 0 {name=l24 sig_type=std_logic lab=vss}
T {unit, own n-well} 830 40 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 960 0 0 0 {name=DT2_6 L=2 W=128 nf=8 mult=1 ad=23.2 as=18.56 pd=162.9 ps=130.32 nrd=0.002266 nrs=0.002266 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 980 30 0 0 {name=l25 sig_type=std_logic lab=vss}
C {lab_pin.sym} 940 0 0 0 {name=l26 sig_type=std_logic lab=vss}
C {lab_pin.sym} 980 -30 0 0 {name=l27 sig_type=std_logic lab=c}
C {lab_pin.sym} 980 0 0 0 {name=l28 sig_type=std_logic lab=vss}
T {unit, own n-well} 990 40 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 1120 0 0 0 {name=DT2_7 L=2 W=128 nf=8 mult=1 ad=23.2 as=18.56 pd=162.9 ps=130.32 nrd=0.002266 nrs=0.002266 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1140 30 0 0 {name=l29 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1100 0 0 0 {name=l30 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1140 -30 0 0 {name=l31 sig_type=std_logic lab=c}
C {lab_pin.sym} 1140 0 0 0 {name=l32 sig_type=std_logic lab=vss}
T {unit, own n-well} 1150 40 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 1280 0 0 0 {name=DT2_8 L=2 W=128 nf=8 mult=1 ad=23.2 as=18.56 pd=162.9 ps=130.32 nrd=0.002266 nrs=0.002266 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1300 30 0 0 {name=l33 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1260 0 0 0 {name=l34 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1300 -30 0 0 {name=l35 sig_type=std_logic lab=c}
C {lab_pin.sym} 1300 0 0 0 {name=l36 sig_type=std_logic lab=vss}
T {unit, own n-well} 1310 40 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 1440 0 0 0 {name=DT2R_1 L=4 W=2 nf=2 mult=1 ad=0.58 as=0.29 pd=5.16 ps=2.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1460 30 0 0 {name=l37 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1420 0 0 0 {name=l38 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1460 -30 0 0 {name=l39 sig_type=std_logic lab=c}
C {lab_pin.sym} 1460 0 0 0 {name=l40 sig_type=std_logic lab=vss}
T {twin of the start-up replica on A, keeps the source junctions at 8:1} 1470 40 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 1600 0 0 0 {name=DT2R_2 L=4 W=2 nf=2 mult=1 ad=0.58 as=0.29 pd=5.16 ps=2.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1620 30 0 0 {name=l41 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1580 0 0 0 {name=l42 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1620 -30 0 0 {name=l43 sig_type=std_logic lab=c}
C {lab_pin.sym} 1620 0 0 0 {name=l44 sig_type=std_logic lab=vss}
T {replica twin} 1630 40 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 1760 0 0 0 {name=DT2R_3 L=4 W=2 nf=2 mult=1 ad=0.58 as=0.29 pd=5.16 ps=2.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1780 30 0 0 {name=l45 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1740 0 0 0 {name=l46 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1780 -30 0 0 {name=l47 sig_type=std_logic lab=c}
C {lab_pin.sym} 1780 0 0 0 {name=l48 sig_type=std_logic lab=vss}
T {replica twin} 1790 40 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 1920 0 0 0 {name=DT2R_4 L=4 W=2 nf=2 mult=1 ad=0.58 as=0.29 pd=5.16 ps=2.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1940 30 0 0 {name=l49 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1900 0 0 0 {name=l50 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1940 -30 0 0 {name=l51 sig_type=std_logic lab=c}
C {lab_pin.sym} 1940 0 0 0 {name=l52 sig_type=std_logic lab=vss}
T {replica twin} 1950 40 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 2080 0 0 0 {name=DT2R_5 L=4 W=2 nf=2 mult=1 ad=0.58 as=0.29 pd=5.16 ps=2.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2100 30 0 0 {name=l53 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2060 0 0 0 {name=l54 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2100 -30 0 0 {name=l55 sig_type=std_logic lab=c}
C {lab_pin.sym} 2100 0 0 0 {name=l56 sig_type=std_logic lab=vss}
T {replica twin} 2110 40 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 2240 0 0 0 {name=DT2R_6 L=4 W=2 nf=2 mult=1 ad=0.58 as=0.29 pd=5.16 ps=2.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2260 30 0 0 {name=l57 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2220 0 0 0 {name=l58 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2260 -30 0 0 {name=l59 sig_type=std_logic lab=c}
C {lab_pin.sym} 2260 0 0 0 {name=l60 sig_type=std_logic lab=vss}
T {replica twin} 2270 40 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 2400 0 0 0 {name=DT2R_7 L=4 W=2 nf=2 mult=1 ad=0.58 as=0.29 pd=5.16 ps=2.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2420 30 0 0 {name=l61 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2380 0 0 0 {name=l62 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2420 -30 0 0 {name=l63 sig_type=std_logic lab=c}
C {lab_pin.sym} 2420 0 0 0 {name=l64 sig_type=std_logic lab=vss}
T {replica twin} 2430 40 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 2560 0 0 0 {name=DT2R_8 L=4 W=2 nf=2 mult=1 ad=0.58 as=0.29 pd=5.16 ps=2.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2580 30 0 0 {name=l65 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2540 0 0 0 {name=l66 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2580 -30 0 0 {name=l67 sig_type=std_logic lab=c}
C {lab_pin.sym} 2580 0 0 0 {name=l68 sig_type=std_logic lab=vss}
T {replica twin} 2590 40 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 2720 0 0 0 {name=DD1 L=2 W=128 nf=8 mult=1 ad=23.2 as=18.56 pd=162.9 ps=130.32 nrd=0.002266 nrs=0.002266 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2740 30 0 0 {name=l69 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2700 0 0 0 {name=l70 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2740 -30 0 0 {name=l71 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2740 0 0 0 {name=l72 sig_type=std_logic lab=vss}
T {dummy ring of the 5 x 5 array} 2750 40 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 2880 0 0 0 {name=DD2 L=2 W=128 nf=8 mult=1 ad=23.2 as=18.56 pd=162.9 ps=130.32 nrd=0.002266 nrs=0.002266 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2900 30 0 0 {name=l73 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2860 0 0 0 {name=l74 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2900 -30 0 0 {name=l75 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2900 0 0 0 {name=l76 sig_type=std_logic lab=vss}
T {dummy} 2910 40 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 200 0 0 {name=DD3 L=2 W=128 nf=8 mult=1 ad=23.2 as=18.56 pd=162.9 ps=130.32 nrd=0.002266 nrs=0.002266 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 230 0 0 {name=l77 sig_type=std_logic lab=vss}
C {lab_pin.sym} -20 200 0 0 {name=l78 sig_type=std_logic lab=vss}
C {lab_pin.sym} 20 170 0 0 {name=l79 sig_type=std_logic lab=vss}
C {lab_pin.sym} 20 200 0 0 {name=l80 sig_type=std_logic lab=vss}
T {dummy} 30 240 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 160 200 0 0 {name=DD4 L=2 W=128 nf=8 mult=1 ad=23.2 as=18.56 pd=162.9 ps=130.32 nrd=0.002266 nrs=0.002266 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 180 230 0 0 {name=l81 sig_type=std_logic lab=vss}
C {lab_pin.sym} 140 200 0 0 {name=l82 sig_type=std_logic lab=vss}
C {lab_pin.sym} 180 170 0 0 {name=l83 sig_type=std_logic lab=vss}
C {lab_pin.sym} 180 200 0 0 {name=l84 sig_type=std_logic lab=vss}
T {dummy} 190 240 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 320 200 0 0 {name=DD5 L=2 W=128 nf=8 mult=1 ad=23.2 as=18.56 pd=162.9 ps=130.32 nrd=0.002266 nrs=0.002266 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 340 230 0 0 {name=l85 sig_type=std_logic lab=vss}
C {lab_pin.sym} 300 200 0 0 {name=l86 sig_type=std_logic lab=vss}
C {lab_pin.sym} 340 170 0 0 {name=l87 sig_type=std_logic lab=vss}
C {lab_pin.sym} 340 200 0 0 {name=l88 sig_type=std_logic lab=vss}
T {dummy} 350 240 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 480 200 0 0 {name=DD6 L=2 W=128 nf=8 mult=1 ad=23.2 as=18.56 pd=162.9 ps=130.32 nrd=0.002266 nrs=0.002266 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 500 230 0 0 {name=l89 sig_type=std_logic lab=vss}
C {lab_pin.sym} 460 200 0 0 {name=l90 sig_type=std_logic lab=vss}
C {lab_pin.sym} 500 170 0 0 {name=l91 sig_type=std_logic lab=vss}
C {lab_pin.sym} 500 200 0 0 {name=l92 sig_type=std_logic lab=vss}
T {dummy} 510 240 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 640 200 0 0 {name=DD7 L=2 W=128 nf=8 mult=1 ad=23.2 as=18.56 pd=162.9 ps=130.32 nrd=0.002266 nrs=0.002266 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 660 230 0 0 {name=l93 sig_type=std_logic lab=vss}
C {lab_pin.sym} 620 200 0 0 {name=l94 sig_type=std_logic lab=vss}
C {lab_pin.sym} 660 170 0 0 {name=l95 sig_type=std_logic lab=vss}
C {lab_pin.sym} 660 200 0 0 {name=l96 sig_type=std_logic lab=vss}
T {dummy} 670 240 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 800 200 0 0 {name=DD8 L=2 W=128 nf=8 mult=1 ad=23.2 as=18.56 pd=162.9 ps=130.32 nrd=0.002266 nrs=0.002266 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 820 230 0 0 {name=l97 sig_type=std_logic lab=vss}
C {lab_pin.sym} 780 200 0 0 {name=l98 sig_type=std_logic lab=vss}
C {lab_pin.sym} 820 170 0 0 {name=l99 sig_type=std_logic lab=vss}
C {lab_pin.sym} 820 200 0 0 {name=l100 sig_type=std_logic lab=vss}
T {dummy} 830 240 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 960 200 0 0 {name=DD9 L=2 W=128 nf=8 mult=1 ad=23.2 as=18.56 pd=162.9 ps=130.32 nrd=0.002266 nrs=0.002266 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 980 230 0 0 {name=l101 sig_type=std_logic lab=vss}
C {lab_pin.sym} 940 200 0 0 {name=l102 sig_type=std_logic lab=vss}
C {lab_pin.sym} 980 170 0 0 {name=l103 sig_type=std_logic lab=vss}
C {lab_pin.sym} 980 200 0 0 {name=l104 sig_type=std_logic lab=vss}
T {dummy} 990 240 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 1120 200 0 0 {name=DD10 L=2 W=128 nf=8 mult=1 ad=23.2 as=18.56 pd=162.9 ps=130.32 nrd=0.002266 nrs=0.002266 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1140 230 0 0 {name=l105 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1100 200 0 0 {name=l106 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1140 170 0 0 {name=l107 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1140 200 0 0 {name=l108 sig_type=std_logic lab=vss}
T {dummy} 1150 240 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 1280 200 0 0 {name=DD11 L=2 W=128 nf=8 mult=1 ad=23.2 as=18.56 pd=162.9 ps=130.32 nrd=0.002266 nrs=0.002266 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1300 230 0 0 {name=l109 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1260 200 0 0 {name=l110 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1300 170 0 0 {name=l111 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1300 200 0 0 {name=l112 sig_type=std_logic lab=vss}
T {dummy} 1310 240 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 1440 200 0 0 {name=DD12 L=2 W=128 nf=8 mult=1 ad=23.2 as=18.56 pd=162.9 ps=130.32 nrd=0.002266 nrs=0.002266 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1460 230 0 0 {name=l113 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1420 200 0 0 {name=l114 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1460 170 0 0 {name=l115 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1460 200 0 0 {name=l116 sig_type=std_logic lab=vss}
T {dummy} 1470 240 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 1600 200 0 0 {name=DD13 L=2 W=128 nf=8 mult=1 ad=23.2 as=18.56 pd=162.9 ps=130.32 nrd=0.002266 nrs=0.002266 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1620 230 0 0 {name=l117 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1580 200 0 0 {name=l118 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1620 170 0 0 {name=l119 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1620 200 0 0 {name=l120 sig_type=std_logic lab=vss}
T {dummy} 1630 240 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 1760 200 0 0 {name=DD14 L=2 W=128 nf=8 mult=1 ad=23.2 as=18.56 pd=162.9 ps=130.32 nrd=0.002266 nrs=0.002266 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1780 230 0 0 {name=l121 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1740 200 0 0 {name=l122 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1780 170 0 0 {name=l123 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1780 200 0 0 {name=l124 sig_type=std_logic lab=vss}
T {dummy} 1790 240 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 1920 200 0 0 {name=DD15 L=2 W=128 nf=8 mult=1 ad=23.2 as=18.56 pd=162.9 ps=130.32 nrd=0.002266 nrs=0.002266 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1940 230 0 0 {name=l125 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1900 200 0 0 {name=l126 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1940 170 0 0 {name=l127 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1940 200 0 0 {name=l128 sig_type=std_logic lab=vss}
T {dummy} 1950 240 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 2080 200 0 0 {name=DD16 L=2 W=128 nf=8 mult=1 ad=23.2 as=18.56 pd=162.9 ps=130.32 nrd=0.002266 nrs=0.002266 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2100 230 0 0 {name=l129 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2060 200 0 0 {name=l130 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2100 170 0 0 {name=l131 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2100 200 0 0 {name=l132 sig_type=std_logic lab=vss}
T {dummy} 2110 240 0 0 0.15 0.15 {}
