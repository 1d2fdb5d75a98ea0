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
C {iopin.sym} -400 -200 0 0 {name=p6 lab=vref}
C {iopin.sym} -400 -160 0 0 {name=p7 lab=ib_amp}
C {iopin.sym} -400 -120 0 0 {name=p8 lab=ib_dac}
C {iopin.sym} -400 -80 0 0 {name=p9 lab=ib_cal}
C {iopin.sym} -400 -40 0 0 {name=p10 lab=ib_su}
C {sky130_fd_pr/res_high_po.sym} 0 0 0 0 {name=RS1_1 W=2.85 L=163.1 mult=1 model=res_high_po spiceprefix=X}
C {lab_pin.sym} 0 -30 0 0 {name=l1 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 0 30 0 0 {name=l2 sig_type=std_logic lab=rs1__1}
C {lab_pin.sym} -20 0 0 0 {name=l3 sig_type=std_logic lab=vss}
T {RS = 75 kohm, 0.3 V at 4 uA} 30 40 0 0 0.15 0.15 {}
C {sky130_fd_pr/res_high_po.sym} 160 0 0 0 {name=RS1_2 W=2.85 L=163.1 mult=1 model=res_high_po spiceprefix=X}
C {lab_pin.sym} 160 -30 0 0 {name=l4 sig_type=std_logic lab=rs1__1}
C {lab_pin.sym} 160 30 0 0 {name=l5 sig_type=std_logic lab=rs1__2}
C {lab_pin.sym} 140 0 0 0 {name=l6 sig_type=std_logic lab=vss}
T {series unit} 190 40 0 0 0.15 0.15 {}
C {sky130_fd_pr/res_high_po.sym} 320 0 0 0 {name=RS1_3 W=2.85 L=163.1 mult=1 model=res_high_po spiceprefix=X}
C {lab_pin.sym} 320 -30 0 0 {name=l7 sig_type=std_logic lab=rs1__2}
C {lab_pin.sym} 320 30 0 0 {name=l8 sig_type=std_logic lab=rs1__3}
C {lab_pin.sym} 300 0 0 0 {name=l9 sig_type=std_logic lab=vss}
T {series unit} 350 40 0 0 0.15 0.15 {}
C {sky130_fd_pr/res_high_po.sym} 480 0 0 0 {name=RS1_4 W=2.85 L=163.1 mult=1 model=res_high_po spiceprefix=X}
C {lab_pin.sym} 480 -30 0 0 {name=l10 sig_type=std_logic lab=rs1__3}
C {lab_pin.sym} 480 30 0 0 {name=l11 sig_type=std_logic lab=s1}
C {lab_pin.sym} 460 0 0 0 {name=l12 sig_type=std_logic lab=vss}
T {series unit} 510 40 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 640 0 0 0 {name=MP1 L=10 W=288 nf=16 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 660 30 0 0 {name=l13 sig_type=std_logic lab=a}
C {lab_pin.sym} 620 0 0 0 {name=l14 sig_type=std_logic lab=vg}
C {lab_pin.sym} 660 -30 0 0 {name=l15 sig_type=std_logic lab=s1}
C {lab_pin.sym} 660 0 0 0 {name=l16 sig_type=std_logic lab=s1}
T {2880 um2 with RS for 0.1 % against MP2} 670 40 0 0 0.15 0.15 {}
C {sky130_fd_pr/res_high_po.sym} 800 0 0 0 {name=RS2_1 W=2.85 L=163.1 mult=1 model=res_high_po spiceprefix=X}
C {lab_pin.sym} 800 -30 0 0 {name=l17 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 800 30 0 0 {name=l18 sig_type=std_logic lab=rs2__1}
C {lab_pin.sym} 780 0 0 0 {name=l19 sig_type=std_logic lab=vss}
T {RS = 75 kohm, 0.3 V at 4 uA} 830 40 0 0 0.15 0.15 {}
C {sky130_fd_pr/res_high_po.sym} 960 0 0 0 {name=RS2_2 W=2.85 L=163.1 mult=1 model=res_high_po spiceprefix=X}
C {lab_pin.sym} 960 -30 0 0 {name=l20 sig_type=std_logic lab=rs2__1}
C {lab_pin.sym} 960 30 0 0 {name=l21 sig_type=std_logic lab=rs2__2}
C {lab_pin.sym} 940 0 0 0 {name=l22 sig_type=std_logic lab=vss}
T {series unit} 990 40 0 0 0.15 0.15 {}
C {sky130_fd_pr/res_high_po.sym} 1120 0 0 0 {name=RS2_3 W=2.85 L=163.1 mult=1 model=res_high_po spiceprefix=X}
C {lab_pin.sym} 1120 -30 0 0 {name=l23 sig_type=std_logic lab=rs2__2}
C {lab_pin.sym} 1120 30 0 0 {name=l24 sig_type=std_logic lab=rs2__3}
C {lab_pin.sym} 1100 0 0 0 {name=l25 sig_type=std_logic lab=vss}
T {series unit} 1150 40 0 0 0.15 0.15 {}
C {sky130_fd_pr/res_high_po.sym} 1280 0 0 0 {name=RS2_4 W=2.85 L=163.1 mult=1 model=res_high_po spiceprefix=X}
C {lab_pin.sym} 1280 -30 0 0 {name=l26 sig_type=std_logic lab=rs2__3}
C {lab_pin.sym} 1280 30 0 0 {name=l27 sig_type=std_logic lab=s2}
C {lab_pin.sym} 1260 0 0 0 {name=l28 sig_type=std_logic lab=vss}
T {series unit} 1310 40 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1440 0 0 0 {name=MP2 L=10 W=288 nf=16 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1460 30 0 0 {name=l29 sig_type=std_logic lab=b}
C {lab_pin.sym} 1420 0 0 0 {name=l30 sig_type=std_logic lab=vg}
C {lab_pin.sym} 1460 -30 0 0 {name=l31 sig_type=std_logic lab=s2}
C {lab_pin.sym} 1460 0 0 0 {name=l32 sig_type=std_logic lab=s2}
T {same as MP1} 1470 40 0 0 0.15 0.15 {}
C {sky130_fd_pr/res_high_po.sym} 1600 0 0 0 {name=RS3_1 W=2.85 L=163.1 mult=1 model=res_high_po spiceprefix=X}
C {lab_pin.sym} 1600 -30 0 0 {name=l33 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1600 30 0 0 {name=l34 sig_type=std_logic lab=rs3__1}
C {lab_pin.sym} 1580 0 0 0 {name=l35 sig_type=std_logic lab=vss}
T {RS = 75 kohm, 0.3 V at 4 uA} 1630 40 0 0 0.15 0.15 {}
C {sky130_fd_pr/res_high_po.sym} 1760 0 0 0 {name=RS3_2 W=2.85 L=163.1 mult=1 model=res_high_po spiceprefix=X}
C {lab_pin.sym} 1760 -30 0 0 {name=l36 sig_type=std_logic lab=rs3__1}
C {lab_pin.sym} 1760 30 0 0 {name=l37 sig_type=std_logic lab=rs3__2}
C {lab_pin.sym} 1740 0 0 0 {name=l38 sig_type=std_logic lab=vss}
T {series unit} 1790 40 0 0 0.15 0.15 {}
C {sky130_fd_pr/res_high_po.sym} 1920 0 0 0 {name=RS3_3 W=2.85 L=163.1 mult=1 model=res_high_po spiceprefix=X}
C {lab_pin.sym} 1920 -30 0 0 {name=l39 sig_type=std_logic lab=rs3__2}
C {lab_pin.sym} 1920 30 0 0 {name=l40 sig_type=std_logic lab=rs3__3}
C {lab_pin.sym} 1900 0 0 0 {name=l41 sig_type=std_logic lab=vss}
T {series unit} 1950 40 0 0 0.15 0.15 {}
C {sky130_fd_pr/res_high_po.sym} 2080 0 0 0 {name=RS3_4 W=2.85 L=163.1 mult=1 model=res_high_po spiceprefix=X}
C {lab_pin.sym} 2080 -30 0 0 {name=l42 sig_type=std_logic lab=rs3__3}
C {lab_pin.sym} 2080 30 0 0 {name=l43 sig_type=std_logic lab=s3}
C {lab_pin.sym} 2060 0 0 0 {name=l44 sig_type=std_logic lab=vss}
T {series unit} 2110 40 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2240 0 0 0 {name=MP3 L=10 W=288 nf=16 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 2260 30 0 0 {name=l45 sig_type=std_logic lab=d3}
C {lab_pin.sym} 2220 0 0 0 {name=l46 sig_type=std_logic lab=vg}
C {lab_pin.sym} 2260 -30 0 0 {name=l47 sig_type=std_logic lab=s3}
C {lab_pin.sym} 2260 0 0 0 {name=l48 sig_type=std_logic lab=s3}
T {same as MP1, MP3 to MP1 within 0.15 %} 2270 40 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2400 0 0 0 {name=MC3 L=1 W=40 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 2420 30 0 0 {name=l49 sig_type=std_logic lab=vref}
C {lab_pin.sym} 2380 0 0 0 {name=l50 sig_type=std_logic lab=ncas}
C {lab_pin.sym} 2420 -30 0 0 {name=l51 sig_type=std_logic lab=d3}
C {lab_pin.sym} 2420 0 0 0 {name=l52 sig_type=std_logic lab=d3}
T {cascode, small gate so the bias stack can be weak} 2430 40 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 2560 0 0 0 {name=MCF L=8 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2580 -30 0 0 {name=l53 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2540 0 0 0 {name=l54 sig_type=std_logic lab=vg}
C {lab_pin.sym} 2580 30 0 0 {name=l55 sig_type=std_logic lab=ncas}
C {lab_pin.sym} 2580 0 0 0 {name=l56 sig_type=std_logic lab=vss}
T {follower, ncas about VG / 2 keeps MP3 and MC3 saturated} 2590 40 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 2720 0 0 0 {name=MCD L=8 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2740 -30 0 0 {name=l57 sig_type=std_logic lab=ncas}
C {lab_pin.sym} 2700 0 0 0 {name=l58 sig_type=std_logic lab=ncas}
C {lab_pin.sym} 2740 30 0 0 {name=l59 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2740 0 0 0 {name=l60 sig_type=std_logic lab=vss}
T {diode of the stack, tens of nA} 2750 40 0 0 0.15 0.15 {}
C {sky130_fd_pr/res_high_po.sym} 2880 0 0 0 {name=RS_amp_1 W=0.69 L=157.9 mult=1 model=res_high_po spiceprefix=X}
C {lab_pin.sym} 2880 -30 0 0 {name=l61 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2880 30 0 0 {name=l62 sig_type=std_logic lab=rs_amp__1}
C {lab_pin.sym} 2860 0 0 0 {name=l63 sig_type=std_logic lab=vss}
T {RS scaled with the current, 0.3 V} 2910 40 0 0 0.15 0.15 {}
C {sky130_fd_pr/res_high_po.sym} 0 200 0 0 {name=RS_amp_2 W=0.69 L=157.9 mult=1 model=res_high_po spiceprefix=X}
C {lab_pin.sym} 0 170 0 0 {name=l64 sig_type=std_logic lab=rs_amp__1}
C {lab_pin.sym} 0 230 0 0 {name=l65 sig_type=std_logic lab=rs_amp__2}
C {lab_pin.sym} -20 200 0 0 {name=l66 sig_type=std_logic lab=vss}
T {series unit} 30 240 0 0 0.15 0.15 {}
C {sky130_fd_pr/res_high_po.sym} 160 200 0 0 {name=RS_amp_3 W=0.69 L=157.9 mult=1 model=res_high_po spiceprefix=X}
C {lab_pin.sym} 160 170 0 0 {name=l67 sig_type=std_logic lab=rs_amp__2}
C {lab_pin.sym} 160 230 0 0 {name=l68 sig_type=std_logic lab=rs_amp__3}
C {lab_pin.sym} 140 200 0 0 {name=l69 sig_type=std_logic lab=vss}
T {series unit} 190 240 0 0 0.15 0.15 {}
C {sky130_fd_pr/res_high_po.sym} 320 200 0 0 {name=RS_amp_4 W=0.69 L=157.9 mult=1 model=res_high_po spiceprefix=X}
C {lab_pin.sym} 320 170 0 0 {name=l70 sig_type=std_logic lab=rs_amp__3}
C {lab_pin.sym} 320 230 0 0 {name=l71 sig_type=std_logic lab=s_amp}
C {lab_pin.sym} 300 200 0 0 {name=l72 sig_type=std_logic lab=vss}
T {series unit} 350 240 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 480 200 0 0 {name=MB_amp L=5 W=36 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 500 230 0 0 {name=l73 sig_type=std_logic lab=ib_amp}
C {lab_pin.sym} 460 200 0 0 {name=l74 sig_type=std_logic lab=vg}
C {lab_pin.sym} 500 170 0 0 {name=l75 sig_type=std_logic lab=s_amp}
C {lab_pin.sym} 500 200 0 0 {name=l76 sig_type=std_logic lab=s_amp}
T {copy of 1 uA, W/L a quarter of MP1} 510 240 0 0 0.15 0.15 {}
C {sky130_fd_pr/res_high_po.sym} 640 200 0 0 {name=RS_dac_1 W=0.69 L=157.9 mult=1 model=res_high_po spiceprefix=X}
C {lab_pin.sym} 640 170 0 0 {name=l77 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 640 230 0 0 {name=l78 sig_type=std_logic lab=rs_dac__1}
C {lab_pin.sym} 620 200 0 0 {name=l79 sig_type=std_logic lab=vss}
T {RS scaled with the current, 0.3 V} 670 240 0 0 0.15 0.15 {}
C {sky130_fd_pr/res_high_po.sym} 800 200 0 0 {name=RS_dac_2 W=0.69 L=157.9 mult=1 model=res_high_po spiceprefix=X}
C {lab_pin.sym} 800 170 0 0 {name=l80 sig_type=std_logic lab=rs_dac__1}
C {lab_pin.sym} 800 230 0 0 {name=l81 sig_type=std_logic lab=rs_dac__2}
C {lab_pin.sym} 780 200 0 0 {name=l82 sig_type=std_logic lab=vss}
T {series unit} 830 240 0 0 0.15 0.15 {}
C {sky130_fd_pr/res_high_po.sym} 960 200 0 0 {name=RS_dac_3 W=0.69 L=157.9 mult=1 model=res_high_po spiceprefix=X}
C {lab_pin.sym} 960 170 0 0 {name=l83 sig_type=std_logic lab=rs_dac__2}
C {lab_pin.sym} 960 230 0 0 {name=l84 sig_type=std_logic lab=rs_dac__3}
C {lab_pin.sym} 940 200 0 0 {name=l85 sig_type=std_logic lab=vss}
T {series unit} 990 240 0 0 0.15 0.15 {}
C {sky130_fd_pr/res_high_po.sym} 1120 200 0 0 {name=RS_dac_4 W=0.69 L=157.9 mult=1 model=res_high_po spiceprefix=X}
C {lab_pin.sym} 1120 170 0 0 {name=l86 sig_type=std_logic lab=rs_dac__3}
C {lab_pin.sym} 1120 230 0 0 {name=l87 sig_type=std_logic lab=s_dac}
C {lab_pin.sym} 1100 200 0 0 {name=l88 sig_type=std_logic lab=vss}
T {series unit} 1150 240 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1280 200 0 0 {name=MB_dac L=5 W=36 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1300 230 0 0 {name=l89 sig_type=std_logic lab=ib_dac}
C {lab_pin.sym} 1260 200 0 0 {name=l90 sig_type=std_logic lab=vg}
C {lab_pin.sym} 1300 170 0 0 {name=l91 sig_type=std_logic lab=s_dac}
C {lab_pin.sym} 1300 200 0 0 {name=l92 sig_type=std_logic lab=s_dac}
T {copy of 1 uA} 1310 240 0 0 0.15 0.15 {}
C {sky130_fd_pr/res_high_po.sym} 1440 200 0 0 {name=RS_cal_1 W=0.69 L=157.9 mult=1 model=res_high_po spiceprefix=X}
C {lab_pin.sym} 1440 170 0 0 {name=l93 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1440 230 0 0 {name=l94 sig_type=std_logic lab=rs_cal__1}
C {lab_pin.sym} 1420 200 0 0 {name=l95 sig_type=std_logic lab=vss}
T {RS scaled with the current, 0.3 V} 1470 240 0 0 0.15 0.15 {}
C {sky130_fd_pr/res_high_po.sym} 1600 200 0 0 {name=RS_cal_2 W=0.69 L=157.9 mult=1 model=res_high_po spiceprefix=X}
C {lab_pin.sym} 1600 170 0 0 {name=l96 sig_type=std_logic lab=rs_cal__1}
C {lab_pin.sym} 1600 230 0 0 {name=l97 sig_type=std_logic lab=rs_cal__2}
C {lab_pin.sym} 1580 200 0 0 {name=l98 sig_type=std_logic lab=vss}
T {series unit} 1630 240 0 0 0.15 0.15 {}
C {sky130_fd_pr/res_high_po.sym} 1760 200 0 0 {name=RS_cal_3 W=0.69 L=157.9 mult=1 model=res_high_po spiceprefix=X}
C {lab_pin.sym} 1760 170 0 0 {name=l99 sig_type=std_logic lab=rs_cal__2}
C {lab_pin.sym} 1760 230 0 0 {name=l100 sig_type=std_logic lab=rs_cal__3}
C {lab_pin.sym} 1740 200 0 0 {name=l101 sig_type=std_logic lab=vss}
T {series unit} 1790 240 0 0 0.15 0.15 {}
C {sky130_fd_pr/res_high_po.sym} 1920 200 0 0 {name=RS_cal_4 W=0.69 L=157.9 mult=1 model=res_high_po spiceprefix=X}
C {lab_pin.sym} 1920 170 0 0 {name=l102 sig_type=std_logic lab=rs_cal__3}
C {lab_pin.sym} 1920 230 0 0 {name=l103 sig_type=std_logic lab=s_cal}
C {lab_pin.sym} 1900 200 0 0 {name=l104 sig_type=std_logic lab=vss}
T {series unit} 1950 240 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2080 200 0 0 {name=MB_cal L=5 W=36 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 2100 230 0 0 {name=l105 sig_type=std_logic lab=ib_cal}
C {lab_pin.sym} 2060 200 0 0 {name=l106 sig_type=std_logic lab=vg}
C {lab_pin.sym} 2100 170 0 0 {name=l107 sig_type=std_logic lab=s_cal}
C {lab_pin.sym} 2100 200 0 0 {name=l108 sig_type=std_logic lab=s_cal}
T {copy of 1 uA} 2110 240 0 0 0.15 0.15 {}
C {sky130_fd_pr/res_high_po.sym} 2240 200 0 0 {name=RS_su_1 W=0.69 L=157.9 mult=1 model=res_high_po spiceprefix=X}
C {lab_pin.sym} 2240 170 0 0 {name=l109 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2240 230 0 0 {name=l110 sig_type=std_logic lab=rs_su__1}
C {lab_pin.sym} 2220 200 0 0 {name=l111 sig_type=std_logic lab=vss}
T {RS scaled with the current, 0.3 V} 2270 240 0 0 0.15 0.15 {}
C {sky130_fd_pr/res_high_po.sym} 2400 200 0 0 {name=RS_su_2 W=0.69 L=157.9 mult=1 model=res_high_po spiceprefix=X}
C {lab_pin.sym} 2400 170 0 0 {name=l112 sig_type=std_logic lab=rs_su__1}
C {lab_pin.sym} 2400 230 0 0 {name=l113 sig_type=std_logic lab=rs_su__2}
C {lab_pin.sym} 2380 200 0 0 {name=l114 sig_type=std_logic lab=vss}
T {series unit} 2430 240 0 0 0.15 0.15 {}
C {sky130_fd_pr/res_high_po.sym} 2560 200 0 0 {name=RS_su_3 W=0.69 L=157.9 mult=1 model=res_high_po spiceprefix=X}
C {lab_pin.sym} 2560 170 0 0 {name=l115 sig_type=std_logic lab=rs_su__2}
C {lab_pin.sym} 2560 230 0 0 {name=l116 sig_type=std_logic lab=rs_su__3}
C {lab_pin.sym} 2540 200 0 0 {name=l117 sig_type=std_logic lab=vss}
T {series unit} 2590 240 0 0 0.15 0.15 {}
C {sky130_fd_pr/res_high_po.sym} 2720 200 0 0 {name=RS_su_4 W=0.69 L=157.9 mult=1 model=res_high_po spiceprefix=X}
C {lab_pin.sym} 2720 170 0 0 {name=l118 sig_type=std_logic lab=rs_su__3}
C {lab_pin.sym} 2720 230 0 0 {name=l119 sig_type=std_logic lab=rs_su__4}
C {lab_pin.sym} 2700 200 0 0 {name=l120 sig_type=std_logic lab=vss}
T {series unit} 2750 240 0 0 0.15 0.15 {}
C {sky130_fd_pr/res_high_po.sym} 2880 200 0 0 {name=RS_su_5 W=0.69 L=157.9 mult=1 model=res_high_po spiceprefix=X}
C {lab_pin.sym} 2880 170 0 0 {name=l121 sig_type=std_logic lab=rs_su__4}
C {lab_pin.sym} 2880 230 0 0 {name=l122 sig_type=std_logic lab=rs_su__5}
C {lab_pin.sym} 2860 200 0 0 {name=l123 sig_type=std_logic lab=vss}
T {series unit} 2910 240 0 0 0.15 0.15 {}
C {sky130_fd_pr/res_high_po.sym} 0 400 0 0 {name=RS_su_6 W=0.69 L=157.9 mult=1 model=res_high_po spiceprefix=X}
C {lab_pin.sym} 0 370 0 0 {name=l124 sig_type=std_logic lab=rs_su__5}
C {lab_pin.sym} 0 430 0 0 {name=l125 sig_type=std_logic lab=rs_su__6}
C {lab_pin.sym} -20 400 0 0 {name=l126 sig_type=std_logic lab=vss}
T {series unit} 30 440 0 0 0.15 0.15 {}
C {sky130_fd_pr/res_high_po.sym} 160 400 0 0 {name=RS_su_7 W=0.69 L=157.9 mult=1 model=res_high_po spiceprefix=X}
C {lab_pin.sym} 160 370 0 0 {name=l127 sig_type=std_logic lab=rs_su__6}
C {lab_pin.sym} 160 430 0 0 {name=l128 sig_type=std_logic lab=rs_su__7}
C {lab_pin.sym} 140 400 0 0 {name=l129 sig_type=std_logic lab=vss}
T {series unit} 190 440 0 0 0.15 0.15 {}
C {sky130_fd_pr/res_high_po.sym} 320 400 0 0 {name=RS_su_8 W=0.69 L=157.9 mult=1 model=res_high_po spiceprefix=X}
C {lab_pin.sym} 320 370 0 0 {name=l130 sig_type=std_logic lab=rs_su__7}
C {lab_pin.sym} 320 430 0 0 {name=l131 sig_type=std_logic lab=s_su}
C {lab_pin.sym} 300 400 0 0 {name=l132 sig_type=std_logic lab=vss}
T {series unit} 350 440 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 480 400 0 0 {name=MB_su L=5 W=18 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 500 430 0 0 {name=l133 sig_type=std_logic lab=ib_su}
C {lab_pin.sym} 460 400 0 0 {name=l134 sig_type=std_logic lab=vg}
C {lab_pin.sym} 500 370 0 0 {name=l135 sig_type=std_logic lab=s_su}
C {lab_pin.sym} 500 400 0 0 {name=l136 sig_type=std_logic lab=s_su}
T {copy of 0.5 uA} 510 440 0 0 0.15 0.15 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 640 400 0 0 {name=CH1 W=35 L=35 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {lab_pin.sym} 640 370 0 0 {name=l137 sig_type=std_logic lab=vg}
C {lab_pin.sym} 640 430 0 0 {name=l138 sig_type=std_logic lab=vdd}
T {CH = 4 x 2.5 pF, holds VG in calibration} 670 440 0 0 0.15 0.15 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 800 400 0 0 {name=CH2 W=35 L=35 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {lab_pin.sym} 800 370 0 0 {name=l139 sig_type=std_logic lab=vg}
C {lab_pin.sym} 800 430 0 0 {name=l140 sig_type=std_logic lab=vdd}
T {part of CH} 830 440 0 0 0.15 0.15 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 960 400 0 0 {name=CH3 W=35 L=35 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {lab_pin.sym} 960 370 0 0 {name=l141 sig_type=std_logic lab=vg}
C {lab_pin.sym} 960 430 0 0 {name=l142 sig_type=std_logic lab=vdd}
T {part of CH} 990 440 0 0 0.15 0.15 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1120 400 0 0 {name=CH4 W=35 L=35 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {lab_pin.sym} 1120 370 0 0 {name=l143 sig_type=std_logic lab=vg}
C {lab_pin.sym} 1120 430 0 0 {name=l144 sig_type=std_logic lab=vdd}
T {part of CH} 1150 440 0 0 0.15 0.15 {}
C {capa.sym} 1280 400 0 0 {name=CW_vg m=1 value=50f footprint=1206 device="wire load"}
C {lab_pin.sym} 1280 370 0 0 {name=l145 sig_type=std_logic lab=vg}
C {lab_pin.sym} 1280 430 0 0 {name=l146 sig_type=std_logic lab=vss}
T {wire load estimate, VG to amplifier, switch and start-up} 1310 440 0 0 0.15 0.15 {}
C {capa.sym} 1440 400 0 0 {name=CW_a m=1 value=20f footprint=1206 device="wire load"}
C {lab_pin.sym} 1440 370 0 0 {name=l147 sig_type=std_logic lab=a}
C {lab_pin.sym} 1440 430 0 0 {name=l148 sig_type=std_logic lab=vss}
T {wire load estimate} 1470 440 0 0 0.15 0.15 {}
C {capa.sym} 1600 400 0 0 {name=CW_b m=1 value=20f footprint=1206 device="wire load"}
C {lab_pin.sym} 1600 370 0 0 {name=l149 sig_type=std_logic lab=b}
C {lab_pin.sym} 1600 430 0 0 {name=l150 sig_type=std_logic lab=vss}
T {wire load estimate} 1630 440 0 0 0.15 0.15 {}
