v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {control inverters} 0 -440 0 0 0.4 0.4 {}
T {input select} 600 -440 0 0 0.4 0.4 {}
T {loop and zeroing switches} 1540 -440 0 0 0.4 0.4 {}
T {threshold replica of the bias copy} 2460 -440 0 0 0.4 0.4 {}
T {threshold sample} 3000 -440 0 0 0.4 0.4 {}
C {iopin.sym} -60 -360 0 1 {name=p1 lab=vdd}
C {iopin.sym} -60 300 0 1 {name=p2 lab=vss}
C {iopin.sym} 640 -60 0 1 {name=p3 lab=a}
C {iopin.sym} 1420 -60 0 0 {name=p4 lab=b}
C {iopin.sym} 1030 120 0 0 {name=p5 lab=inp}
C {iopin.sym} 1970 120 0 0 {name=p6 lab=out}
C {iopin.sym} 1580 -60 0 1 {name=p7 lab=vg}
C {iopin.sym} 2560 40 0 1 {name=p8 lab=vth}
C {iopin.sym} 3180 120 0 0 {name=p12 lab=vth_s}
C {iopin.sym} 0 0 0 1 {name=p9 lab=cal}
C {iopin.sym} 300 0 0 1 {name=p10 lab=rz}
C {iopin.sym} 2780 20 0 0 {name=p11 lab=ib}

