v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -400 -500 0 0 {name=p1 lab=vdd}
C {iopin.sym} -400 -460 0 0 {name=p2 lab=vss}
C {iopin.sym} -400 -420 0 0 {name=p3 lab=a}
C {iopin.sym} -400 -380 0 0 {name=p4 lab=b}
C {iopin.sym} -400 -340 0 0 {name=p5 lab=inp}
C {iopin.sym} -400 -300 0 0 {name=p6 lab=out}
C {iopin.sym} -400 -260 0 0 {name=p7 lab=vg}
C {iopin.sym} -400 -220 0 0 {name=p8 lab=vth}
C {iopin.sym} -400 -180 0 0 {name=p9 lab=cal}
C {iopin.sym} -400 -140 0 0 {name=p10 lab=rz}
C {iopin.sym} -400 -100 0 0 {name=p11 lab=ib}
T {control inverters} -200 -360 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_01v8.sym} -200 -200 0 0 {name=MI1 L=0.15 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} -180 -170 0 0 {name=l1 lab=cal_b}
C {lab_pin.sym} -220 -200 0 0 {name=l2 lab=cal}
C {lab_pin.sym} -180 -230 0 0 {name=l3 lab=vdd}
C {lab_pin.sym} -180 -200 0 0 {name=l4 lab=vdd}
T {minimum size, drives four gates} -160 -250 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} -200 0 0 0 {name=MI2 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -180 -30 0 0 {name=l5 lab=cal_b}
C {lab_pin.sym} -220 0 0 0 {name=l6 lab=cal}
C {lab_pin.sym} -180 30 0 0 {name=l7 lab=vss}
C {lab_pin.sym} -180 0 0 0 {name=l8 lab=vss}
T {minimum size} -160 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} -200 200 0 0 {name=MI3 L=0.15 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} -180 230 0 0 {name=l9 lab=rz_b}
C {lab_pin.sym} -220 200 0 0 {name=l10 lab=rz}
C {lab_pin.sym} -180 170 0 0 {name=l11 lab=vdd}
C {lab_pin.sym} -180 200 0 0 {name=l12 lab=vdd}
T {minimum size, one inverter delay of skew} -160 150 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} -200 400 0 0 {name=MI4 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -180 370 0 0 {name=l13 lab=rz_b}
C {lab_pin.sym} -220 400 0 0 {name=l14 lab=rz}
C {lab_pin.sym} -180 430 0 0 {name=l15 lab=vss}
C {lab_pin.sym} -180 400 0 0 {name=l16 lab=vss}
T {minimum size} -160 440 0 0 0.2 0.2 {}
T {input select} 200 -360 0 0 0.4 0.4 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 200 0 0 0 {name=MSB_N L=0.15 W=4 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 220 -30 0 0 {name=l17 lab=b}
C {lab_pin.sym} 180 0 0 0 {name=l18 lab=cal_b}
C {lab_pin.sym} 220 30 0 0 {name=l19 lab=inp}
C {lab_pin.sym} 220 0 0 0 {name=l20 lab=vss}
T {low-VT and 4 um: at ss, -20 C, 1.62 V it still conducts at 0.75 V, so its pole with the pair's gates stays far above the crossing} 240 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 200 -200 0 0 {name=MSB_P L=0.35 W=4 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 220 -170 0 0 {name=l21 lab=b}
C {lab_pin.sym} 180 -200 0 0 {name=l22 lab=cal}
C {lab_pin.sym} 220 -230 0 0 {name=l23 lab=inp}
C {lab_pin.sym} 220 -200 0 0 {name=l24 lab=vdd}
T {low-VT, L 0.35 matches the NMOS charge, conducts where MSB_N is weakest} 240 -250 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 600 0 0 0 {name=MSA_N L=0.15 W=4 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 620 -30 0 0 {name=l25 lab=a}
C {lab_pin.sym} 580 0 0 0 {name=l26 lab=cal}
C {lab_pin.sym} 620 30 0 0 {name=l27 lab=inp}
C {lab_pin.sym} 620 0 0 0 {name=l28 lab=vss}
T {as MSB_N} 640 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 600 -200 0 0 {name=MSA_P L=0.35 W=4 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 620 -170 0 0 {name=l29 lab=a}
C {lab_pin.sym} 580 -200 0 0 {name=l30 lab=cal_b}
C {lab_pin.sym} 620 -230 0 0 {name=l31 lab=inp}
C {lab_pin.sym} 620 -200 0 0 {name=l32 lab=vdd}
T {as MSB_P} 640 -250 0 0 0.2 0.2 {}
T {output switch and zeroing switch} 1000 -360 0 0 0.4 0.4 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1000 0 0 0 {name=MSG_N L=0.15 W=4 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1020 -30 0 0 {name=l33 lab=vg}
C {lab_pin.sym} 980 0 0 0 {name=l34 lab=cal_b}
C {lab_pin.sym} 1020 30 0 0 {name=l35 lab=out}
C {lab_pin.sym} 1020 0 0 0 {name=l36 lab=vss}
T {low-VT and 4 um, its resistance sits in series with CH in the loop at every corner} 1040 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1000 -200 0 0 {name=MSG_P L=0.35 W=4 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1020 -170 0 0 {name=l37 lab=vg}
C {lab_pin.sym} 980 -200 0 0 {name=l38 lab=cal}
C {lab_pin.sym} 1020 -230 0 0 {name=l39 lab=out}
C {lab_pin.sym} 1020 -200 0 0 {name=l40 lab=vdd}
T {as MSB_P, conducts near 1.2 V at ff} 1040 -250 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1400 0 0 0 {name=MSZ_N L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1420 -30 0 0 {name=l41 lab=vth}
C {lab_pin.sym} 1380 0 0 0 {name=l42 lab=rz}
C {lab_pin.sym} 1420 30 0 0 {name=l43 lab=out}
C {lab_pin.sym} 1420 0 0 0 {name=l44 lab=vss}
T {minimum size for small injection on out} 1440 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1400 -200 0 0 {name=MSZ_P L=0.15 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1420 -170 0 0 {name=l45 lab=vth}
C {lab_pin.sym} 1380 -200 0 0 {name=l46 lab=rz_b}
C {lab_pin.sym} 1420 -230 0 0 {name=l47 lab=out}
C {lab_pin.sym} 1420 -200 0 0 {name=l48 lab=vdd}
T {minimum size, cancels MSZ_N injection} 1440 -250 0 0 0.2 0.2 {}
T {threshold replica of the bias copy in core_mirror} 200 300 0 0 0.4 0.4 {}
C {sky130_fd_pr/res_high_po.sym} 200 500 0 0 {name=RR1 W=0.69 L=157.9 mult=1 model=res_high_po spiceprefix=X}
C {lab_pin.sym} 200 470 0 0 {name=l49 lab=vdd}
C {lab_pin.sym} 200 530 0 0 {name=l50 lab=rr_1}
C {lab_pin.sym} 180 500 0 0 {name=l51 lab=vss}
T {unit of the 1 uA copies, 0.3 V in four} 230 540 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 400 500 0 0 {name=RR2 W=0.69 L=157.9 mult=1 model=res_high_po spiceprefix=X}
C {lab_pin.sym} 400 470 0 0 {name=l52 lab=rr_1}
C {lab_pin.sym} 400 530 0 0 {name=l53 lab=rr_2}
C {lab_pin.sym} 380 500 0 0 {name=l54 lab=vss}
T {series unit} 430 540 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 600 500 0 0 {name=RR3 W=0.69 L=157.9 mult=1 model=res_high_po spiceprefix=X}
C {lab_pin.sym} 600 470 0 0 {name=l55 lab=rr_2}
C {lab_pin.sym} 600 530 0 0 {name=l56 lab=rr_3}
C {lab_pin.sym} 580 500 0 0 {name=l57 lab=vss}
T {series unit} 630 540 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 800 500 0 0 {name=RR4 W=0.69 L=157.9 mult=1 model=res_high_po spiceprefix=X}
C {lab_pin.sym} 800 470 0 0 {name=l58 lab=rr_3}
C {lab_pin.sym} 800 530 0 0 {name=l59 lab=rr_s}
C {lab_pin.sym} 780 500 0 0 {name=l60 lab=vss}
T {series unit} 830 540 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1000 500 0 0 {name=MR L=5 W=36 nf=2 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1020 530 0 0 {name=l61 lab=vth}
C {lab_pin.sym} 980 500 0 0 {name=l62 lab=vth}
C {lab_pin.sym} 1020 470 0 0 {name=l63 lab=rr_s}
C {lab_pin.sym} 1020 500 0 0 {name=l64 lab=rr_s}
T {same device and density as the 1 uA bias copies, own well} 1040 450 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 700 0 0 {name=MN1 L=4 W=4 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 670 0 0 {name=l65 lab=ib}
C {lab_pin.sym} 1180 700 0 0 {name=l66 lab=ib}
C {lab_pin.sym} 1220 730 0 0 {name=l67 lab=vss}
C {lab_pin.sym} 1220 700 0 0 {name=l68 lab=vss}
T {receives ib, long for matching and low headroom} 1240 740 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1400 700 0 0 {name=MN2 L=4 W=4 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1420 670 0 0 {name=l69 lab=vth}
C {lab_pin.sym} 1380 700 0 0 {name=l70 lab=ib}
C {lab_pin.sym} 1420 730 0 0 {name=l71 lab=vss}
C {lab_pin.sym} 1420 700 0 0 {name=l72 lab=vss}
T {1:1 copy, sinks the replica current} 1440 740 0 0 0.2 0.2 {}
