v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {DTMOST pair, one unit against eight} -200 -240 0 0 0.4 0.4 {}
C {iopin.sym} -120 -80 0 1 {name=p1 lab=a}
C {iopin.sym} 500 -80 0 0 {name=p2 lab=c}
C {iopin.sym} -200 120 0 1 {name=p3 lab=vss}

N -200 120 -20 120 {lab=vss}
N -20 120 100 120 {lab=vss}
N 100 120 220 120 {lab=vss}
N 220 120 380 120 {lab=vss}
N 380 120 420 120 {lab=vss}
N 420 120 580 120 {lab=vss}
N 580 120 660 120 {lab=vss}

C {sky130_fd_pr/pfet_01v8.sym} 0 0 0 1 {name=DT1 L=2 W=128 nf=8 mult=1 ad=23.2 as=18.56 pd=162.9 ps=130.32 nrd=0.002266 nrs=0.002266 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
N -20 -30 -20 -80 {lab=a}
N -20 -80 -120 -80 {lab=a}
N -20 0 -20 30 {lab=vss}
N -20 30 -20 120 {lab=vss}
T {one unit, 2.1 uA at
16.4 nA/um, the density
of the lowest box TC} -180 40 0 0 0.2 0.2 {}

N 20 0 100 0 {lab=vss}
N 100 0 180 0 {lab=vss}
N 100 0 100 120 {lab=vss}

C {sky130_fd_pr/pfet_01v8.sym} 200 0 0 0 {name=DT2[8:1] L=2 W=128 nf=8 mult=1 ad=23.2 as=18.56 pd=162.9 ps=130.32 nrd=0.002266 nrs=0.002266 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
N 220 -30 220 -80 {lab=c}
N 220 -80 420 -80 {lab=c}
N 220 0 220 30 {lab=vss}
N 220 30 220 120 {lab=vss}
T {8 units in parallel,
each in its own n-well} 230 40 0 0 0.2 0.2 {}

C {sky130_fd_pr/pfet_01v8.sym} 400 0 0 0 {name=DT2R[8:1] L=4 W=2 nf=2 mult=1 ad=0.58 as=0.29 pd=5.16 ps=2.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
N 420 -30 420 -80 {lab=c}
N 420 -80 500 -80 {lab=c}
N 420 0 420 30 {lab=vss}
N 420 30 420 120 {lab=vss}
N 380 0 380 120 {lab=vss}
T {twins of the start-up
replica on a, so the
source junctions on c
stay at eight times a} 430 40 0 0 0.2 0.2 {}

C {sky130_fd_pr/pfet_01v8.sym} 640 0 0 0 {name=DD[16:1] L=2 W=128 nf=8 mult=1 ad=23.2 as=18.56 pd=162.9 ps=130.32 nrd=0.002266 nrs=0.002266 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
N 660 -30 660 -60 {lab=vss}
N 660 -60 580 -60 {lab=vss}
N 580 -60 580 0 {lab=vss}
N 580 0 580 120 {lab=vss}
N 620 0 580 0 {lab=vss}
N 660 0 660 30 {lab=vss}
N 660 30 660 120 {lab=vss}
T {dummy ring of
the 5 x 5 array} 600 -120 0 0 0.2 0.2 {}
