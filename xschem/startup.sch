v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -400 -400 0 0 {name=p1 lab=vdd}
C {iopin.sym} -400 -360 0 0 {name=p2 lab=vss}
C {iopin.sym} -400 -320 0 0 {name=p3 lab=vg}
C {iopin.sym} -400 -280 0 0 {name=p4 lab=a}
C {iopin.sym} -400 -240 0 0 {name=p5 lab=b}
C {iopin.sym} -400 -200 0 0 {name=p6 lab=ib_su}
C {iopin.sym} -400 -160 0 0 {name=p7 lab=cal}
C {iopin.sym} -400 -120 0 0 {name=p8 lab=core_ok}
C {sky130_fd_pr/pfet_01v8.sym} 0 0 0 0 {name=MRD L=4 W=2 nf=2 mult=1 ad=0.58 as=0.29 pd=5.16 ps=2.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 30 0 0 {name=l1 sig_type=std_logic lab=x}
C {lab_pin.sym} -20 0 0 0 {name=l2 sig_type=std_logic lab=vss}
C {lab_pin.sym} 20 -30 0 0 {name=l3 sig_type=std_logic lab=a}
C {lab_pin.sym} 20 0 0 0 {name=l4 sig_type=std_logic lab=vss}
T {replica DTMOST on node A, 40 nA, twins on C in dt_pair} 30 40 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 160 0 0 0 {name=MSU L=2 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 180 -30 0 0 {name=l5 sig_type=std_logic lab=ib_su}
C {lab_pin.sym} 140 0 0 0 {name=l6 sig_type=std_logic lab=ib_su}
C {lab_pin.sym} 180 30 0 0 {name=l7 sig_type=std_logic lab=vss}
C {lab_pin.sym} 180 0 0 0 {name=l8 sig_type=std_logic lab=vss}
T {diode of the 0.5 uA branch copy} 190 40 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 320 0 0 0 {name=MSX L=7.5 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 340 -30 0 0 {name=l9 sig_type=std_logic lab=x}
C {lab_pin.sym} 300 0 0 0 {name=l10 sig_type=std_logic lab=ib_su}
C {lab_pin.sym} 340 30 0 0 {name=l11 sig_type=std_logic lab=vss}
C {lab_pin.sym} 340 0 0 0 {name=l12 sig_type=std_logic lab=vss}
T {ib_su / 30, 45 % of the normal replica current} 350 40 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 480 0 0 0 {name=MLB1 L=20 W=0.55 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 500 -30 0 0 {name=l13 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 460 0 0 0 {name=l14 sig_type=std_logic lab=vss}
C {lab_pin.sym} 500 30 0 0 {name=l15 sig_type=std_logic lab=lb_1}
C {lab_pin.sym} 500 0 0 0 {name=l16 sig_type=std_logic lab=vdd}
T {own bias, 45 to 130 nA, works with the mirror off} 510 40 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 640 0 0 0 {name=MLB2 L=20 W=0.55 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 660 -30 0 0 {name=l17 sig_type=std_logic lab=lb_1}
C {lab_pin.sym} 620 0 0 0 {name=l18 sig_type=std_logic lab=vss}
C {lab_pin.sym} 660 30 0 0 {name=l19 sig_type=std_logic lab=lb_2}
C {lab_pin.sym} 660 0 0 0 {name=l20 sig_type=std_logic lab=vdd}
T {series leaker} 670 40 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 800 0 0 0 {name=MLB3 L=20 W=0.55 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 820 -30 0 0 {name=l21 sig_type=std_logic lab=lb_2}
C {lab_pin.sym} 780 0 0 0 {name=l22 sig_type=std_logic lab=vss}
C {lab_pin.sym} 820 30 0 0 {name=l23 sig_type=std_logic lab=lb_3}
C {lab_pin.sym} 820 0 0 0 {name=l24 sig_type=std_logic lab=vdd}
T {series leaker} 830 40 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 960 0 0 0 {name=MLB4 L=20 W=0.55 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 980 -30 0 0 {name=l25 sig_type=std_logic lab=lb_3}
C {lab_pin.sym} 940 0 0 0 {name=l26 sig_type=std_logic lab=vss}
C {lab_pin.sym} 980 30 0 0 {name=l27 sig_type=std_logic lab=lb_4}
C {lab_pin.sym} 980 0 0 0 {name=l28 sig_type=std_logic lab=vdd}
T {series leaker} 990 40 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 1120 0 0 0 {name=MLB5 L=20 W=0.55 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1140 -30 0 0 {name=l29 sig_type=std_logic lab=lb_4}
C {lab_pin.sym} 1100 0 0 0 {name=l30 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1140 30 0 0 {name=l31 sig_type=std_logic lab=lb_5}
C {lab_pin.sym} 1140 0 0 0 {name=l32 sig_type=std_logic lab=vdd}
T {series leaker} 1150 40 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 1280 0 0 0 {name=MLB6 L=20 W=0.55 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1300 -30 0 0 {name=l33 sig_type=std_logic lab=lb_5}
C {lab_pin.sym} 1260 0 0 0 {name=l34 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1300 30 0 0 {name=l35 sig_type=std_logic lab=lb_6}
C {lab_pin.sym} 1300 0 0 0 {name=l36 sig_type=std_logic lab=vdd}
T {series leaker} 1310 40 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 1440 0 0 0 {name=MLB7 L=20 W=0.55 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1460 -30 0 0 {name=l37 sig_type=std_logic lab=lb_6}
C {lab_pin.sym} 1420 0 0 0 {name=l38 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1460 30 0 0 {name=l39 sig_type=std_logic lab=lb_7}
C {lab_pin.sym} 1460 0 0 0 {name=l40 sig_type=std_logic lab=vdd}
T {series leaker} 1470 40 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 1600 0 0 0 {name=MLB8 L=20 W=0.55 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1620 -30 0 0 {name=l41 sig_type=std_logic lab=lb_7}
C {lab_pin.sym} 1580 0 0 0 {name=l42 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1620 30 0 0 {name=l43 sig_type=std_logic lab=nb}
C {lab_pin.sym} 1620 0 0 0 {name=l44 sig_type=std_logic lab=vdd}
T {series leaker} 1630 40 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 1760 0 0 0 {name=MLY1 L=20 W=0.55 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1780 -30 0 0 {name=l45 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1740 0 0 0 {name=l46 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1780 30 0 0 {name=l47 sig_type=std_logic lab=ly_1}
C {lab_pin.sym} 1780 0 0 0 {name=l48 sig_type=std_logic lab=vdd}
T {pull-up of y, same stack} 1790 40 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 1920 0 0 0 {name=MLY2 L=20 W=0.55 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1940 -30 0 0 {name=l49 sig_type=std_logic lab=ly_1}
C {lab_pin.sym} 1900 0 0 0 {name=l50 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1940 30 0 0 {name=l51 sig_type=std_logic lab=ly_2}
C {lab_pin.sym} 1940 0 0 0 {name=l52 sig_type=std_logic lab=vdd}
T {series leaker} 1950 40 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 2080 0 0 0 {name=MLY3 L=20 W=0.55 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2100 -30 0 0 {name=l53 sig_type=std_logic lab=ly_2}
C {lab_pin.sym} 2060 0 0 0 {name=l54 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2100 30 0 0 {name=l55 sig_type=std_logic lab=ly_3}
C {lab_pin.sym} 2100 0 0 0 {name=l56 sig_type=std_logic lab=vdd}
T {series leaker} 2110 40 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 2240 0 0 0 {name=MLY4 L=20 W=0.55 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2260 -30 0 0 {name=l57 sig_type=std_logic lab=ly_3}
C {lab_pin.sym} 2220 0 0 0 {name=l58 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2260 30 0 0 {name=l59 sig_type=std_logic lab=ly_4}
C {lab_pin.sym} 2260 0 0 0 {name=l60 sig_type=std_logic lab=vdd}
T {series leaker} 2270 40 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 2400 0 0 0 {name=MLY5 L=20 W=0.55 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2420 -30 0 0 {name=l61 sig_type=std_logic lab=ly_4}
C {lab_pin.sym} 2380 0 0 0 {name=l62 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2420 30 0 0 {name=l63 sig_type=std_logic lab=ly_5}
C {lab_pin.sym} 2420 0 0 0 {name=l64 sig_type=std_logic lab=vdd}
T {series leaker} 2430 40 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 2560 0 0 0 {name=MLY6 L=20 W=0.55 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2580 -30 0 0 {name=l65 sig_type=std_logic lab=ly_5}
C {lab_pin.sym} 2540 0 0 0 {name=l66 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2580 30 0 0 {name=l67 sig_type=std_logic lab=ly_6}
C {lab_pin.sym} 2580 0 0 0 {name=l68 sig_type=std_logic lab=vdd}
T {series leaker} 2590 40 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 2720 0 0 0 {name=MLY7 L=20 W=0.55 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2740 -30 0 0 {name=l69 sig_type=std_logic lab=ly_6}
C {lab_pin.sym} 2700 0 0 0 {name=l70 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2740 30 0 0 {name=l71 sig_type=std_logic lab=ly_7}
C {lab_pin.sym} 2740 0 0 0 {name=l72 sig_type=std_logic lab=vdd}
T {series leaker} 2750 40 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 2880 0 0 0 {name=MLY8 L=20 W=0.55 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2900 -30 0 0 {name=l73 sig_type=std_logic lab=ly_7}
C {lab_pin.sym} 2860 0 0 0 {name=l74 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2900 30 0 0 {name=l75 sig_type=std_logic lab=y}
C {lab_pin.sym} 2900 0 0 0 {name=l76 sig_type=std_logic lab=vdd}
T {series leaker} 2910 40 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 200 0 0 {name=MNB L=1 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 170 0 0 {name=l77 sig_type=std_logic lab=nb}
C {lab_pin.sym} -20 200 0 0 {name=l78 sig_type=std_logic lab=nb}
C {lab_pin.sym} 20 230 0 0 {name=l79 sig_type=std_logic lab=vss}
C {lab_pin.sym} 20 200 0 0 {name=l80 sig_type=std_logic lab=vss}
T {diode of the own bias} 30 240 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 160 200 0 0 {name=MOX L=2 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 180 170 0 0 {name=l81 sig_type=std_logic lab=x}
C {lab_pin.sym} 140 200 0 0 {name=l82 sig_type=std_logic lab=nb}
C {lab_pin.sym} 180 230 0 0 {name=l83 sig_type=std_logic lab=vss}
C {lab_pin.sym} 180 200 0 0 {name=l84 sig_type=std_logic lab=vss}
T {default pull-down of x, about 1/20 of the own bias} 190 240 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 320 200 0 0 {name=MG L=0.5 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 340 170 0 0 {name=l85 sig_type=std_logic lab=y}
C {lab_pin.sym} 300 200 0 0 {name=l86 sig_type=std_logic lab=x}
C {lab_pin.sym} 340 230 0 0 {name=l87 sig_type=std_logic lab=vss}
C {lab_pin.sym} 340 200 0 0 {name=l88 sig_type=std_logic lab=vss}
T {lvt so that x at 0.5 V (ff_hot) still pulls y low, small gate on x} 350 240 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 480 200 0 0 {name=MIP L=1 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 500 230 0 0 {name=l89 sig_type=std_logic lab=core_ok}
C {lab_pin.sym} 460 200 0 0 {name=l90 sig_type=std_logic lab=y}
C {lab_pin.sym} 500 170 0 0 {name=l91 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 500 200 0 0 {name=l92 sig_type=std_logic lab=vdd}
T {long inverter, limits crossover current on the slow y edge} 510 240 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 640 200 0 0 {name=MIN L=1 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 660 170 0 0 {name=l93 sig_type=std_logic lab=core_ok}
C {lab_pin.sym} 620 200 0 0 {name=l94 sig_type=std_logic lab=y}
C {lab_pin.sym} 660 230 0 0 {name=l95 sig_type=std_logic lab=vss}
C {lab_pin.sym} 660 200 0 0 {name=l96 sig_type=std_logic lab=vss}
T {long inverter} 670 240 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 800 200 0 0 {name=MNP1 L=0.5 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 820 230 0 0 {name=l97 sig_type=std_logic lab=n1}
C {lab_pin.sym} 780 200 0 0 {name=l98 sig_type=std_logic lab=cal}
C {lab_pin.sym} 820 170 0 0 {name=l99 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 820 200 0 0 {name=l100 sig_type=std_logic lab=vdd}
T {NOR of cal and core_ok, pull-down held off in calibration} 830 240 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 960 200 0 0 {name=MNP2 L=0.5 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 980 230 0 0 {name=l101 sig_type=std_logic lab=pd}
C {lab_pin.sym} 940 200 0 0 {name=l102 sig_type=std_logic lab=core_ok}
C {lab_pin.sym} 980 170 0 0 {name=l103 sig_type=std_logic lab=n1}
C {lab_pin.sym} 980 200 0 0 {name=l104 sig_type=std_logic lab=vdd}
T {NOR} 990 240 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1120 200 0 0 {name=MNN1 L=0.5 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1140 170 0 0 {name=l105 sig_type=std_logic lab=pd}
C {lab_pin.sym} 1100 200 0 0 {name=l106 sig_type=std_logic lab=cal}
C {lab_pin.sym} 1140 230 0 0 {name=l107 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1140 200 0 0 {name=l108 sig_type=std_logic lab=vss}
T {NOR} 1150 240 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1280 200 0 0 {name=MNN2 L=0.5 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1300 170 0 0 {name=l109 sig_type=std_logic lab=pd}
C {lab_pin.sym} 1260 200 0 0 {name=l110 sig_type=std_logic lab=core_ok}
C {lab_pin.sym} 1300 230 0 0 {name=l111 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1300 200 0 0 {name=l112 sig_type=std_logic lab=vss}
T {NOR} 1310 240 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1440 200 0 0 {name=MPD L=2 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1460 170 0 0 {name=l113 sig_type=std_logic lab=vg}
C {lab_pin.sym} 1420 200 0 0 {name=l114 sig_type=std_logic lab=pd}
C {lab_pin.sym} 1460 230 0 0 {name=l115 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1460 200 0 0 {name=l116 sig_type=std_logic lab=vss}
T {pull-down, 35 uA at ss_cold, VG capacitance of 95 pF in under 4 us} 1470 240 0 0 0.15 0.15 {}
C {capa.sym} 1600 200 0 0 {name=CW_ok m=1 value=10f footprint=1206 device="wire load"}
C {lab_pin.sym} 1600 170 0 0 {name=l117 sig_type=std_logic lab=core_ok}
C {lab_pin.sym} 1600 230 0 0 {name=l118 sig_type=std_logic lab=vss}
T {wire load estimate, core_ok to the logic} 1630 240 0 0 0.15 0.15 {}
