v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Resistor ratio array, res_high_po units of 2 x 54.43 um} -200 -300 0 0 0.4 0.4 {}
C {iopin.sym} 0 -140 0 1 {name=p1 lab=a}
C {iopin.sym} 360 -140 0 1 {name=p2 lab=b}
C {iopin.sym} 300 160 0 0 {name=p3 lab=c}
C {iopin.sym} 720 -140 0 1 {name=p4 lab=vref}
C {iopin.sym} -160 240 0 1 {name=p5 lab=vss}

N -160 240 -20 240 {lab=vss}
N -20 240 260 240 {lab=vss}
N 260 240 420 240 {lab=vss}
N 420 240 700 240 {lab=vss}
N 700 240 960 240 {lab=vss}
N 960 240 1000 240 {lab=vss}

C {sky130_fd_pr/res_high_po.sym} 280 0 0 0 {name=R1[4:1] W=2 L=54.43 mult=1 model=res_high_po spiceprefix=X}
N 280 -30 280 -60 {lab=b,r1[3:1]}
C {lab_pin.sym} 280 -60 0 0 {name=l1 sig_type=std_logic lab=b,r1[3:1]}
N 280 30 280 60 {lab=r1[3:1],c}
C {lab_pin.sym} 280 60 0 1 {name=l2 sig_type=std_logic lab=r1[3:1],c}
N 260 0 260 240 {lab=vss}
T {4 units, about 36 kohm,
sets the PTAT current} 300 80 0 0 0.2 0.2 {}

C {sky130_fd_pr/res_high_po.sym} 0 0 0 0 {name=R2A[40:1] W=2 L=54.43 mult=1 model=res_high_po spiceprefix=X}
N 0 -30 0 -60 {lab=a,r2a[39:1]}
C {lab_pin.sym} 0 -60 0 0 {name=l3 sig_type=std_logic lab=a,r2a[39:1]}
N 0 30 0 60 {lab=r2a[39:1],vss}
C {lab_pin.sym} 0 60 0 1 {name=l4 sig_type=std_logic lab=r2a[39:1],vss}
N -20 0 -20 240 {lab=vss}
T {10 x R1 for the lowest
TC of the sum} 20 80 0 0 0.2 0.2 {}

C {sky130_fd_pr/res_high_po.sym} 440 0 0 0 {name=R2B[40:1] W=2 L=54.43 mult=1 model=res_high_po spiceprefix=X}
N 440 -30 440 -60 {lab=b,r2b[39:1]}
C {lab_pin.sym} 440 -60 0 1 {name=l5 sig_type=std_logic lab=b,r2b[39:1]}
N 440 30 440 60 {lab=r2b[39:1],vss}
C {lab_pin.sym} 440 60 0 1 {name=l6 sig_type=std_logic lab=r2b[39:1],vss}
N 420 0 420 240 {lab=vss}
T {40 units like R2A, common
centroid in the same row} 460 80 0 0 0.2 0.2 {}

C {sky130_fd_pr/res_high_po.sym} 720 0 0 0 {name=R3[18:1] W=2 L=54.43 mult=1 model=res_high_po spiceprefix=X}
N 720 -30 720 -60 {lab=vref,r3[17:1]}
C {lab_pin.sym} 720 -60 0 0 {name=l7 sig_type=std_logic lab=vref,r3[17:1]}
N 720 30 720 60 {lab=r3[17:1],vss}
C {lab_pin.sym} 720 60 0 1 {name=l8 sig_type=std_logic lab=r3[17:1],vss}
N 700 0 700 240 {lab=vss}
T {4.5 x R1, gives 0.65 V
at the branch current} 740 80 0 0 0.2 0.2 {}

C {sky130_fd_pr/res_high_po.sym} 1000 0 0 0 {name=RD[4:1] W=2 L=54.43 mult=1 model=res_high_po spiceprefix=X}
N 1000 -30 1000 -60 {lab=vss}
N 1000 -60 960 -60 {lab=vss}
N 960 -60 960 0 {lab=vss}
N 960 0 960 240 {lab=vss}
N 980 0 960 0 {lab=vss}
N 1000 30 1000 240 {lab=vss}
T {end dummies,
two per row end} 940 -130 0 0 0.2 0.2 {}
