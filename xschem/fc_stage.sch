v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -400 -600 0 0 {name=p1 lab=vdd}
C {iopin.sym} -400 -560 0 0 {name=p2 lab=vss}
C {iopin.sym} -400 -520 0 0 {name=p3 lab=ib}
C {iopin.sym} -400 -480 0 0 {name=p4 lab=tail}
C {iopin.sym} -400 -440 0 0 {name=p5 lab=fp}
C {iopin.sym} -400 -400 0 0 {name=p6 lab=fn}
C {iopin.sym} -400 -360 0 0 {name=p7 lab=out}
C {sky130_fd_pr/nfet_01v8.sym} 0 0 0 0 {name=MNB L=2 W=20 nf=2 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 -30 0 0 {name=l1 lab=ib}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=ib}
C {lab_pin.sym} 20 30 0 0 {name=l3 lab=vss}
C {lab_pin.sym} 20 0 0 0 {name=l4 lab=vss}
T {diode for ib; weak inversion, shared L} 40 -20 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 320 0 0 0 {name=MNT1 L=2 W=20 nf=2 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 340 -30 0 0 {name=l5 lab=tail}
C {lab_pin.sym} 300 0 0 0 {name=l6 lab=ib}
C {lab_pin.sym} 340 30 0 0 {name=l7 lab=vss}
C {lab_pin.sym} 340 0 0 0 {name=l8 lab=vss}
T {tail half, 1 uA; W/L 10 for low VDS at ff hot} 360 -20 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 640 0 0 0 {name=MNT2 L=2 W=20 nf=2 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 660 -30 0 0 {name=l9 lab=tail}
C {lab_pin.sym} 620 0 0 0 {name=l10 lab=ib}
C {lab_pin.sym} 660 30 0 0 {name=l11 lab=vss}
C {lab_pin.sym} 660 0 0 0 {name=l12 lab=vss}
T {tail half, 1 uA} 680 -20 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 960 0 0 0 {name=MNP L=2 W=20 nf=2 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 980 -30 0 0 {name=l13 lab=pb}
C {lab_pin.sym} 940 0 0 0 {name=l14 lab=ib}
C {lab_pin.sym} 980 30 0 0 {name=l15 lab=vss}
C {lab_pin.sym} 980 0 0 0 {name=l16 lab=vss}
T {1 uA into the PMOS diode} 1000 -20 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 200 0 0 {name=MNPC L=2 W=5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 170 0 0 {name=l17 lab=pc}
C {lab_pin.sym} -20 200 0 0 {name=l18 lab=ib}
C {lab_pin.sym} 20 230 0 0 {name=l19 lab=vss}
C {lab_pin.sym} 20 200 0 0 {name=l20 lab=vss}
T {0.25 uA for the PMOS cascode bias} 40 180 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 320 200 0 0 {name=MPB L=8 W=4.5 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 340 230 0 0 {name=l21 lab=pb}
C {lab_pin.sym} 300 200 0 0 {name=l22 lab=pb}
C {lab_pin.sym} 340 170 0 0 {name=l23 lab=vdd}
C {lab_pin.sym} 340 200 0 0 {name=l24 lab=vdd}
T {PMOS diode, finger width near the folding sources} 360 180 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 640 200 0 0 {name=MPNC L=8 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 660 230 0 0 {name=l25 lab=nc}
C {lab_pin.sym} 620 200 0 0 {name=l26 lab=pb}
C {lab_pin.sym} 660 170 0 0 {name=l27 lab=vdd}
C {lab_pin.sym} 660 200 0 0 {name=l28 lab=vdd}
T {0.25 uA for the NMOS cascode bias} 680 180 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 960 200 0 0 {name=MPPC1 L=16 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 980 230 0 0 {name=l29 lab=pcm}
C {lab_pin.sym} 940 200 0 0 {name=l30 lab=pc}
C {lab_pin.sym} 980 170 0 0 {name=l31 lab=vdd}
C {lab_pin.sym} 980 200 0 0 {name=l32 lab=vdd}
T {stacked with MPPC2, L/W 32 sets VSD of the folding sources} 1000 180 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 400 0 0 {name=MPPC2 L=16 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 430 0 0 {name=l33 lab=pc}
C {lab_pin.sym} -20 400 0 0 {name=l34 lab=pc}
C {lab_pin.sym} 20 370 0 0 {name=l35 lab=pcm}
C {lab_pin.sym} 20 400 0 0 {name=l36 lab=vdd}
T {lower half of the cascode bias diode} 40 380 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 320 400 0 0 {name=MNNC L=16 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 340 370 0 0 {name=l37 lab=nc}
C {lab_pin.sym} 300 400 0 0 {name=l38 lab=nc}
C {lab_pin.sym} 340 430 0 0 {name=l39 lab=vss}
C {lab_pin.sym} 340 400 0 0 {name=l40 lab=vss}
T {low W/L sets VDS of the mirror} 360 380 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 640 400 0 0 {name=MPF1 L=8 W=10 nf=2 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 660 430 0 0 {name=l41 lab=fp}
C {lab_pin.sym} 620 400 0 0 {name=l42 lab=pb}
C {lab_pin.sym} 660 370 0 0 {name=l43 lab=vdd}
C {lab_pin.sym} 660 400 0 0 {name=l44 lab=vdd}
T {2.2 uA; 80 um2 for matching, VSD about 0.35 V} 680 380 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 960 400 0 0 {name=MPF2 L=8 W=10 nf=2 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 980 430 0 0 {name=l45 lab=fn}
C {lab_pin.sym} 940 400 0 0 {name=l46 lab=pb}
C {lab_pin.sym} 980 370 0 0 {name=l47 lab=vdd}
C {lab_pin.sym} 980 400 0 0 {name=l48 lab=vdd}
T {2.25 uA; matches XPF1} 1000 380 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 600 0 0 {name=MPC1 L=1 W=8 nf=2 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 630 0 0 {name=l49 lab=mir}
C {lab_pin.sym} -20 600 0 0 {name=l50 lab=pc}
C {lab_pin.sym} 20 570 0 0 {name=l51 lab=fp}
C {lab_pin.sym} 20 600 0 0 {name=l52 lab=vdd}
T {PMOS cascode, wide for low VSG} 40 580 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 320 600 0 0 {name=MPC2 L=1 W=8 nf=2 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 340 630 0 0 {name=l53 lab=out}
C {lab_pin.sym} 300 600 0 0 {name=l54 lab=pc}
C {lab_pin.sym} 340 570 0 0 {name=l55 lab=fn}
C {lab_pin.sym} 340 600 0 0 {name=l56 lab=vdd}
T {PMOS cascode} 360 580 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 640 600 0 0 {name=MNC1 L=1 W=8 nf=2 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 660 570 0 0 {name=l57 lab=mir}
C {lab_pin.sym} 620 600 0 0 {name=l58 lab=nc}
C {lab_pin.sym} 660 630 0 0 {name=l59 lab=xa}
C {lab_pin.sym} 660 600 0 0 {name=l60 lab=vss}
T {NMOS cascode} 680 580 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 960 600 0 0 {name=MNC2 L=1 W=8 nf=2 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 980 570 0 0 {name=l61 lab=out}
C {lab_pin.sym} 940 600 0 0 {name=l62 lab=nc}
C {lab_pin.sym} 980 630 0 0 {name=l63 lab=xb}
C {lab_pin.sym} 980 600 0 0 {name=l64 lab=vss}
T {NMOS cascode} 1000 580 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 800 0 0 {name=MNM1 L=8 W=4 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 770 0 0 {name=l65 lab=xa}
C {lab_pin.sym} -20 800 0 0 {name=l66 lab=mir}
C {lab_pin.sym} 20 830 0 0 {name=l67 lab=vss}
C {lab_pin.sym} 20 800 0 0 {name=l68 lab=vss}
T {mirror, 32 um2 for matching, moderate area on mir} 40 780 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 320 800 0 0 {name=MNM2 L=8 W=4 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 340 770 0 0 {name=l69 lab=xb}
C {lab_pin.sym} 300 800 0 0 {name=l70 lab=mir}
C {lab_pin.sym} 340 830 0 0 {name=l71 lab=vss}
C {lab_pin.sym} 340 800 0 0 {name=l72 lab=vss}
T {mirror output} 360 780 0 0 0.2 0.2 {}
