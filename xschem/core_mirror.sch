v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Core mirror with output cascode and bias copies} -440 -560 0 0 0.4 0.4 {}
C {iopin.sym} -440 -440 0 1 {name=p1 lab=vdd}
C {iopin.sym} -440 760 0 1 {name=p2 lab=vss}
C {iopin.sym} -440 -120 0 1 {name=p3 lab=vg}
C {iopin.sym} 100 60 0 0 {name=p4 lab=a}
C {iopin.sym} 340 60 0 1 {name=p5 lab=b}
C {iopin.sym} 740 220 0 0 {name=p6 lab=vref}
C {iopin.sym} 100 660 0 1 {name=p7 lab=ib_amp}
C {iopin.sym} 340 660 0 1 {name=p8 lab=ib_dac}
C {iopin.sym} 580 660 0 1 {name=p9 lab=ib_cal}
C {iopin.sym} 820 660 0 1 {name=p10 lab=ib_su}

N -440 -440 -260 -440 {lab=vdd}
N -260 -440 1000 -440 {lab=vdd}
N -440 760 -360 760 {lab=vss}
N -360 760 1000 760 {lab=vss}
N 1000 760 1220 760 {lab=vss}

N -440 -120 -360 -120 {lab=vg}
N -360 -120 -260 -120 {lab=vg}
N -260 -120 -40 -120 {lab=vg}
N -40 -120 220 -120 {lab=vg}
N 220 -120 870 -120 {lab=vg}

C {sky130_fd_pr/res_high_po.sym} 100 -240 0 0 {name=RS1[4:1] W=2.85 L=171.3 mult=1 model=res_high_po spiceprefix=X}
N 100 -270 100 -300 {lab=vdd,rs1[3:1]}
C {lab_pin.sym} 100 -300 0 0 {name=l1 sig_type=std_logic lab=vdd,rs1[3:1]}
N 100 -210 100 -180 {lab=rs1[3:1],s1}
C {lab_pin.sym} 100 -180 0 1 {name=l2 sig_type=std_logic lab=rs1[3:1],s1}
N 80 -240 60 -240 {lab=vss}
C {lab_pin.sym} 60 -240 0 0 {name=l3 sig_type=std_logic lab=vss}
T {78.8 kohm, RS2 x 1.05
for the same 0.3 V drop} 50 -390 0 0 0.2 0.2 {}