C {sky130_fd_pr/pfet_01v8.sym} 80 -100 0 0 {name=MI1 L=0.15 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
T {minimum size,
makes cal_b} 120 -175 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 80 100 0 0 {name=MI2 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
T {minimum size} 120 150 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 380 -100 0 0 {name=MI3 L=0.15 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
T {minimum size, rz_b
lags by one inverter} 420 -175 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 380 100 0 0 {name=MI4 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
T {minimum size} 420 150 0 0 0.2 0.2 {}

C {sky130_fd_pr/nfet_01v8_lvt.sym} 1340 0 0 0 {name=MSB_N L=0.15 W=4 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
T {lvt, 4 um, still on at
0.75 V at ss, -20 C, 1.62 V,
so its pole with the pair
stays above the crossing} 1250 -170 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1180 0 2 0 {name=MSB_P L=0.35 W=4 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
T {lvt, L 0.35 matches the
NMOS charge, conducts
where MSB_N is weakest} 1050 -150 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 720 0 0 1 {name=MSA_N L=0.15 W=4 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
T {as MSB_N} 600 -130 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 880 0 2 1 {name=MSA_P L=0.35 W=4 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
T {as MSB_P} 880 -130 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1660 0 0 1 {name=MSG_N L=0.15 W=4 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
T {lvt, 4 um, in series
with CH in the loop
at every corner} 1540 -150 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1820 0 2 1 {name=MSG_P L=0.35 W=4 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
T {as MSB_P, conducts
near 1.2 V at ff} 1760 -130 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2280 0 0 0 {name=MSZ_N L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
T {minimum size, small injection
on out, lvt to stay on with
vth near 0.7 V at ss cold} 2200 -150 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2120 0 2 0 {name=MSZ_P L=0.15 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
T {minimum size, cancels
the MSZ_N injection} 1990 -130 0 0 0.2 0.2 {}

C {sky130_fd_pr/res_high_po.sym} 2600 -260 0 1 {name=RR[1:4] W=0.69 L=157.9 mult=1 model=res_high_po spiceprefix=X}
T {units of the 1 uA copies,
0.3 V across four} 2680 -240 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2580 -140 0 0 {name=MR L=5 W=36 nf=2 mult=1 model=pfet_01v8_lvt spiceprefix=X}
T {device and density of the
1 uA bias copies, own well} 2640 -100 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2760 150 0 0 {name=MN1 L=4 W=4 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
T {takes ib, long
for matching} 2800 200 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2620 150 0 1 {name=MN2 L=4 W=4 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
T {1:1 copy, sinks the
replica current} 2480 200 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 3100 0 2 0 {name=MSS_P L=0.15 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
T {as MSZ_P, so vth_s
takes the charge
that out takes} 3000 -170 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 3260 0 0 0 {name=MSS_N L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
T {as MSZ_N} 3300 -100 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 3540 0 2 0 {name=MSI_P L=0.15 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 3700 0 0 0 {name=MSI_N L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
T {on while cal is low, so that
vth_s follows vth outside the
search and has a DC path} 3480 -170 0 0 0.2 0.2 {}

N -60 -360 100 -360 {}
N 100 -360 400 -360 {}
N 400 -360 1030 -360 {}
N 1030 -360 1970 -360 {}
N 1970 -360 3000 -360 {}

N -60 300 100 300 {}
N 100 300 400 300 {}
N 400 300 580 300 {}
N 580 300 1510 300 {}
N 1510 300 2430 300 {}
N 2430 300 2600 300 {}
N 2600 300 2780 300 {}
N 2780 300 2920 300 {}
N 2920 300 3400 300 {}

N 0 0 60 0 {}
N 60 -100 60 0 {}
N 60 0 60 100 {}
N 100 -100 100 -130 {}
N 100 -130 100 -360 {}
N 100 100 100 130 {}
N 100 130 100 300 {}
N 100 -70 100 0 {}
N 100 0 100 70 {}
N 100 0 160 0 {}
C {lab_pin.sym} 160 0 0 1 {name=l1 lab=cal_b}

N 300 0 360 0 {}
N 360 -100 360 0 {}
N 360 0 360 100 {}
N 400 -100 400 -130 {}
N 400 -130 400 -360 {}
N 400 100 400 130 {}
N 400 130 400 300 {}
N 400 -70 400 0 {}
N 400 0 400 70 {}
N 400 0 460 0 {}
C {lab_pin.sym} 460 0 0 1 {name=l2 lab=rz_b}

N 700 -30 700 -60 {}
N 700 -60 900 -60 {}
N 900 -60 900 -30 {}
N 700 -60 640 -60 {}
N 700 30 700 60 {}
N 700 60 900 60 {}
N 900 60 900 30 {}
N 900 60 1030 60 {}
N 1030 60 1160 60 {}
N 1160 60 1160 30 {}
N 1160 60 1360 60 {}
N 1360 60 1360 30 {}
N 1030 60 1030 120 {}
N 1160 -30 1160 -60 {}
N 1160 -60 1360 -60 {}
N 1360 -60 1360 -30 {}
N 1360 -60 1420 -60 {}
N 700 0 580 0 {}
N 580 0 580 300 {}
N 900 0 1030 0 {}
N 1160 0 1030 0 {}
N 1030 0 1030 -360 {}
N 1360 0 1510 0 {}
C {lab_pin.sym} 740 0 0 1 {name=l3 lab=cal}
C {lab_pin.sym} 860 0 0 0 {name=l4 lab=cal_b}
C {lab_pin.sym} 1200 0 0 1 {name=l5 lab=cal}
C {lab_pin.sym} 1320 0 0 0 {name=l6 lab=cal_b}

N 1640 -30 1640 -60 {}
N 1640 -60 1840 -60 {}
N 1840 -60 1840 -30 {}
N 1640 -60 1580 -60 {}
N 1640 30 1640 60 {}
N 1640 60 1840 60 {}
N 1840 60 1840 30 {}
N 1840 60 1970 60 {}
N 1970 60 2100 60 {}
N 2100 60 2100 30 {}
N 2100 60 2300 60 {}
N 2300 60 2300 30 {}
N 1970 60 1970 120 {}
N 2100 -30 2100 -60 {}
N 2100 -60 2300 -60 {}
N 2300 -60 2300 -30 {}
N 1640 0 1510 0 {}
N 1510 0 1510 300 {}
N 1840 0 1970 0 {}
N 2100 0 1970 0 {}
N 1970 0 1970 -360 {}
N 2300 0 2430 0 {}
N 2430 0 2430 300 {}
C {lab_pin.sym} 1680 0 0 1 {name=l7 lab=cal_b}
C {lab_pin.sym} 1800 0 0 0 {name=l8 lab=cal}
C {lab_pin.sym} 2140 0 0 1 {name=l9 lab=rz_b}
C {lab_pin.sym} 2260 0 0 0 {name=l10 lab=rz}

N 2300 -60 2600 -60 {}
N 2600 -290 2600 -320 {}
C {lab_pin.sym} 2600 -320 0 1 {name=l11 lab=vdd,rr[1:3]}
N 2600 -230 2600 -210 {}
C {lab_pin.sym} 2600 -210 0 0 {name=l12 lab=rr[1:3],rr_s}
N 2620 -260 2920 -260 {}
N 2920 -260 2920 300 {}
N 2600 -170 2600 -190 {}
C {lab_pin.sym} 2600 -190 0 1 {name=l13 lab=rr_s}
N 2600 -140 2600 -170 {}
N 2560 -140 2560 -80 {}
N 2560 -80 2600 -80 {}
N 2600 -110 2600 -80 {}
N 2600 -80 2600 -60 {}
N 2600 -60 2600 40 {}
N 2600 40 2600 120 {}
N 2600 40 2560 40 {}
N 2600 150 2600 180 {}
N 2600 180 2600 300 {}
N 2640 150 2740 150 {}
N 2740 150 2740 80 {}
N 2740 80 2780 80 {}
N 2780 120 2780 80 {}
N 2780 80 2780 20 {}
N 2780 150 2780 180 {}
N 2780 180 2780 300 {}

N 2600 -60 3080 -60 {}
N 3080 -60 3080 -30 {}
N 3080 -60 3280 -60 {}
N 3280 -60 3280 -30 {}
N 3080 30 3080 60 {}
N 3080 60 3180 60 {}
N 3180 60 3280 60 {}
N 3280 60 3280 30 {}
N 3180 60 3180 120 {}
N 3080 0 3000 0 {}
N 3000 0 3000 -360 {}
N 3280 0 3400 0 {}
N 3400 0 3400 300 {}
C {lab_pin.sym} 3120 0 0 1 {name=l14 lab=rz_b}
C {lab_pin.sym} 3240 0 0 0 {name=l15 lab=rz}
N 3280 -60 3520 -60 {}
N 3520 -60 3520 -30 {}
N 3520 -60 3720 -60 {}
N 3720 -60 3720 -30 {}
N 3280 60 3520 60 {}
N 3520 60 3520 30 {}
N 3520 60 3720 60 {}
N 3720 60 3720 30 {}
N 3000 -360 3440 -360 {}
N 3520 0 3440 0 {}
N 3440 0 3440 -360 {}
N 3400 300 3800 300 {}
N 3720 0 3800 0 {}
N 3800 0 3800 300 {}
C {lab_pin.sym} 3560 0 0 1 {name=l16 lab=cal}
C {lab_pin.sym} 3680 0 0 0 {name=l17 lab=cal_b}
