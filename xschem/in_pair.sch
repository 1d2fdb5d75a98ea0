v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -400 -600 0 0 {name=p1 lab=inp}
C {iopin.sym} -400 -560 0 0 {name=p2 lab=inn}
C {iopin.sym} -400 -520 0 0 {name=p3 lab=fp}
C {iopin.sym} -400 -480 0 0 {name=p4 lab=fn}
C {iopin.sym} -400 -440 0 0 {name=p5 lab=tail}
C {iopin.sym} -400 -400 0 0 {name=p6 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 0 0 0 0 {name=MA1 L=3 W=100 nf=10 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 -30 0 0 {name=l1 lab=fp}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=inp}
C {lab_pin.sym} 20 30 0 0 {name=l3 lab=tail}
C {lab_pin.sym} 20 0 0 0 {name=l4 lab=vss}
T {ABBA quad, A side; 600 um2 per side for 0.2 mV sigma} 40 -20 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 320 0 0 0 {name=MB1 L=3 W=100 nf=10 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 340 -30 0 0 {name=l5 lab=fn}
C {lab_pin.sym} 300 0 0 0 {name=l6 lab=inn}
C {lab_pin.sym} 340 30 0 0 {name=l7 lab=tail}
C {lab_pin.sym} 340 0 0 0 {name=l8 lab=vss}
T {quad, B side; wide W/L keeps weak inversion} 360 -20 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 640 0 0 0 {name=MB2 L=3 W=100 nf=10 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 660 -30 0 0 {name=l9 lab=fn}
C {lab_pin.sym} 620 0 0 0 {name=l10 lab=inn}
C {lab_pin.sym} 660 30 0 0 {name=l11 lab=tail}
C {lab_pin.sym} 660 0 0 0 {name=l12 lab=vss}
T {quad, B side; pairs with XB1} 680 -20 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 960 0 0 0 {name=MA2 L=3 W=100 nf=10 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 980 -30 0 0 {name=l13 lab=fp}
C {lab_pin.sym} 940 0 0 0 {name=l14 lab=inp}
C {lab_pin.sym} 980 30 0 0 {name=l15 lab=tail}
C {lab_pin.sym} 980 0 0 0 {name=l16 lab=vss}
T {quad, A side; pairs with XA1} 1000 -20 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 200 0 0 {name=MD1 L=3 W=10 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 170 0 0 {name=l17 lab=vss}
C {lab_pin.sym} -20 200 0 0 {name=l18 lab=vss}
C {lab_pin.sym} 20 230 0 0 {name=l19 lab=vss}
C {lab_pin.sym} 20 200 0 0 {name=l20 lab=vss}
T {row-end dummy, one finger} 40 180 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 320 200 0 0 {name=MD2 L=3 W=10 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 340 170 0 0 {name=l21 lab=vss}
C {lab_pin.sym} 300 200 0 0 {name=l22 lab=vss}
C {lab_pin.sym} 340 230 0 0 {name=l23 lab=vss}
C {lab_pin.sym} 340 200 0 0 {name=l24 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 640 200 0 0 {name=MD3 L=3 W=10 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 660 170 0 0 {name=l25 lab=vss}
C {lab_pin.sym} 620 200 0 0 {name=l26 lab=vss}
C {lab_pin.sym} 660 230 0 0 {name=l27 lab=vss}
C {lab_pin.sym} 660 200 0 0 {name=l28 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 960 200 0 0 {name=MD4 L=3 W=10 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 980 170 0 0 {name=l29 lab=vss}
C {lab_pin.sym} 940 200 0 0 {name=l30 lab=vss}
C {lab_pin.sym} 980 230 0 0 {name=l31 lab=vss}
C {lab_pin.sym} 980 200 0 0 {name=l32 lab=vss}