C {sky130_fd_pr/pfet_01v8_lvt.sym} 120 0 0 1 {name=MP1 L=10 W=274 nf=16 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
N 100 -30 100 -60 {lab=s1}
C {lab_pin.sym} 100 -60 0 0 {name=l4 sig_type=std_logic lab=s1}
N 100 0 100 -30 {lab=s1}
N 100 30 100 60 {lab=a}
T {MP2 / 1.05, the
extra 5% in B goes
to DT2 as a PTAT
trim finer than one
resistor unit} -30 40 0 0 0.2 0.2 {}

N 140 0 220 0 {lab=vg}
N 220 0 300 0 {lab=vg}
N 220 0 220 -120 {lab=vg}

C {sky130_fd_pr/res_high_po.sym} 340 -240 0 0 {name=RS2[4:1] W=2.85 L=163.1 mult=1 model=res_high_po spiceprefix=X}
N 340 -270 340 -300 {lab=vdd,rs2[3:1]}
C {lab_pin.sym} 340 -300 0 0 {name=l5 sig_type=std_logic lab=vdd,rs2[3:1]}
N 340 -210 340 -180 {lab=rs2[3:1],s2}
C {lab_pin.sym} 340 -180 0 1 {name=l6 sig_type=std_logic lab=rs2[3:1],s2}
N 320 -240 300 -240 {lab=vss}
C {lab_pin.sym} 300 -240 0 0 {name=l7 sig_type=std_logic lab=vss}
T {75 kohm, 0.3 V
at 3.7 to 4 uA} 290 -390 0 0 0.2 0.2 {}

C {sky130_fd_pr/pfet_01v8_lvt.sym} 320 0 0 0 {name=MP2 L=10 W=288 nf=16 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
N 340 -30 340 -60 {lab=s2}
C {lab_pin.sym} 340 -60 0 0 {name=l8 sig_type=std_logic lab=s2}
N 340 0 340 -30 {lab=s2}
N 340 30 340 60 {lab=b}
T {2880 um2 with RS for
0.1% against MP1, MP3} 350 40 0 0 0.2 0.2 {}

C {sky130_fd_pr/res_high_po.sym} 740 -240 0 0 {name=RS3[4:1] W=2.85 L=157.7 mult=1 model=res_high_po spiceprefix=X}
N 740 -270 740 -300 {lab=vdd,rs3[3:1]}
C {lab_pin.sym} 740 -300 0 0 {name=l9 sig_type=std_logic lab=vdd,rs3[3:1]}
N 740 -210 740 -180 {lab=rs3[3:1],s3}
C {lab_pin.sym} 740 -180 0 1 {name=l10 sig_type=std_logic lab=rs3[3:1],s3}
N 720 -240 700 -240 {lab=vss}
C {lab_pin.sym} 700 -240 0 0 {name=l11 sig_type=std_logic lab=vss}
T {72.5 kohm, RS2 / 1.034
for the same 0.3 V drop} 690 -390 0 0 0.2 0.2 {}

C {sky130_fd_pr/pfet_01v8_lvt.sym} 760 0 0 1 {name=MP3 L=10 W=298 nf=16 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
N 740 -30 740 -60 {lab=s3}
C {lab_pin.sym} 740 -60 0 0 {name=l12 sig_type=std_logic lab=s3}
N 740 0 740 -30 {lab=s3}
N 740 30 740 90 {lab=d3}
C {lab_wire.sym} 740 60 0 1 {name=l13 sig_type=std_logic lab=d3}
T {MP2 x 1.034, sets
VREF back to 0.65 V} 560 24 0 0 0.2 0.2 {}

C {sky130_fd_pr/pfet_01v8_lvt.sym} 760 120 0 1 {name=MC3 L=1 W=40 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
N 740 120 740 90 {lab=d3}
N 740 150 740 180 {lab=vref}
T {cascode, small gate so
the bias stack can be weak} 560 144 0 0 0.2 0.2 {}

N 780 0 870 0 {lab=vg}
N 870 0 960 0 {lab=vg}
N 870 0 870 -120 {lab=vg}

C {sky130_fd_pr/nfet_01v8.sym} 980 0 0 0 {name=MCF L=8 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
N 1000 -30 1000 -440 {lab=vdd}
N 1000 0 1220 0 {lab=vss}
N 1220 0 1220 760 {lab=vss}
T {follower, ncas near VG / 2
keeps MP3 and MC3 saturated} 1010 -110 0 0 0.2 0.2 {}

N 1000 30 1000 60 {lab=ncas}
N 1000 60 1000 90 {lab=ncas}
N 1000 60 900 60 {lab=ncas}
C {lab_wire.sym} 960 60 0 0 {name=l14 sig_type=std_logic lab=ncas}
N 900 60 900 120 {lab=ncas}
N 780 120 900 120 {lab=ncas}
N 900 120 960 120 {lab=ncas}

C {sky130_fd_pr/nfet_01v8.sym} 980 120 0 0 {name=MCD L=8 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
N 1000 120 1000 150 {lab=vss}
N 1000 150 1000 300 {lab=vss}
N 1000 300 1000 760 {lab=vss}
T {diode of the stack,
tens of nA} 1010 160 0 0 0.2 0.2 {}

N 740 180 900 180 {lab=vref}
N 740 180 740 220 {lab=vref}
N 900 180 900 210 {lab=vref}
C {sky130_fd_pr/cap_mim_m3_1.sym} 900 240 0 0 {name=CF[5:1] W=35 L=35 MF=1 model=cap_mim_m3_1 spiceprefix=X}
N 900 270 900 300 {lab=vss}
N 900 300 1000 300 {lab=vss}
T {5 x 2.5 pF, outside the loop,
filters VREF noise with R3.
7 units left VREF still moving
0.08% in 5 us at ss_cold,
12 us after done} 1015 215 0 0 0.2 0.2 {}

N -40 -120 -40 480 {lab=vg}
N -40 480 30 480 {lab=vg}
N 30 480 270 480 {lab=vg}
N 270 480 510 480 {lab=vg}
N 510 480 750 480 {lab=vg}

C {sky130_fd_pr/res_high_po.sym} 100 360 0 0 {name=RS_amp[2:1] W=0.69 L=157.9 mult=1 model=res_high_po spiceprefix=X}
N 100 330 100 300 {lab=vdd,rs_amp[1]}
C {lab_pin.sym} 100 300 0 0 {name=l15 sig_type=std_logic lab=vdd,rs_amp[1]}
N 100 390 100 420 {lab=rs_amp[1],s_amp}
C {lab_pin.sym} 100 420 0 1 {name=l16 sig_type=std_logic lab=rs_amp[1],s_amp}
N 80 360 60 360 {lab=vss}
C {lab_pin.sym} 60 360 0 0 {name=l17 sig_type=std_logic lab=vss}
T {0.3 V at 2 uA} 0 250 0 0 0.2 0.2 {}

C {sky130_fd_pr/pfet_01v8_lvt.sym} 80 600 0 0 {name=MB_amp L=5 W=72 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
N 60 600 30 600 {lab=vg}
N 30 600 30 480 {lab=vg}
N 100 570 100 540 {lab=s_amp}
C {lab_pin.sym} 100 540 0 1 {name=l18 sig_type=std_logic lab=s_amp}
N 100 600 100 570 {lab=s_amp}
N 100 630 100 660 {lab=ib_amp}
T {2 uA copy, W/L half
of MP2, for the pair's
noise} 110 640 0 0 0.2 0.2 {}

C {sky130_fd_pr/res_high_po.sym} 340 360 0 0 {name=RS_dac[4:1] W=0.69 L=157.9 mult=1 model=res_high_po spiceprefix=X}
N 340 330 340 300 {lab=vdd,rs_dac[3:1]}
C {lab_pin.sym} 340 300 0 0 {name=l19 sig_type=std_logic lab=vdd,rs_dac[3:1]}
N 340 390 340 420 {lab=rs_dac[3:1],s_dac}
C {lab_pin.sym} 340 420 0 1 {name=l20 sig_type=std_logic lab=rs_dac[3:1],s_dac}
N 320 360 300 360 {lab=vss}
C {lab_pin.sym} 300 360 0 0 {name=l21 sig_type=std_logic lab=vss}
T {0.3 V at 1 uA} 240 250 0 0 0.2 0.2 {}

C {sky130_fd_pr/pfet_01v8_lvt.sym} 320 600 0 0 {name=MB_dac L=5 W=36 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
N 300 600 270 600 {lab=vg}
N 270 600 270 480 {lab=vg}
N 340 570 340 540 {lab=s_dac}
C {lab_pin.sym} 340 540 0 1 {name=l22 sig_type=std_logic lab=s_dac}
N 340 600 340 570 {lab=s_dac}
N 340 630 340 660 {lab=ib_dac}
T {1 uA copy} 350 640 0 0 0.2 0.2 {}

C {sky130_fd_pr/res_high_po.sym} 580 360 0 0 {name=RS_cal[4:1] W=0.69 L=157.9 mult=1 model=res_high_po spiceprefix=X}
N 580 330 580 300 {lab=vdd,rs_cal[3:1]}
C {lab_pin.sym} 580 300 0 0 {name=l23 sig_type=std_logic lab=vdd,rs_cal[3:1]}
N 580 390 580 420 {lab=rs_cal[3:1],s_cal}
C {lab_pin.sym} 580 420 0 1 {name=l24 sig_type=std_logic lab=rs_cal[3:1],s_cal}
N 560 360 540 360 {lab=vss}
C {lab_pin.sym} 540 360 0 0 {name=l25 sig_type=std_logic lab=vss}
T {0.3 V at 1 uA} 480 250 0 0 0.2 0.2 {}

C {sky130_fd_pr/pfet_01v8_lvt.sym} 560 600 0 0 {name=MB_cal L=5 W=36 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
N 540 600 510 600 {lab=vg}
N 510 600 510 480 {lab=vg}
N 580 570 580 540 {lab=s_cal}
C {lab_pin.sym} 580 540 0 1 {name=l26 sig_type=std_logic lab=s_cal}
N 580 600 580 570 {lab=s_cal}
N 580 630 580 660 {lab=ib_cal}
T {1 uA copy} 590 640 0 0 0.2 0.2 {}

C {sky130_fd_pr/res_high_po.sym} 820 360 0 0 {name=RS_su[8:1] W=0.69 L=157.9 mult=1 model=res_high_po spiceprefix=X}
N 820 330 820 300 {lab=vdd,rs_su[7:1]}
C {lab_pin.sym} 820 300 0 0 {name=l27 sig_type=std_logic lab=vdd,rs_su[7:1]}
N 820 390 820 420 {lab=rs_su[7:1],s_su}
C {lab_pin.sym} 820 420 0 1 {name=l28 sig_type=std_logic lab=rs_su[7:1],s_su}
N 800 360 780 360 {lab=vss}
C {lab_pin.sym} 780 360 0 0 {name=l29 sig_type=std_logic lab=vss}
T {8 units, 0.3 V at 0.5 uA} 665 250 0 0 0.2 0.2 {}

C {sky130_fd_pr/pfet_01v8_lvt.sym} 800 600 0 0 {name=MB_su L=5 W=18 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
N 780 600 750 600 {lab=vg}
N 750 600 750 480 {lab=vg}
N 820 570 820 540 {lab=s_su}
C {lab_pin.sym} 820 540 0 1 {name=l30 sig_type=std_logic lab=s_su}
N 820 600 820 570 {lab=s_su}
N 820 630 820 660 {lab=ib_su}
T {0.5 uA copy,
half the width} 830 640 0 0 0.2 0.2 {}

C {sky130_fd_pr/res_high_po.sym} -260 -180 2 1 {name=RZ1 W=1 L=57.1 mult=1 model=res_high_po spiceprefix=X}
N -260 -150 -260 -120 {lab=vg}
N -280 -180 -300 -180 {lab=vss}
C {lab_pin.sym} -300 -180 0 0 {name=l31 sig_type=std_logic lab=vss}
N -260 -210 -260 -250 {lab=rz_1}
C {lab_wire.sym} -260 -230 0 0 {name=l32 sig_type=std_logic lab=rz_1}
T {RZ in two units, puts the
zero near the loop's second
pole at ss_cold with CH} -150 -260 0 0 0.2 0.2 {}

C {sky130_fd_pr/res_high_po.sym} -260 -280 2 1 {name=RZ2 W=1 L=57.1 mult=1 model=res_high_po spiceprefix=X}
N -280 -280 -300 -280 {lab=vss}
C {lab_pin.sym} -300 -280 0 0 {name=l33 sig_type=std_logic lab=vss}
N -260 -310 -260 -350 {lab=vz}
C {lab_wire.sym} -260 -330 0 0 {name=l34 sig_type=std_logic lab=vz}

C {sky130_fd_pr/cap_mim_m3_1.sym} -260 -380 2 1 {name=CH[14:1] W=35 L=35 MF=1 model=cap_mim_m3_1 spiceprefix=X}
N -260 -410 -260 -440 {lab=vdd}
T {14 x 2.5 pF to VDD, holds VG
in calibration. It follows the
amplifier's gm, which puts the
loop's crossing near 58 kHz} -150 -400 0 0 0.2 0.2 {}

C {capa.sym} -360 -60 0 0 {name=CW_vg m=1 value=50f}
N -360 -120 -360 -90 {lab=vg}
N -360 -30 -360 760 {lab=vss}
T {wire load estimate,
VG to amplifier,
switch and start-up} -350 0 0 0 0.2 0.2 {}
