v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -400 -600 0 0 {name=p1 lab=vdd}
C {iopin.sym} -400 -560 0 0 {name=p2 lab=vss}
C {iopin.sym} -400 -520 0 0 {name=p3 lab=ib}
C {iopin.sym} -400 -480 0 0 {name=p4 lab=t0}
C {iopin.sym} -400 -440 0 0 {name=p5 lab=t1}
C {iopin.sym} -400 -400 0 0 {name=p6 lab=t2}
C {iopin.sym} -400 -360 0 0 {name=p7 lab=t3}
C {iopin.sym} -400 -320 0 0 {name=p8 lab=t4}
C {iopin.sym} -400 -280 0 0 {name=p9 lab=t5}
C {iopin.sym} -400 -240 0 0 {name=p10 lab=fp}
C {iopin.sym} -400 -200 0 0 {name=p11 lab=fn}
C {sky130_fd_pr/nfet_01v8.sym} 0 0 0 0 {name=MNB L=5 W=80 nf=8 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 -30 0 0 {name=l1 lab=ib}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=ib}
C {lab_pin.sym} 20 30 0 0 {name=l3 lab=vss}
C {lab_pin.sym} 20 0 0 0 {name=l4 lab=vss}
T {diode, W/L 16 against 0.1 per unit} 40 -20 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 300 0 0 0 {name=MU0 L=20 W=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 320 -30 0 0 {name=l5 lab=s6}
C {lab_pin.sym} 280 0 0 0 {name=l6 lab=ib}
C {lab_pin.sym} 320 30 0 0 {name=l7 lab=vss}
C {lab_pin.sym} 320 0 0 0 {name=l8 lab=vss}
T {midscale unit; code 100000 gives zero} 340 -20 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 0 0 0 {name=MS0 L=0.5 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 -30 0 0 {name=l9 lab=fp}
C {lab_pin.sym} 580 0 0 0 {name=l10 lab=vdd}
C {lab_pin.sym} 620 30 0 0 {name=l11 lab=s6}
C {lab_pin.sym} 620 0 0 0 {name=l12 lab=vss}
T {always on, matches the switch drop} 640 -20 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 900 0 0 0 {name=MU1 L=20 W=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 920 -30 0 0 {name=l13 lab=s0}
C {lab_pin.sym} 880 0 0 0 {name=l14 lab=ib}
C {lab_pin.sym} 920 30 0 0 {name=l15 lab=vss}
C {lab_pin.sym} 920 0 0 0 {name=l16 lab=vss}
T {unit sink, Iu about 6.5 nA; 40 um2 each} 940 -20 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 0 0 0 {name=MSN0 L=0.5 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 -30 0 0 {name=l17 lab=fn}
C {lab_pin.sym} 1180 0 0 0 {name=l18 lab=t0}
C {lab_pin.sym} 1220 30 0 0 {name=l19 lab=s0}
C {lab_pin.sym} 1220 0 0 0 {name=l20 lab=vss}
T {steers to fn when set; higher code lowers out} 1240 -20 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1500 0 0 0 {name=MSP0 L=0.5 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1520 -30 0 0 {name=l21 lab=fp}
C {lab_pin.sym} 1480 0 0 0 {name=l22 lab=tb0}
C {lab_pin.sym} 1520 30 0 0 {name=l23 lab=s0}
C {lab_pin.sym} 1520 0 0 0 {name=l24 lab=vss}
T {steers to fp when clear} 1540 -20 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1800 0 0 0 {name=MIN0 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1820 -30 0 0 {name=l25 lab=tb0}
C {lab_pin.sym} 1780 0 0 0 {name=l26 lab=t0}
C {lab_pin.sym} 1820 30 0 0 {name=l27 lab=vss}
C {lab_pin.sym} 1820 0 0 0 {name=l28 lab=vss}
T {complement for the fp switch} 1840 -20 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2100 0 0 0 {name=MIP0 L=0.15 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2120 30 0 0 {name=l29 lab=tb0}
C {lab_pin.sym} 2080 0 0 0 {name=l30 lab=t0}
C {lab_pin.sym} 2120 -30 0 0 {name=l31 lab=vdd}
C {lab_pin.sym} 2120 0 0 0 {name=l32 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 0 200 0 0 {name=MU2 L=20 W=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 170 0 0 {name=l33 lab=s1}
C {lab_pin.sym} -20 200 0 0 {name=l34 lab=ib}
C {lab_pin.sym} 20 230 0 0 {name=l35 lab=vss}
C {lab_pin.sym} 20 200 0 0 {name=l36 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 300 200 0 0 {name=MU3 L=20 W=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 320 170 0 0 {name=l37 lab=s1}
C {lab_pin.sym} 280 200 0 0 {name=l38 lab=ib}
C {lab_pin.sym} 320 230 0 0 {name=l39 lab=vss}
C {lab_pin.sym} 320 200 0 0 {name=l40 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 600 200 0 0 {name=MSN1 L=0.5 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 170 0 0 {name=l41 lab=fn}
C {lab_pin.sym} 580 200 0 0 {name=l42 lab=t1}
C {lab_pin.sym} 620 230 0 0 {name=l43 lab=s1}
C {lab_pin.sym} 620 200 0 0 {name=l44 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 900 200 0 0 {name=MSP1 L=0.5 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 920 170 0 0 {name=l45 lab=fp}
C {lab_pin.sym} 880 200 0 0 {name=l46 lab=tb1}
C {lab_pin.sym} 920 230 0 0 {name=l47 lab=s1}
C {lab_pin.sym} 920 200 0 0 {name=l48 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1200 200 0 0 {name=MIN1 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 170 0 0 {name=l49 lab=tb1}
C {lab_pin.sym} 1180 200 0 0 {name=l50 lab=t1}
C {lab_pin.sym} 1220 230 0 0 {name=l51 lab=vss}
C {lab_pin.sym} 1220 200 0 0 {name=l52 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1500 200 0 0 {name=MIP1 L=0.15 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1520 230 0 0 {name=l53 lab=tb1}
C {lab_pin.sym} 1480 200 0 0 {name=l54 lab=t1}
C {lab_pin.sym} 1520 170 0 0 {name=l55 lab=vdd}
C {lab_pin.sym} 1520 200 0 0 {name=l56 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1800 200 0 0 {name=MU4 L=20 W=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1820 170 0 0 {name=l57 lab=s2}
C {lab_pin.sym} 1780 200 0 0 {name=l58 lab=ib}
C {lab_pin.sym} 1820 230 0 0 {name=l59 lab=vss}
C {lab_pin.sym} 1820 200 0 0 {name=l60 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 2100 200 0 0 {name=MU5 L=20 W=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2120 170 0 0 {name=l61 lab=s2}
C {lab_pin.sym} 2080 200 0 0 {name=l62 lab=ib}
C {lab_pin.sym} 2120 230 0 0 {name=l63 lab=vss}
C {lab_pin.sym} 2120 200 0 0 {name=l64 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 0 400 0 0 {name=MU6 L=20 W=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 370 0 0 {name=l65 lab=s2}
C {lab_pin.sym} -20 400 0 0 {name=l66 lab=ib}
C {lab_pin.sym} 20 430 0 0 {name=l67 lab=vss}
C {lab_pin.sym} 20 400 0 0 {name=l68 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 300 400 0 0 {name=MU7 L=20 W=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 320 370 0 0 {name=l69 lab=s2}
C {lab_pin.sym} 280 400 0 0 {name=l70 lab=ib}
C {lab_pin.sym} 320 430 0 0 {name=l71 lab=vss}
C {lab_pin.sym} 320 400 0 0 {name=l72 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 600 400 0 0 {name=MSN2 L=0.5 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 370 0 0 {name=l73 lab=fn}
C {lab_pin.sym} 580 400 0 0 {name=l74 lab=t2}
C {lab_pin.sym} 620 430 0 0 {name=l75 lab=s2}
C {lab_pin.sym} 620 400 0 0 {name=l76 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 900 400 0 0 {name=MSP2 L=0.5 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 920 370 0 0 {name=l77 lab=fp}
C {lab_pin.sym} 880 400 0 0 {name=l78 lab=tb2}
C {lab_pin.sym} 920 430 0 0 {name=l79 lab=s2}
C {lab_pin.sym} 920 400 0 0 {name=l80 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1200 400 0 0 {name=MIN2 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 370 0 0 {name=l81 lab=tb2}
C {lab_pin.sym} 1180 400 0 0 {name=l82 lab=t2}
C {lab_pin.sym} 1220 430 0 0 {name=l83 lab=vss}
C {lab_pin.sym} 1220 400 0 0 {name=l84 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1500 400 0 0 {name=MIP2 L=0.15 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1520 430 0 0 {name=l85 lab=tb2}
C {lab_pin.sym} 1480 400 0 0 {name=l86 lab=t2}
C {lab_pin.sym} 1520 370 0 0 {name=l87 lab=vdd}
C {lab_pin.sym} 1520 400 0 0 {name=l88 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1800 400 0 0 {name=MU8 L=20 W=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1820 370 0 0 {name=l89 lab=s3}
C {lab_pin.sym} 1780 400 0 0 {name=l90 lab=ib}
C {lab_pin.sym} 1820 430 0 0 {name=l91 lab=vss}
C {lab_pin.sym} 1820 400 0 0 {name=l92 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 2100 400 0 0 {name=MU9 L=20 W=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2120 370 0 0 {name=l93 lab=s3}
C {lab_pin.sym} 2080 400 0 0 {name=l94 lab=ib}
C {lab_pin.sym} 2120 430 0 0 {name=l95 lab=vss}
C {lab_pin.sym} 2120 400 0 0 {name=l96 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 0 600 0 0 {name=MU10 L=20 W=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 570 0 0 {name=l97 lab=s3}
C {lab_pin.sym} -20 600 0 0 {name=l98 lab=ib}
C {lab_pin.sym} 20 630 0 0 {name=l99 lab=vss}
C {lab_pin.sym} 20 600 0 0 {name=l100 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 300 600 0 0 {name=MU11 L=20 W=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 320 570 0 0 {name=l101 lab=s3}
C {lab_pin.sym} 280 600 0 0 {name=l102 lab=ib}
C {lab_pin.sym} 320 630 0 0 {name=l103 lab=vss}
C {lab_pin.sym} 320 600 0 0 {name=l104 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 600 600 0 0 {name=MU12 L=20 W=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 570 0 0 {name=l105 lab=s3}
C {lab_pin.sym} 580 600 0 0 {name=l106 lab=ib}
C {lab_pin.sym} 620 630 0 0 {name=l107 lab=vss}
C {lab_pin.sym} 620 600 0 0 {name=l108 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 900 600 0 0 {name=MU13 L=20 W=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 920 570 0 0 {name=l109 lab=s3}
C {lab_pin.sym} 880 600 0 0 {name=l110 lab=ib}
C {lab_pin.sym} 920 630 0 0 {name=l111 lab=vss}
C {lab_pin.sym} 920 600 0 0 {name=l112 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1200 600 0 0 {name=MU14 L=20 W=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 570 0 0 {name=l113 lab=s3}
C {lab_pin.sym} 1180 600 0 0 {name=l114 lab=ib}
C {lab_pin.sym} 1220 630 0 0 {name=l115 lab=vss}
C {lab_pin.sym} 1220 600 0 0 {name=l116 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1500 600 0 0 {name=MU15 L=20 W=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1520 570 0 0 {name=l117 lab=s3}
C {lab_pin.sym} 1480 600 0 0 {name=l118 lab=ib}
C {lab_pin.sym} 1520 630 0 0 {name=l119 lab=vss}
C {lab_pin.sym} 1520 600 0 0 {name=l120 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1800 600 0 0 {name=MSN3 L=0.5 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1820 570 0 0 {name=l121 lab=fn}
C {lab_pin.sym} 1780 600 0 0 {name=l122 lab=t3}
C {lab_pin.sym} 1820 630 0 0 {name=l123 lab=s3}
C {lab_pin.sym} 1820 600 0 0 {name=l124 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 2100 600 0 0 {name=MSP3 L=0.5 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2120 570 0 0 {name=l125 lab=fp}
C {lab_pin.sym} 2080 600 0 0 {name=l126 lab=tb3}
C {lab_pin.sym} 2120 630 0 0 {name=l127 lab=s3}
C {lab_pin.sym} 2120 600 0 0 {name=l128 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 0 800 0 0 {name=MIN3 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 770 0 0 {name=l129 lab=tb3}
C {lab_pin.sym} -20 800 0 0 {name=l130 lab=t3}
C {lab_pin.sym} 20 830 0 0 {name=l131 lab=vss}
C {lab_pin.sym} 20 800 0 0 {name=l132 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 300 800 0 0 {name=MIP3 L=0.15 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 320 830 0 0 {name=l133 lab=tb3}
C {lab_pin.sym} 280 800 0 0 {name=l134 lab=t3}
C {lab_pin.sym} 320 770 0 0 {name=l135 lab=vdd}
C {lab_pin.sym} 320 800 0 0 {name=l136 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 600 800 0 0 {name=MU16 L=20 W=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 770 0 0 {name=l137 lab=s4}
C {lab_pin.sym} 580 800 0 0 {name=l138 lab=ib}
C {lab_pin.sym} 620 830 0 0 {name=l139 lab=vss}
C {lab_pin.sym} 620 800 0 0 {name=l140 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 900 800 0 0 {name=MU17 L=20 W=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 920 770 0 0 {name=l141 lab=s4}
C {lab_pin.sym} 880 800 0 0 {name=l142 lab=ib}
C {lab_pin.sym} 920 830 0 0 {name=l143 lab=vss}
C {lab_pin.sym} 920 800 0 0 {name=l144 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1200 800 0 0 {name=MU18 L=20 W=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 770 0 0 {name=l145 lab=s4}
C {lab_pin.sym} 1180 800 0 0 {name=l146 lab=ib}
C {lab_pin.sym} 1220 830 0 0 {name=l147 lab=vss}
C {lab_pin.sym} 1220 800 0 0 {name=l148 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1500 800 0 0 {name=MU19 L=20 W=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1520 770 0 0 {name=l149 lab=s4}
C {lab_pin.sym} 1480 800 0 0 {name=l150 lab=ib}
C {lab_pin.sym} 1520 830 0 0 {name=l151 lab=vss}
C {lab_pin.sym} 1520 800 0 0 {name=l152 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1800 800 0 0 {name=MU20 L=20 W=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1820 770 0 0 {name=l153 lab=s4}
C {lab_pin.sym} 1780 800 0 0 {name=l154 lab=ib}
C {lab_pin.sym} 1820 830 0 0 {name=l155 lab=vss}
C {lab_pin.sym} 1820 800 0 0 {name=l156 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 2100 800 0 0 {name=MU21 L=20 W=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2120 770 0 0 {name=l157 lab=s4}
C {lab_pin.sym} 2080 800 0 0 {name=l158 lab=ib}
C {lab_pin.sym} 2120 830 0 0 {name=l159 lab=vss}
C {lab_pin.sym} 2120 800 0 0 {name=l160 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 0 1000 0 0 {name=MU22 L=20 W=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 970 0 0 {name=l161 lab=s4}
C {lab_pin.sym} -20 1000 0 0 {name=l162 lab=ib}
C {lab_pin.sym} 20 1030 0 0 {name=l163 lab=vss}
C {lab_pin.sym} 20 1000 0 0 {name=l164 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 300 1000 0 0 {name=MU23 L=20 W=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 320 970 0 0 {name=l165 lab=s4}
C {lab_pin.sym} 280 1000 0 0 {name=l166 lab=ib}
C {lab_pin.sym} 320 1030 0 0 {name=l167 lab=vss}
C {lab_pin.sym} 320 1000 0 0 {name=l168 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 600 1000 0 0 {name=MU24 L=20 W=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 970 0 0 {name=l169 lab=s4}
C {lab_pin.sym} 580 1000 0 0 {name=l170 lab=ib}
C {lab_pin.sym} 620 1030 0 0 {name=l171 lab=vss}
C {lab_pin.sym} 620 1000 0 0 {name=l172 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 900 1000 0 0 {name=MU25 L=20 W=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 920 970 0 0 {name=l173 lab=s4}
C {lab_pin.sym} 880 1000 0 0 {name=l174 lab=ib}
C {lab_pin.sym} 920 1030 0 0 {name=l175 lab=vss}
C {lab_pin.sym} 920 1000 0 0 {name=l176 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1200 1000 0 0 {name=MU26 L=20 W=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 970 0 0 {name=l177 lab=s4}
C {lab_pin.sym} 1180 1000 0 0 {name=l178 lab=ib}
C {lab_pin.sym} 1220 1030 0 0 {name=l179 lab=vss}
C {lab_pin.sym} 1220 1000 0 0 {name=l180 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1500 1000 0 0 {name=MU27 L=20 W=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1520 970 0 0 {name=l181 lab=s4}
C {lab_pin.sym} 1480 1000 0 0 {name=l182 lab=ib}
C {lab_pin.sym} 1520 1030 0 0 {name=l183 lab=vss}
C {lab_pin.sym} 1520 1000 0 0 {name=l184 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1800 1000 0 0 {name=MU28 L=20 W=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1820 970 0 0 {name=l185 lab=s4}
C {lab_pin.sym} 1780 1000 0 0 {name=l186 lab=ib}
C {lab_pin.sym} 1820 1030 0 0 {name=l187 lab=vss}
C {lab_pin.sym} 1820 1000 0 0 {name=l188 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 2100 1000 0 0 {name=MU29 L=20 W=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2120 970 0 0 {name=l189 lab=s4}
C {lab_pin.sym} 2080 1000 0 0 {name=l190 lab=ib}
C {lab_pin.sym} 2120 1030 0 0 {name=l191 lab=vss}
C {lab_pin.sym} 2120 1000 0 0 {name=l192 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 0 1200 0 0 {name=MU30 L=20 W=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 1170 0 0 {name=l193 lab=s4}
C {lab_pin.sym} -20 1200 0 0 {name=l194 lab=ib}
C {lab_pin.sym} 20 1230 0 0 {name=l195 lab=vss}
C {lab_pin.sym} 20 1200 0 0 {name=l196 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 300 1200 0 0 {name=MU31 L=20 W=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 320 1170 0 0 {name=l197 lab=s4}
C {lab_pin.sym} 280 1200 0 0 {name=l198 lab=ib}
C {lab_pin.sym} 320 1230 0 0 {name=l199 lab=vss}
C {lab_pin.sym} 320 1200 0 0 {name=l200 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 600 1200 0 0 {name=MSN4 L=0.5 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 1170 0 0 {name=l201 lab=fn}
C {lab_pin.sym} 580 1200 0 0 {name=l202 lab=t4}
C {lab_pin.sym} 620 1230 0 0 {name=l203 lab=s4}
C {lab_pin.sym} 620 1200 0 0 {name=l204 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 900 1200 0 0 {name=MSP4 L=0.5 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 920 1170 0 0 {name=l205 lab=fp}
C {lab_pin.sym} 880 1200 0 0 {name=l206 lab=tb4}
C {lab_pin.sym} 920 1230 0 0 {name=l207 lab=s4}
C {lab_pin.sym} 920 1200 0 0 {name=l208 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1200 1200 0 0 {name=MIN4 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 1170 0 0 {name=l209 lab=tb4}
C {lab_pin.sym} 1180 1200 0 0 {name=l210 lab=t4}
C {lab_pin.sym} 1220 1230 0 0 {name=l211 lab=vss}
C {lab_pin.sym} 1220 1200 0 0 {name=l212 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1500 1200 0 0 {name=MIP4 L=0.15 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1520 1230 0 0 {name=l213 lab=tb4}
C {lab_pin.sym} 1480 1200 0 0 {name=l214 lab=t4}
C {lab_pin.sym} 1520 1170 0 0 {name=l215 lab=vdd}
C {lab_pin.sym} 1520 1200 0 0 {name=l216 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1800 1200 0 0 {name=MU32 L=20 W=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1820 1170 0 0 {name=l217 lab=s5}
C {lab_pin.sym} 1780 1200 0 0 {name=l218 lab=ib}
C {lab_pin.sym} 1820 1230 0 0 {name=l219 lab=vss}
C {lab_pin.sym} 1820 1200 0 0 {name=l220 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 2100 1200 0 0 {name=MU33 L=20 W=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2120 1170 0 0 {name=l221 lab=s5}
C {lab_pin.sym} 2080 1200 0 0 {name=l222 lab=ib}
C {lab_pin.sym} 2120 1230 0 0 {name=l223 lab=vss}
C {lab_pin.sym} 2120 1200 0 0 {name=l224 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 0 1400 0 0 {name=MU34 L=20 W=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 1370 0 0 {name=l225 lab=s5}
C {lab_pin.sym} -20 1400 0 0 {name=l226 lab=ib}
C {lab_pin.sym} 20 1430 0 0 {name=l227 lab=vss}
C {lab_pin.sym} 20 1400 0 0 {name=l228 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 300 1400 0 0 {name=MU35 L=20 W=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 320 1370 0 0 {name=l229 lab=s5}
C {lab_pin.sym} 280 1400 0 0 {name=l230 lab=ib}
C {lab_pin.sym} 320 1430 0 0 {name=l231 lab=vss}
C {lab_pin.sym} 320 1400 0 0 {name=l232 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 600 1400 0 0 {name=MU36 L=20 W=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 1370 0 0 {name=l233 lab=s5}
C {lab_pin.sym} 580 1400 0 0 {name=l234 lab=ib}
C {lab_pin.sym} 620 1430 0 0 {name=l235 lab=vss}
C {lab_pin.sym} 620 1400 0 0 {name=l236 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 900 1400 0 0 {name=MU37 L=20 W=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 920 1370 0 0 {name=l237 lab=s5}
C {lab_pin.sym} 880 1400 0 0 {name=l238 lab=ib}
C {lab_pin.sym} 920 1430 0 0 {name=l239 lab=vss}
C {lab_pin.sym} 920 1400 0 0 {name=l240 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1200 1400 0 0 {name=MU38 L=20 W=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 1370 0 0 {name=l241 lab=s5}
C {lab_pin.sym} 1180 1400 0 0 {name=l242 lab=ib}
C {lab_pin.sym} 1220 1430 0 0 {name=l243 lab=vss}
C {lab_pin.sym} 1220 1400 0 0 {name=l244 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1500 1400 0 0 {name=MU39 L=20 W=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1520 1370 0 0 {name=l245 lab=s5}
C {lab_pin.sym} 1480 1400 0 0 {name=l246 lab=ib}
C {lab_pin.sym} 1520 1430 0 0 {name=l247 lab=vss}
C {lab_pin.sym} 1520 1400 0 0 {name=l248 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1800 1400 0 0 {name=MU40 L=20 W=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1820 1370 0 0 {name=l249 lab=s5}
C {lab_pin.sym} 1780 1400 0 0 {name=l250 lab=ib}
C {lab_pin.sym} 1820 1430 0 0 {name=l251 lab=vss}
C {lab_pin.sym} 1820 1400 0 0 {name=l252 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 2100 1400 0 0 {name=MU41 L=20 W=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2120 1370 0 0 {name=l253 lab=s5}
C {lab_pin.sym} 2080 1400 0 0 {name=l254 lab=ib}
C {lab_pin.sym} 2120 1430 0 0 {name=l255 lab=vss}
C {lab_pin.sym} 2120 1400 0 0 {name=l256 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 0 1600 0 0 {name=MU42 L=20 W=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 1570 0 0 {name=l257 lab=s5}
C {lab_pin.sym} -20 1600 0 0 {name=l258 lab=ib}
C {lab_pin.sym} 20 1630 0 0 {name=l259 lab=vss}
C {lab_pin.sym} 20 1600 0 0 {name=l260 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 300 1600 0 0 {name=MU43 L=20 W=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 320 1570 0 0 {name=l261 lab=s5}
C {lab_pin.sym} 280 1600 0 0 {name=l262 lab=ib}
C {lab_pin.sym} 320 1630 0 0 {name=l263 lab=vss}
C {lab_pin.sym} 320 1600 0 0 {name=l264 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 600 1600 0 0 {name=MU44 L=20 W=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 1570 0 0 {name=l265 lab=s5}
C {lab_pin.sym} 580 1600 0 0 {name=l266 lab=ib}
C {lab_pin.sym} 620 1630 0 0 {name=l267 lab=vss}
C {lab_pin.sym} 620 1600 0 0 {name=l268 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 900 1600 0 0 {name=MU45 L=20 W=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 920 1570 0 0 {name=l269 lab=s5}
C {lab_pin.sym} 880 1600 0 0 {name=l270 lab=ib}
C {lab_pin.sym} 920 1630 0 0 {name=l271 lab=vss}
C {lab_pin.sym} 920 1600 0 0 {name=l272 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1200 1600 0 0 {name=MU46 L=20 W=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 1570 0 0 {name=l273 lab=s5}
C {lab_pin.sym} 1180 1600 0 0 {name=l274 lab=ib}
C {lab_pin.sym} 1220 1630 0 0 {name=l275 lab=vss}
C {lab_pin.sym} 1220 1600 0 0 {name=l276 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1500 1600 0 0 {name=MU47 L=20 W=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1520 1570 0 0 {name=l277 lab=s5}
C {lab_pin.sym} 1480 1600 0 0 {name=l278 lab=ib}
C {lab_pin.sym} 1520 1630 0 0 {name=l279 lab=vss}
C {lab_pin.sym} 1520 1600 0 0 {name=l280 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1800 1600 0 0 {name=MU48 L=20 W=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1820 1570 0 0 {name=l281 lab=s5}
C {lab_pin.sym} 1780 1600 0 0 {name=l282 lab=ib}
C {lab_pin.sym} 1820 1630 0 0 {name=l283 lab=vss}
C {lab_pin.sym} 1820 1600 0 0 {name=l284 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 2100 1600 0 0 {name=MU49 L=20 W=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2120 1570 0 0 {name=l285 lab=s5}
C {lab_pin.sym} 2080 1600 0 0 {name=l286 lab=ib}
C {lab_pin.sym} 2120 1630 0 0 {name=l287 lab=vss}
C {lab_pin.sym} 2120 1600 0 0 {name=l288 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 0 1800 0 0 {name=MU50 L=20 W=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 1770 0 0 {name=l289 lab=s5}
C {lab_pin.sym} -20 1800 0 0 {name=l290 lab=ib}
C {lab_pin.sym} 20 1830 0 0 {name=l291 lab=vss}
C {lab_pin.sym} 20 1800 0 0 {name=l292 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 300 1800 0 0 {name=MU51 L=20 W=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 320 1770 0 0 {name=l293 lab=s5}
C {lab_pin.sym} 280 1800 0 0 {name=l294 lab=ib}
C {lab_pin.sym} 320 1830 0 0 {name=l295 lab=vss}
C {lab_pin.sym} 320 1800 0 0 {name=l296 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 600 1800 0 0 {name=MU52 L=20 W=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 1770 0 0 {name=l297 lab=s5}
C {lab_pin.sym} 580 1800 0 0 {name=l298 lab=ib}
C {lab_pin.sym} 620 1830 0 0 {name=l299 lab=vss}
C {lab_pin.sym} 620 1800 0 0 {name=l300 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 900 1800 0 0 {name=MU53 L=20 W=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 920 1770 0 0 {name=l301 lab=s5}
C {lab_pin.sym} 880 1800 0 0 {name=l302 lab=ib}
C {lab_pin.sym} 920 1830 0 0 {name=l303 lab=vss}
C {lab_pin.sym} 920 1800 0 0 {name=l304 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1200 1800 0 0 {name=MU54 L=20 W=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 1770 0 0 {name=l305 lab=s5}
C {lab_pin.sym} 1180 1800 0 0 {name=l306 lab=ib}
C {lab_pin.sym} 1220 1830 0 0 {name=l307 lab=vss}
C {lab_pin.sym} 1220 1800 0 0 {name=l308 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1500 1800 0 0 {name=MU55 L=20 W=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1520 1770 0 0 {name=l309 lab=s5}
C {lab_pin.sym} 1480 1800 0 0 {name=l310 lab=ib}
C {lab_pin.sym} 1520 1830 0 0 {name=l311 lab=vss}
C {lab_pin.sym} 1520 1800 0 0 {name=l312 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1800 1800 0 0 {name=MU56 L=20 W=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1820 1770 0 0 {name=l313 lab=s5}
C {lab_pin.sym} 1780 1800 0 0 {name=l314 lab=ib}
C {lab_pin.sym} 1820 1830 0 0 {name=l315 lab=vss}
C {lab_pin.sym} 1820 1800 0 0 {name=l316 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 2100 1800 0 0 {name=MU57 L=20 W=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2120 1770 0 0 {name=l317 lab=s5}
C {lab_pin.sym} 2080 1800 0 0 {name=l318 lab=ib}
C {lab_pin.sym} 2120 1830 0 0 {name=l319 lab=vss}
C {lab_pin.sym} 2120 1800 0 0 {name=l320 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 0 2000 0 0 {name=MU58 L=20 W=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 1970 0 0 {name=l321 lab=s5}
C {lab_pin.sym} -20 2000 0 0 {name=l322 lab=ib}
C {lab_pin.sym} 20 2030 0 0 {name=l323 lab=vss}
C {lab_pin.sym} 20 2000 0 0 {name=l324 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 300 2000 0 0 {name=MU59 L=20 W=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 320 1970 0 0 {name=l325 lab=s5}
C {lab_pin.sym} 280 2000 0 0 {name=l326 lab=ib}
C {lab_pin.sym} 320 2030 0 0 {name=l327 lab=vss}
C {lab_pin.sym} 320 2000 0 0 {name=l328 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 600 2000 0 0 {name=MU60 L=20 W=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 1970 0 0 {name=l329 lab=s5}
C {lab_pin.sym} 580 2000 0 0 {name=l330 lab=ib}
C {lab_pin.sym} 620 2030 0 0 {name=l331 lab=vss}
C {lab_pin.sym} 620 2000 0 0 {name=l332 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 900 2000 0 0 {name=MU61 L=20 W=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 920 1970 0 0 {name=l333 lab=s5}
C {lab_pin.sym} 880 2000 0 0 {name=l334 lab=ib}
C {lab_pin.sym} 920 2030 0 0 {name=l335 lab=vss}
C {lab_pin.sym} 920 2000 0 0 {name=l336 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1200 2000 0 0 {name=MU62 L=20 W=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 1970 0 0 {name=l337 lab=s5}
C {lab_pin.sym} 1180 2000 0 0 {name=l338 lab=ib}
C {lab_pin.sym} 1220 2030 0 0 {name=l339 lab=vss}
C {lab_pin.sym} 1220 2000 0 0 {name=l340 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1500 2000 0 0 {name=MU63 L=20 W=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1520 1970 0 0 {name=l341 lab=s5}
C {lab_pin.sym} 1480 2000 0 0 {name=l342 lab=ib}
C {lab_pin.sym} 1520 2030 0 0 {name=l343 lab=vss}
C {lab_pin.sym} 1520 2000 0 0 {name=l344 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1800 2000 0 0 {name=MSN5 L=0.5 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1820 1970 0 0 {name=l345 lab=fn}
C {lab_pin.sym} 1780 2000 0 0 {name=l346 lab=t5}
C {lab_pin.sym} 1820 2030 0 0 {name=l347 lab=s5}
C {lab_pin.sym} 1820 2000 0 0 {name=l348 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 2100 2000 0 0 {name=MSP5 L=0.5 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2120 1970 0 0 {name=l349 lab=fp}
C {lab_pin.sym} 2080 2000 0 0 {name=l350 lab=tb5}
C {lab_pin.sym} 2120 2030 0 0 {name=l351 lab=s5}
C {lab_pin.sym} 2120 2000 0 0 {name=l352 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 0 2200 0 0 {name=MIN5 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 2170 0 0 {name=l353 lab=tb5}
C {lab_pin.sym} -20 2200 0 0 {name=l354 lab=t5}
C {lab_pin.sym} 20 2230 0 0 {name=l355 lab=vss}
C {lab_pin.sym} 20 2200 0 0 {name=l356 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 300 2200 0 0 {name=MIP5 L=0.15 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 320 2230 0 0 {name=l357 lab=tb5}
C {lab_pin.sym} 280 2200 0 0 {name=l358 lab=t5}
C {lab_pin.sym} 320 2170 0 0 {name=l359 lab=vdd}
C {lab_pin.sym} 320 2200 0 0 {name=l360 lab=vdd}
