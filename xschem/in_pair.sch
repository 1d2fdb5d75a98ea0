v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Amplifier input quad, ABBA over BAAB with end dummies} -480 -260 0 0 0.4 0.4 {}
C {iopin.sym} -120 0 0 1 {name=p1 lab=inp}
C {iopin.sym} -120 260 0 1 {name=p2 lab=inn}
C {iopin.sym} 960 -140 0 0 {name=p3 lab=fp}
C {iopin.sym} 960 -80 0 0 {name=p4 lab=fn}
C {iopin.sym} 960 80 0 0 {name=p5 lab=tail}
C {iopin.sym} -480 200 0 1 {name=p6 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 0 0 0 0 {name=MA1 L=5 W=100 nf=10 mult=1 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 240 0 0 1 {name=MB1 L=5 W=100 nf=10 mult=1 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 560 0 0 0 {name=MB2 L=5 W=100 nf=10 mult=1 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 800 0 0 1 {name=MA2 L=5 W=100 nf=10 mult=1 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} -360 170 0 0 {name=MD[4:1] L=5 W=10 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 860 0 0 1 {name=l1 lab=inp}
T {A side, 1000 um2 per side
for 0.12 mV sigma} -100 100 0 0 0.2 0.2 {}
T {B side, W/L 20
keeps weak inversion} 140 100 0 0 0.2 0.2 {}
T {B side, diagonal to MB1} 420 100 0 0 0.2 0.2 {}
T {A side, diagonal to MA1} 700 100 0 0 0.2 0.2 {}
T {row-end dummies, one finger,
two at each end of the row} -380 215 0 0 0.2 0.2 {}
N -120 0 -20 0 {}
N 820 0 860 0 {}
N 260 0 400 0 {}
N 400 0 540 0 {}
N 400 0 400 260 {}
N -120 260 400 260 {}
N 20 -30 20 -140 {}
N 20 -140 780 -140 {}
N 780 -140 780 -30 {}
N 780 -140 960 -140 {}
N 220 -30 220 -80 {}
N 220 -80 580 -80 {}
N 580 -80 580 -30 {}
N 580 -80 960 -80 {}
N 20 30 20 80 {}
N 220 30 220 80 {}
N 580 30 580 80 {}
N 780 30 780 80 {}
N 20 80 220 80 {}
N 220 80 580 80 {}
N 580 80 780 80 {}
N 780 80 960 80 {}
N 20 0 120 0 {}
N 120 0 220 0 {}
N 120 0 120 200 {}
N 580 0 680 0 {}
N 680 0 780 0 {}
N 680 0 680 200 {}
N -480 200 -400 200 {}
N -400 200 -380 200 {}
N -380 200 -340 200 {}
N -340 200 120 200 {}
N 120 200 680 200 {}
N -340 170 -340 200 {}
N -380 170 -380 200 {}
N -340 140 -340 120 {}
N -340 120 -400 120 {}
N -400 120 -400 200 {}
