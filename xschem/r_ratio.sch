v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -400 -400 0 0 {name=p1 lab=a}
C {iopin.sym} -400 -360 0 0 {name=p2 lab=b}
C {iopin.sym} -400 -320 0 0 {name=p3 lab=c}
C {iopin.sym} -400 -280 0 0 {name=p4 lab=vref}
C {iopin.sym} -400 -240 0 0 {name=p5 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 0 0 0 0 {name=R1_1 W=2 L=54.43 mult=1 model=res_high_po spiceprefix=X}
C {lab_pin.sym} 0 -30 0 0 {name=l1 sig_type=std_logic lab=b}
C {lab_pin.sym} 0 30 0 0 {name=l2 sig_type=std_logic lab=r1__1}
C {lab_pin.sym} -20 0 0 0 {name=l3 sig_type=std_logic lab=vss}
T {R1 = 4 units of 9.04 kohm, sets the PTAT current} 30 40 0 0 0.15 0.15 {}
C {sky130_fd_pr/res_high_po.sym} 160 0 0 0 {name=R1_2 W=2 L=54.43 mult=1 model=res_high_po spiceprefix=X}
C {lab_pin.sym} 160 -30 0 0 {name=l4 sig_type=std_logic lab=r1__1}
C {lab_pin.sym} 160 30 0 0 {name=l5 sig_type=std_logic lab=r1__2}
C {lab_pin.sym} 140 0 0 0 {name=l6 sig_type=std_logic lab=vss}
T {series unit} 190 40 0 0 0.15 0.15 {}
C {sky130_fd_pr/res_high_po.sym} 320 0 0 0 {name=R1_3 W=2 L=54.43 mult=1 model=res_high_po spiceprefix=X}
C {lab_pin.sym} 320 -30 0 0 {name=l7 sig_type=std_logic lab=r1__2}
C {lab_pin.sym} 320 30 0 0 {name=l8 sig_type=std_logic lab=r1__3}
C {lab_pin.sym} 300 0 0 0 {name=l9 sig_type=std_logic lab=vss}
T {series unit} 350 40 0 0 0.15 0.15 {}
C {sky130_fd_pr/res_high_po.sym} 480 0 0 0 {name=R1_4 W=2 L=54.43 mult=1 model=res_high_po spiceprefix=X}
C {lab_pin.sym} 480 -30 0 0 {name=l10 sig_type=std_logic lab=r1__3}
C {lab_pin.sym} 480 30 0 0 {name=l11 sig_type=std_logic lab=c}
C {lab_pin.sym} 460 0 0 0 {name=l12 sig_type=std_logic lab=vss}
T {series unit} 510 40 0 0 0.15 0.15 {}
C {sky130_fd_pr/res_high_po.sym} 640 0 0 0 {name=R2A_1 W=2 L=54.43 mult=1 model=res_high_po spiceprefix=X}
C {lab_pin.sym} 640 -30 0 0 {name=l13 sig_type=std_logic lab=a}
C {lab_pin.sym} 640 30 0 0 {name=l14 sig_type=std_logic lab=r2a__1}
C {lab_pin.sym} 620 0 0 0 {name=l15 sig_type=std_logic lab=vss}
T {R2 = 10 R1 for the best TC of the sum} 670 40 0 0 0.15 0.15 {}
C {sky130_fd_pr/res_high_po.sym} 800 0 0 0 {name=R2A_2 W=2 L=54.43 mult=1 model=res_high_po spiceprefix=X}
C {lab_pin.sym} 800 -30 0 0 {name=l16 sig_type=std_logic lab=r2a__1}
C {lab_pin.sym} 800 30 0 0 {name=l17 sig_type=std_logic lab=r2a__2}
C {lab_pin.sym} 780 0 0 0 {name=l18 sig_type=std_logic lab=vss}
T {series unit} 830 40 0 0 0.15 0.15 {}
C {sky130_fd_pr/res_high_po.sym} 960 0 0 0 {name=R2A_3 W=2 L=54.43 mult=1 model=res_high_po spiceprefix=X}
C {lab_pin.sym} 960 -30 0 0 {name=l19 sig_type=std_logic lab=r2a__2}
C {lab_pin.sym} 960 30 0 0 {name=l20 sig_type=std_logic lab=r2a__3}
C {lab_pin.sym} 940 0 0 0 {name=l21 sig_type=std_logic lab=vss}
T {series unit} 990 40 0 0 0.15 0.15 {}
C {sky130_fd_pr/res_high_po.sym} 1120 0 0 0 {name=R2A_4 W=2 L=54.43 mult=1 model=res_high_po spiceprefix=X}
C {lab_pin.sym} 1120 -30 0 0 {name=l22 sig_type=std_logic lab=r2a__3}
C {lab_pin.sym} 1120 30 0 0 {name=l23 sig_type=std_logic lab=r2a__4}
C {lab_pin.sym} 1100 0 0 0 {name=l24 sig_type=std_logic lab=vss}
T {series unit} 1150 40 0 0 0.15 0.15 {}
C {sky130_fd_pr/res_high_po.sym} 1280 0 0 0 {name=R2A_5 W=2 L=54.43 mult=1 model=res_high_po spiceprefix=X}
C {lab_pin.sym} 1280 -30 0 0 {name=l25 sig_type=std_logic lab=r2a__4}
C {lab_pin.sym} 1280 30 0 0 {name=l26 sig_type=std_logic lab=r2a__5}
C {lab_pin.sym} 1260 0 0 0 {name=l27 sig_type=std_logic lab=vss}
T {series unit} 1310 40 0 0 0.15 0.15 {}
C {sky130_fd_pr/res_high_po.sym} 1440 0 0 0 {name=R2A_6 W=2 L=54.43 mult=1 model=res_high_po spiceprefix=X}
C {lab_pin.sym} 1440 -30 0 0 {name=l28 sig_type=std_logic lab=r2a__5}
C {lab_pin.sym} 1440 30 0 0 {name=l29 sig_type=std_logic lab=r2a__6}
C {lab_pin.sym} 1420 0 0 0 {name=l30 sig_type=std_logic lab=vss}
T {series unit} 1470 40 0 0 0.15 0.15 {}
C {sky130_fd_pr/res_high_po.sym} 1600 0 0 0 {name=R2A_7 W=2 L=54.43 mult=1 model=res_high_po spiceprefix=X}
C {lab_pin.sym} 1600 -30 0 0 {name=l31 sig_type=std_logic lab=r2a__6}
C {lab_pin.sym} 1600 30 0 0 {name=l32 sig_type=std_logic lab=r2a__7}
C {lab_pin.sym} 1580 0 0 0 {name=l33 sig_type=std_logic lab=vss}
T {series unit} 1630 40 0 0 0.15 0.15 {}
C {sky130_fd_pr/res_high_po.sym} 1760 0 0 0 {name=R2A_8 W=2 L=54.43 mult=1 model=res_high_po spiceprefix=X}
C {lab_pin.sym} 1760 -30 0 0 {name=l34 sig_type=std_logic lab=r2a__7}
C {lab_pin.sym} 1760 30 0 0 {name=l35 sig_type=std_logic lab=r2a__8}
C {lab_pin.sym} 1740 0 0 0 {name=l36 sig_type=std_logic lab=vss}
T {series unit} 1790 40 0 0 0.15 0.15 {}
C {sky130_fd_pr/res_high_po.sym} 1920 0 0 0 {name=R2A_9 W=2 L=54.43 mult=1 model=res_high_po spiceprefix=X}
C {lab_pin.sym} 1920 -30 0 0 {name=l37 sig_type=std_logic lab=r2a__8}
C {lab_pin.sym} 1920 30 0 0 {name=l38 sig_type=std_logic lab=r2a__9}
C {lab_pin.sym} 1900 0 0 0 {name=l39 sig_type=std_logic lab=vss}
T {series unit} 1950 40 0 0 0.15 0.15 {}
C {sky130_fd_pr/res_high_po.sym} 2080 0 0 0 {name=R2A_10 W=2 L=54.43 mult=1 model=res_high_po spiceprefix=X}
C {lab_pin.sym} 2080 -30 0 0 {name=l40 sig_type=std_logic lab=r2a__9}
C {lab_pin.sym} 2080 30 0 0 {name=l41 sig_type=std_logic lab=r2a__10}
C {lab_pin.sym} 2060 0 0 0 {name=l42 sig_type=std_logic lab=vss}
T {series unit} 2110 40 0 0 0.15 0.15 {}
C {sky130_fd_pr/res_high_po.sym} 2240 0 0 0 {name=R2A_11 W=2 L=54.43 mult=1 model=res_high_po spiceprefix=X}
C {lab_pin.sym} 2240 -30 0 0 {name=l43 sig_type=std_logic lab=r2a__10}
C {lab_pin.sym} 2240 30 0 0 {name=l44 sig_type=std_logic lab=r2a__11}
C {lab_pin.sym} 2220 0 0 0 {name=l45 sig_type=std_logic lab=vss}
T {series unit} 2270 40 0 0 0.15 0.15 {}
C {sky130_fd_pr/res_high_po.sym} 2400 0 0 0 {name=R2A_12 W=2 L=54.43 mult=1 model=res_high_po spiceprefix=X}
C {lab_pin.sym} 2400 -30 0 0 {name=l46 sig_type=std_logic lab=r2a__11}
C {lab_pin.sym} 2400 30 0 0 {name=l47 sig_type=std_logic lab=r2a__12}
C {lab_pin.sym} 2380 0 0 0 {name=l48 sig_type=std_logic lab=vss}
T {series unit} 2430 40 0 0 0.15 0.15 {}
C {sky130_fd_pr/res_high_po.sym} 2560 0 0 0 {name=R2A_13 W=2 L=54.43 mult=1 model=res_high_po spiceprefix=X}
C {lab_pin.sym} 2560 -30 0 0 {name=l49 sig_type=std_logic lab=r2a__12}
C {lab_pin.sym} 2560 30 0 0 {name=l50 sig_type=std_logic lab=r2a__13}
C {lab_pin.sym} 2540 0 0 0 {name=l51 sig_type=std_logic lab=vss}
T {series unit} 2590 40 0 0 0.15 0.15 {}
C {sky130_fd_pr/res_high_po.sym} 2720 0 0 0 {name=R2A_14 W=2 L=54.43 mult=1 model=res_high_po spiceprefix=X}
C {lab_pin.sym} 2720 -30 0 0 {name=l52 sig_type=std_logic lab=r2a__13}
C {lab_pin.sym} 2720 30 0 0 {name=l53 sig_type=std_logic lab=r2a__14}
C {lab_pin.sym} 2700 0 0 0 {name=l54 sig_type=std_logic lab=vss}
T {series unit} 2750 40 0 0 0.15 0.15 {}
C {sky130_fd_pr/res_high_po.sym} 2880 0 0 0 {name=R2A_15 W=2 L=54.43 mult=1 model=res_high_po spiceprefix=X}
C {lab_pin.sym} 2880 -30 0 0 {name=l55 sig_type=std_logic lab=r2a__14}
C {lab_pin.sym} 2880 30 0 0 {name=l56 sig_type=std_logic lab=r2a__15}
C {lab_pin.sym} 2860 0 0 0 {name=l57 sig_type=std_logic lab=vss}
T {series unit} 2910 40 0 0 0.15 0.15 {}
C {sky130_fd_pr/res_high_po.sym} 0 200 0 0 {name=R2A_16 W=2 L=54.43 mult=1 model=res_high_po spiceprefix=X}
C {lab_pin.sym} 0 170 0 0 {name=l58 sig_type=std_logic lab=r2a__15}
C {lab_pin.sym} 0 230 0 0 {name=l59 sig_type=std_logic lab=r2a__16}
C {lab_pin.sym} -20 200 0 0 {name=l60 sig_type=std_logic lab=vss}
T {series unit} 30 240 0 0 0.15 0.15 {}
C {sky130_fd_pr/res_high_po.sym} 160 200 0 0 {name=R2A_17 W=2 L=54.43 mult=1 model=res_high_po spiceprefix=X}
C {lab_pin.sym} 160 170 0 0 {name=l61 sig_type=std_logic lab=r2a__16}
C {lab_pin.sym} 160 230 0 0 {name=l62 sig_type=std_logic lab=r2a__17}
C {lab_pin.sym} 140 200 0 0 {name=l63 sig_type=std_logic lab=vss}
T {series unit} 190 240 0 0 0.15 0.15 {}
C {sky130_fd_pr/res_high_po.sym} 320 200 0 0 {name=R2A_18 W=2 L=54.43 mult=1 model=res_high_po spiceprefix=X}
C {lab_pin.sym} 320 170 0 0 {name=l64 sig_type=std_logic lab=r2a__17}
C {lab_pin.sym} 320 230 0 0 {name=l65 sig_type=std_logic lab=r2a__18}
C {lab_pin.sym} 300 200 0 0 {name=l66 sig_type=std_logic lab=vss}
T {series unit} 350 240 0 0 0.15 0.15 {}
C {sky130_fd_pr/res_high_po.sym} 480 200 0 0 {name=R2A_19 W=2 L=54.43 mult=1 model=res_high_po spiceprefix=X}
C {lab_pin.sym} 480 170 0 0 {name=l67 sig_type=std_logic lab=r2a__18}
C {lab_pin.sym} 480 230 0 0 {name=l68 sig_type=std_logic lab=r2a__19}
C {lab_pin.sym} 460 200 0 0 {name=l69 sig_type=std_logic lab=vss}
T {series unit} 510 240 0 0 0.15 0.15 {}
C {sky130_fd_pr/res_high_po.sym} 640 200 0 0 {name=R2A_20 W=2 L=54.43 mult=1 model=res_high_po spiceprefix=X}
C {lab_pin.sym} 640 170 0 0 {name=l70 sig_type=std_logic lab=r2a__19}
C {lab_pin.sym} 640 230 0 0 {name=l71 sig_type=std_logic lab=r2a__20}
C {lab_pin.sym} 620 200 0 0 {name=l72 sig_type=std_logic lab=vss}
T {series unit} 670 240 0 0 0.15 0.15 {}
C {sky130_fd_pr/res_high_po.sym} 800 200 0 0 {name=R2A_21 W=2 L=54.43 mult=1 model=res_high_po spiceprefix=X}
C {lab_pin.sym} 800 170 0 0 {name=l73 sig_type=std_logic lab=r2a__20}
C {lab_pin.sym} 800 230 0 0 {name=l74 sig_type=std_logic lab=r2a__21}
C {lab_pin.sym} 780 200 0 0 {name=l75 sig_type=std_logic lab=vss}
T {series unit} 830 240 0 0 0.15 0.15 {}
C {sky130_fd_pr/res_high_po.sym} 960 200 0 0 {name=R2A_22 W=2 L=54.43 mult=1 model=res_high_po spiceprefix=X}
C {lab_pin.sym} 960 170 0 0 {name=l76 sig_type=std_logic lab=r2a__21}
C {lab_pin.sym} 960 230 0 0 {name=l77 sig_type=std_logic lab=r2a__22}
C {lab_pin.sym} 940 200 0 0 {name=l78 sig_type=std_logic lab=vss}
T {series unit} 990 240 0 0 0.15 0.15 {}
C {sky130_fd_pr/res_high_po.sym} 1120 200 0 0 {name=R2A_23 W=2 L=54.43 mult=1 model=res_high_po spiceprefix=X}
C {lab_pin.sym} 1120 170 0 0 {name=l79 sig_type=std_logic lab=r2a__22}
C {lab_pin.sym} 1120 230 0 0 {name=l80 sig_type=std_logic lab=r2a__23}
C {lab_pin.sym} 1100 200 0 0 {name=l81 sig_type=std_logic lab=vss}
T {series unit} 1150 240 0 0 0.15 0.15 {}
C {sky130_fd_pr/res_high_po.sym} 1280 200 0 0 {name=R2A_24 W=2 L=54.43 mult=1 model=res_high_po spiceprefix=X}
C {lab_pin.sym} 1280 170 0 0 {name=l82 sig_type=std_logic lab=r2a__23}
C {lab_pin.sym} 1280 230 0 0 {name=l83 sig_type=std_logic lab=r2a__24}
C {lab_pin.sym} 1260 200 0 0 {name=l84 sig_type=std_logic lab=vss}
T {series unit} 1310 240 0 0 0.15 0.15 {}
C {sky130_fd_pr/res_high_po.sym} 1440 200 0 0 {name=R2A_25 W=2 L=54.43 mult=1 model=res_high_po spiceprefix=X}
C {lab_pin.sym} 1440 170 0 0 {name=l85 sig_type=std_logic lab=r2a__24}
C {lab_pin.sym} 1440 230 0 0 {name=l86 sig_type=std_logic lab=r2a__25}
C {lab_pin.sym} 1420 200 0 0 {name=l87 sig_type=std_logic lab=vss}
T {series unit} 1470 240 0 0 0.15 0.15 {}
C {sky130_fd_pr/res_high_po.sym} 1600 200 0 0 {name=R2A_26 W=2 L=54.43 mult=1 model=res_high_po spiceprefix=X}
C {lab_pin.sym} 1600 170 0 0 {name=l88 sig_type=std_logic lab=r2a__25}
C {lab_pin.sym} 1600 230 0 0 {name=l89 sig_type=std_logic lab=r2a__26}
C {lab_pin.sym} 1580 200 0 0 {name=l90 sig_type=std_logic lab=vss}
T {series unit} 1630 240 0 0 0.15 0.15 {}
C {sky130_fd_pr/res_high_po.sym} 1760 200 0 0 {name=R2A_27 W=2 L=54.43 mult=1 model=res_high_po spiceprefix=X}
C {lab_pin.sym} 1760 170 0 0 {name=l91 sig_type=std_logic lab=r2a__26}
C {lab_pin.sym} 1760 230 0 0 {name=l92 sig_type=std_logic lab=r2a__27}
C {lab_pin.sym} 1740 200 0 0 {name=l93 sig_type=std_logic lab=vss}
T {series unit} 1790 240 0 0 0.15 0.15 {}
C {sky130_fd_pr/res_high_po.sym} 1920 200 0 0 {name=R2A_28 W=2 L=54.43 mult=1 model=res_high_po spiceprefix=X}
C {lab_pin.sym} 1920 170 0 0 {name=l94 sig_type=std_logic lab=r2a__27}
C {lab_pin.sym} 1920 230 0 0 {name=l95 sig_type=std_logic lab=r2a__28}
C {lab_pin.sym} 1900 200 0 0 {name=l96 sig_type=std_logic lab=vss}
T {series unit} 1950 240 0 0 0.15 0.15 {}
C {sky130_fd_pr/res_high_po.sym} 2080 200 0 0 {name=R2A_29 W=2 L=54.43 mult=1 model=res_high_po spiceprefix=X}
C {lab_pin.sym} 2080 170 0 0 {name=l97 sig_type=std_logic lab=r2a__28}
C {lab_pin.sym} 2080 230 0 0 {name=l98 sig_type=std_logic lab=r2a__29}
C {lab_pin.sym} 2060 200 0 0 {name=l99 sig_type=std_logic lab=vss}
T {series unit} 2110 240 0 0 0.15 0.15 {}
C {sky130_fd_pr/res_high_po.sym} 2240 200 0 0 {name=R2A_30 W=2 L=54.43 mult=1 model=res_high_po spiceprefix=X}
C {lab_pin.sym} 2240 170 0 0 {name=l100 sig_type=std_logic lab=r2a__29}
C {lab_pin.sym} 2240 230 0 0 {name=l101 sig_type=std_logic lab=r2a__30}
C {lab_pin.sym} 2220 200 0 0 {name=l102 sig_type=std_logic lab=vss}
T {series unit} 2270 240 0 0 0.15 0.15 {}
C {sky130_fd_pr/res_high_po.sym} 2400 200 0 0 {name=R2A_31 W=2 L=54.43 mult=1 model=res_high_po spiceprefix=X}
C {lab_pin.sym} 2400 170 0 0 {name=l103 sig_type=std_logic lab=r2a__30}
C {lab_pin.sym} 2400 230 0 0 {name=l104 sig_type=std_logic lab=r2a__31}
C {lab_pin.sym} 2380 200 0 0 {name=l105 sig_type=std_logic lab=vss}
T {series unit} 2430 240 0 0 0.15 0.15 {}
C {sky130_fd_pr/res_high_po.sym} 2560 200 0 0 {name=R2A_32 W=2 L=54.43 mult=1 model=res_high_po spiceprefix=X}
C {lab_pin.sym} 2560 170 0 0 {name=l106 sig_type=std_logic lab=r2a__31}
C {lab_pin.sym} 2560 230 0 0 {name=l107 sig_type=std_logic lab=r2a__32}
C {lab_pin.sym} 2540 200 0 0 {name=l108 sig_type=std_logic lab=vss}
T {series unit} 2590 240 0 0 0.15 0.15 {}
C {sky130_fd_pr/res_high_po.sym} 2720 200 0 0 {name=R2A_33 W=2 L=54.43 mult=1 model=res_high_po spiceprefix=X}
C {lab_pin.sym} 2720 170 0 0 {name=l109 sig_type=std_logic lab=r2a__32}
C {lab_pin.sym} 2720 230 0 0 {name=l110 sig_type=std_logic lab=r2a__33}
C {lab_pin.sym} 2700 200 0 0 {name=l111 sig_type=std_logic lab=vss}
T {series unit} 2750 240 0 0 0.15 0.15 {}
C {sky130_fd_pr/res_high_po.sym} 2880 200 0 0 {name=R2A_34 W=2 L=54.43 mult=1 model=res_high_po spiceprefix=X}
C {lab_pin.sym} 2880 170 0 0 {name=l112 sig_type=std_logic lab=r2a__33}
C {lab_pin.sym} 2880 230 0 0 {name=l113 sig_type=std_logic lab=r2a__34}
C {lab_pin.sym} 2860 200 0 0 {name=l114 sig_type=std_logic lab=vss}
T {series unit} 2910 240 0 0 0.15 0.15 {}
C {sky130_fd_pr/res_high_po.sym} 0 400 0 0 {name=R2A_35 W=2 L=54.43 mult=1 model=res_high_po spiceprefix=X}
C {lab_pin.sym} 0 370 0 0 {name=l115 sig_type=std_logic lab=r2a__34}
C {lab_pin.sym} 0 430 0 0 {name=l116 sig_type=std_logic lab=r2a__35}
C {lab_pin.sym} -20 400 0 0 {name=l117 sig_type=std_logic lab=vss}
T {series unit} 30 440 0 0 0.15 0.15 {}
C {sky130_fd_pr/res_high_po.sym} 160 400 0 0 {name=R2A_36 W=2 L=54.43 mult=1 model=res_high_po spiceprefix=X}
C {lab_pin.sym} 160 370 0 0 {name=l118 sig_type=std_logic lab=r2a__35}
C {lab_pin.sym} 160 430 0 0 {name=l119 sig_type=std_logic lab=r2a__36}
C {lab_pin.sym} 140 400 0 0 {name=l120 sig_type=std_logic lab=vss}
T {series unit} 190 440 0 0 0.15 0.15 {}
C {sky130_fd_pr/res_high_po.sym} 320 400 0 0 {name=R2A_37 W=2 L=54.43 mult=1 model=res_high_po spiceprefix=X}
C {lab_pin.sym} 320 370 0 0 {name=l121 sig_type=std_logic lab=r2a__36}
C {lab_pin.sym} 320 430 0 0 {name=l122 sig_type=std_logic lab=r2a__37}
C {lab_pin.sym} 300 400 0 0 {name=l123 sig_type=std_logic lab=vss}
T {series unit} 350 440 0 0 0.15 0.15 {}
C {sky130_fd_pr/res_high_po.sym} 480 400 0 0 {name=R2A_38 W=2 L=54.43 mult=1 model=res_high_po spiceprefix=X}
C {lab_pin.sym} 480 370 0 0 {name=l124 sig_type=std_logic lab=r2a__37}
C {lab_pin.sym} 480 430 0 0 {name=l125 sig_type=std_logic lab=r2a__38}
C {lab_pin.sym} 460 400 0 0 {name=l126 sig_type=std_logic lab=vss}
T {series unit} 510 440 0 0 0.15 0.15 {}
C {sky130_fd_pr/res_high_po.sym} 640 400 0 0 {name=R2A_39 W=2 L=54.43 mult=1 model=res_high_po spiceprefix=X}
C {lab_pin.sym} 640 370 0 0 {name=l127 sig_type=std_logic lab=r2a__38}
C {lab_pin.sym} 640 430 0 0 {name=l128 sig_type=std_logic lab=r2a__39}
C {lab_pin.sym} 620 400 0 0 {name=l129 sig_type=std_logic lab=vss}
T {series unit} 670 440 0 0 0.15 0.15 {}
C {sky130_fd_pr/res_high_po.sym} 800 400 0 0 {name=R2A_40 W=2 L=54.43 mult=1 model=res_high_po spiceprefix=X}
C {lab_pin.sym} 800 370 0 0 {name=l130 sig_type=std_logic lab=r2a__39}
C {lab_pin.sym} 800 430 0 0 {name=l131 sig_type=std_logic lab=vss}
C {lab_pin.sym} 780 400 0 0 {name=l132 sig_type=std_logic lab=vss}
T {series unit} 830 440 0 0 0.15 0.15 {}
C {sky130_fd_pr/res_high_po.sym} 960 400 0 0 {name=R2B_1 W=2 L=54.43 mult=1 model=res_high_po spiceprefix=X}
C {lab_pin.sym} 960 370 0 0 {name=l133 sig_type=std_logic lab=b}
C {lab_pin.sym} 960 430 0 0 {name=l134 sig_type=std_logic lab=r2b__1}
C {lab_pin.sym} 940 400 0 0 {name=l135 sig_type=std_logic lab=vss}
T {R2 = 10 R1, matched to R2A} 990 440 0 0 0.15 0.15 {}
C {sky130_fd_pr/res_high_po.sym} 1120 400 0 0 {name=R2B_2 W=2 L=54.43 mult=1 model=res_high_po spiceprefix=X}
C {lab_pin.sym} 1120 370 0 0 {name=l136 sig_type=std_logic lab=r2b__1}
C {lab_pin.sym} 1120 430 0 0 {name=l137 sig_type=std_logic lab=r2b__2}
C {lab_pin.sym} 1100 400 0 0 {name=l138 sig_type=std_logic lab=vss}
T {series unit} 1150 440 0 0 0.15 0.15 {}
C {sky130_fd_pr/res_high_po.sym} 1280 400 0 0 {name=R2B_3 W=2 L=54.43 mult=1 model=res_high_po spiceprefix=X}
C {lab_pin.sym} 1280 370 0 0 {name=l139 sig_type=std_logic lab=r2b__2}
C {lab_pin.sym} 1280 430 0 0 {name=l140 sig_type=std_logic lab=r2b__3}
C {lab_pin.sym} 1260 400 0 0 {name=l141 sig_type=std_logic lab=vss}
T {series unit} 1310 440 0 0 0.15 0.15 {}
C {sky130_fd_pr/res_high_po.sym} 1440 400 0 0 {name=R2B_4 W=2 L=54.43 mult=1 model=res_high_po spiceprefix=X}
C {lab_pin.sym} 1440 370 0 0 {name=l142 sig_type=std_logic lab=r2b__3}
C {lab_pin.sym} 1440 430 0 0 {name=l143 sig_type=std_logic lab=r2b__4}
C {lab_pin.sym} 1420 400 0 0 {name=l144 sig_type=std_logic lab=vss}
T {series unit} 1470 440 0 0 0.15 0.15 {}
C {sky130_fd_pr/res_high_po.sym} 1600 400 0 0 {name=R2B_5 W=2 L=54.43 mult=1 model=res_high_po spiceprefix=X}
C {lab_pin.sym} 1600 370 0 0 {name=l145 sig_type=std_logic lab=r2b__4}
C {lab_pin.sym} 1600 430 0 0 {name=l146 sig_type=std_logic lab=r2b__5}
C {lab_pin.sym} 1580 400 0 0 {name=l147 sig_type=std_logic lab=vss}
T {series unit} 1630 440 0 0 0.15 0.15 {}
C {sky130_fd_pr/res_high_po.sym} 1760 400 0 0 {name=R2B_6 W=2 L=54.43 mult=1 model=res_high_po spiceprefix=X}
C {lab_pin.sym} 1760 370 0 0 {name=l148 sig_type=std_logic lab=r2b__5}
C {lab_pin.sym} 1760 430 0 0 {name=l149 sig_type=std_logic lab=r2b__6}
C {lab_pin.sym} 1740 400 0 0 {name=l150 sig_type=std_logic lab=vss}
T {series unit} 1790 440 0 0 0.15 0.15 {}
C {sky130_fd_pr/res_high_po.sym} 1920 400 0 0 {name=R2B_7 W=2 L=54.43 mult=1 model=res_high_po spiceprefix=X}
C {lab_pin.sym} 1920 370 0 0 {name=l151 sig_type=std_logic lab=r2b__6}
C {lab_pin.sym} 1920 430 0 0 {name=l152 sig_type=std_logic lab=r2b__7}
C {lab_pin.sym} 1900 400 0 0 {name=l153 sig_type=std_logic lab=vss}
T {series unit} 1950 440 0 0 0.15 0.15 {}
C {sky130_fd_pr/res_high_po.sym} 2080 400 0 0 {name=R2B_8 W=2 L=54.43 mult=1 model=res_high_po spiceprefix=X}
C {lab_pin.sym} 2080 370 0 0 {name=l154 sig_type=std_logic lab=r2b__7}
C {lab_pin.sym} 2080 430 0 0 {name=l155 sig_type=std_logic lab=r2b__8}
C {lab_pin.sym} 2060 400 0 0 {name=l156 sig_type=std_logic lab=vss}
T {series unit} 2110 440 0 0 0.15 0.15 {}
C {sky130_fd_pr/res_high_po.sym} 2240 400 0 0 {name=R2B_9 W=2 L=54.43 mult=1 model=res_high_po spiceprefix=X}
C {lab_pin.sym} 2240 370 0 0 {name=l157 sig_type=std_logic lab=r2b__8}
C {lab_pin.sym} 2240 430 0 0 {name=l158 sig_type=std_logic lab=r2b__9}
C {lab_pin.sym} 2220 400 0 0 {name=l159 sig_type=std_logic lab=vss}
T {series unit} 2270 440 0 0 0.15 0.15 {}
C {sky130_fd_pr/res_high_po.sym} 2400 400 0 0 {name=R2B_10 W=2 L=54.43 mult=1 model=res_high_po spiceprefix=X}
C {lab_pin.sym} 2400 370 0 0 {name=l160 sig_type=std_logic lab=r2b__9}
C {lab_pin.sym} 2400 430 0 0 {name=l161 sig_type=std_logic lab=r2b__10}
C {lab_pin.sym} 2380 400 0 0 {name=l162 sig_type=std_logic lab=vss}
T {series unit} 2430 440 0 0 0.15 0.15 {}
C {sky130_fd_pr/res_high_po.sym} 2560 400 0 0 {name=R2B_11 W=2 L=54.43 mult=1 model=res_high_po spiceprefix=X}
C {lab_pin.sym} 2560 370 0 0 {name=l163 sig_type=std_logic lab=r2b__10}
C {lab_pin.sym} 2560 430 0 0 {name=l164 sig_type=std_logic lab=r2b__11}
C {lab_pin.sym} 2540 400 0 0 {name=l165 sig_type=std_logic lab=vss}
T {series unit} 2590 440 0 0 0.15 0.15 {}
C {sky130_fd_pr/res_high_po.sym} 2720 400 0 0 {name=R2B_12 W=2 L=54.43 mult=1 model=res_high_po spiceprefix=X}
C {lab_pin.sym} 2720 370 0 0 {name=l166 sig_type=std_logic lab=r2b__11}
C {lab_pin.sym} 2720 430 0 0 {name=l167 sig_type=std_logic lab=r2b__12}
C {lab_pin.sym} 2700 400 0 0 {name=l168 sig_type=std_logic lab=vss}
T {series unit} 2750 440 0 0 0.15 0.15 {}
C {sky130_fd_pr/res_high_po.sym} 2880 400 0 0 {name=R2B_13 W=2 L=54.43 mult=1 model=res_high_po spiceprefix=X}
C {lab_pin.sym} 2880 370 0 0 {name=l169 sig_type=std_logic lab=r2b__12}
C {lab_pin.sym} 2880 430 0 0 {name=l170 sig_type=std_logic lab=r2b__13}
C {lab_pin.sym} 2860 400 0 0 {name=l171 sig_type=std_logic lab=vss}
T {series unit} 2910 440 0 0 0.15 0.15 {}
C {sky130_fd_pr/res_high_po.sym} 0 600 0 0 {name=R2B_14 W=2 L=54.43 mult=1 model=res_high_po spiceprefix=X}
C {lab_pin.sym} 0 570 0 0 {name=l172 sig_type=std_logic lab=r2b__13}
C {lab_pin.sym} 0 630 0 0 {name=l173 sig_type=std_logic lab=r2b__14}
C {lab_pin.sym} -20 600 0 0 {name=l174 sig_type=std_logic lab=vss}
T {series unit} 30 640 0 0 0.15 0.15 {}
C {sky130_fd_pr/res_high_po.sym} 160 600 0 0 {name=R2B_15 W=2 L=54.43 mult=1 model=res_high_po spiceprefix=X}
C {lab_pin.sym} 160 570 0 0 {name=l175 sig_type=std_logic lab=r2b__14}
C {lab_pin.sym} 160 630 0 0 {name=l176 sig_type=std_logic lab=r2b__15}
C {lab_pin.sym} 140 600 0 0 {name=l177 sig_type=std_logic lab=vss}
T {series unit} 190 640 0 0 0.15 0.15 {}
C {sky130_fd_pr/res_high_po.sym} 320 600 0 0 {name=R2B_16 W=2 L=54.43 mult=1 model=res_high_po spiceprefix=X}
C {lab_pin.sym} 320 570 0 0 {name=l178 sig_type=std_logic lab=r2b__15}
C {lab_pin.sym} 320 630 0 0 {name=l179 sig_type=std_logic lab=r2b__16}
C {lab_pin.sym} 300 600 0 0 {name=l180 sig_type=std_logic lab=vss}
T {series unit} 350 640 0 0 0.15 0.15 {}
C {sky130_fd_pr/res_high_po.sym} 480 600 0 0 {name=R2B_17 W=2 L=54.43 mult=1 model=res_high_po spiceprefix=X}
C {lab_pin.sym} 480 570 0 0 {name=l181 sig_type=std_logic lab=r2b__16}
C {lab_pin.sym} 480 630 0 0 {name=l182 sig_type=std_logic lab=r2b__17}
C {lab_pin.sym} 460 600 0 0 {name=l183 sig_type=std_logic lab=vss}
T {series unit} 510 640 0 0 0.15 0.15 {}
C {sky130_fd_pr/res_high_po.sym} 640 600 0 0 {name=R2B_18 W=2 L=54.43 mult=1 model=res_high_po spiceprefix=X}
C {lab_pin.sym} 640 570 0 0 {name=l184 sig_type=std_logic lab=r2b__17}
C {lab_pin.sym} 640 630 0 0 {name=l185 sig_type=std_logic lab=r2b__18}
C {lab_pin.sym} 620 600 0 0 {name=l186 sig_type=std_logic lab=vss}
T {series unit} 670 640 0 0 0.15 0.15 {}
C {sky130_fd_pr/res_high_po.sym} 800 600 0 0 {name=R2B_19 W=2 L=54.43 mult=1 model=res_high_po spiceprefix=X}
C {lab_pin.sym} 800 570 0 0 {name=l187 sig_type=std_logic lab=r2b__18}
C {lab_pin.sym} 800 630 0 0 {name=l188 sig_type=std_logic lab=r2b__19}
C {lab_pin.sym} 780 600 0 0 {name=l189 sig_type=std_logic lab=vss}
T {series unit} 830 640 0 0 0.15 0.15 {}
C {sky130_fd_pr/res_high_po.sym} 960 600 0 0 {name=R2B_20 W=2 L=54.43 mult=1 model=res_high_po spiceprefix=X}
C {lab_pin.sym} 960 570 0 0 {name=l190 sig_type=std_logic lab=r2b__19}
C {lab_pin.sym} 960 630 0 0 {name=l191 sig_type=std_logic lab=r2b__20}
C {lab_pin.sym} 940 600 0 0 {name=l192 sig_type=std_logic lab=vss}
T {series unit} 990 640 0 0 0.15 0.15 {}
C {sky130_fd_pr/res_high_po.sym} 1120 600 0 0 {name=R2B_21 W=2 L=54.43 mult=1 model=res_high_po spiceprefix=X}
C {lab_pin.sym} 1120 570 0 0 {name=l193 sig_type=std_logic lab=r2b__20}
C {lab_pin.sym} 1120 630 0 0 {name=l194 sig_type=std_logic lab=r2b__21}
C {lab_pin.sym} 1100 600 0 0 {name=l195 sig_type=std_logic lab=vss}
T {series unit} 1150 640 0 0 0.15 0.15 {}
C {sky130_fd_pr/res_high_po.sym} 1280 600 0 0 {name=R2B_22 W=2 L=54.43 mult=1 model=res_high_po spiceprefix=X}
C {lab_pin.sym} 1280 570 0 0 {name=l196 sig_type=std_logic lab=r2b__21}
C {lab_pin.sym} 1280 630 0 0 {name=l197 sig_type=std_logic lab=r2b__22}
C {lab_pin.sym} 1260 600 0 0 {name=l198 sig_type=std_logic lab=vss}
T {series unit} 1310 640 0 0 0.15 0.15 {}
C {sky130_fd_pr/res_high_po.sym} 1440 600 0 0 {name=R2B_23 W=2 L=54.43 mult=1 model=res_high_po spiceprefix=X}
C {lab_pin.sym} 1440 570 0 0 {name=l199 sig_type=std_logic lab=r2b__22}
C {lab_pin.sym} 1440 630 0 0 {name=l200 sig_type=std_logic lab=r2b__23}
C {lab_pin.sym} 1420 600 0 0 {name=l201 sig_type=std_logic lab=vss}
T {series unit} 1470 640 0 0 0.15 0.15 {}
C {sky130_fd_pr/res_high_po.sym} 1600 600 0 0 {name=R2B_24 W=2 L=54.43 mult=1 model=res_high_po spiceprefix=X}
C {lab_pin.sym} 1600 570 0 0 {name=l202 sig_type=std_logic lab=r2b__23}
C {lab_pin.sym} 1600 630 0 0 {name=l203 sig_type=std_logic lab=r2b__24}
C {lab_pin.sym} 1580 600 0 0 {name=l204 sig_type=std_logic lab=vss}
T {series unit} 1630 640 0 0 0.15 0.15 {}
C {sky130_fd_pr/res_high_po.sym} 1760 600 0 0 {name=R2B_25 W=2 L=54.43 mult=1 model=res_high_po spiceprefix=X}
C {lab_pin.sym} 1760 570 0 0 {name=l205 sig_type=std_logic lab=r2b__24}
C {lab_pin.sym} 1760 630 0 0 {name=l206 sig_type=std_logic lab=r2b__25}
C {lab_pin.sym} 1740 600 0 0 {name=l207 sig_type=std_logic lab=vss}
T {series unit} 1790 640 0 0 0.15 0.15 {}
C {sky130_fd_pr/res_high_po.sym} 1920 600 0 0 {name=R2B_26 W=2 L=54.43 mult=1 model=res_high_po spiceprefix=X}
C {lab_pin.sym} 1920 570 0 0 {name=l208 sig_type=std_logic lab=r2b__25}
C {lab_pin.sym} 1920 630 0 0 {name=l209 sig_type=std_logic lab=r2b__26}
C {lab_pin.sym} 1900 600 0 0 {name=l210 sig_type=std_logic lab=vss}
T {series unit} 1950 640 0 0 0.15 0.15 {}
C {sky130_fd_pr/res_high_po.sym} 2080 600 0 0 {name=R2B_27 W=2 L=54.43 mult=1 model=res_high_po spiceprefix=X}
C {lab_pin.sym} 2080 570 0 0 {name=l211 sig_type=std_logic lab=r2b__26}
C {lab_pin.sym} 2080 630 0 0 {name=l212 sig_type=std_logic lab=r2b__27}
C {lab_pin.sym} 2060 600 0 0 {name=l213 sig_type=std_logic lab=vss}
T {series unit} 2110 640 0 0 0.15 0.15 {}
C {sky130_fd_pr/res_high_po.sym} 2240 600 0 0 {name=R2B_28 W=2 L=54.43 mult=1 model=res_high_po spiceprefix=X}
C {lab_pin.sym} 2240 570 0 0 {name=l214 sig_type=std_logic lab=r2b__27}
C {lab_pin.sym} 2240 630 0 0 {name=l215 sig_type=std_logic lab=r2b__28}
C {lab_pin.sym} 2220 600 0 0 {name=l216 sig_type=std_logic lab=vss}
T {series unit} 2270 640 0 0 0.15 0.15 {}
C {sky130_fd_pr/res_high_po.sym} 2400 600 0 0 {name=R2B_29 W=2 L=54.43 mult=1 model=res_high_po spiceprefix=X}
C {lab_pin.sym} 2400 570 0 0 {name=l217 sig_type=std_logic lab=r2b__28}
C {lab_pin.sym} 2400 630 0 0 {name=l218 sig_type=std_logic lab=r2b__29}
C {lab_pin.sym} 2380 600 0 0 {name=l219 sig_type=std_logic lab=vss}
T {series unit} 2430 640 0 0 0.15 0.15 {}
C {sky130_fd_pr/res_high_po.sym} 2560 600 0 0 {name=R2B_30 W=2 L=54.43 mult=1 model=res_high_po spiceprefix=X}
C {lab_pin.sym} 2560 570 0 0 {name=l220 sig_type=std_logic lab=r2b__29}
C {lab_pin.sym} 2560 630 0 0 {name=l221 sig_type=std_logic lab=r2b__30}
C {lab_pin.sym} 2540 600 0 0 {name=l222 sig_type=std_logic lab=vss}
T {series unit} 2590 640 0 0 0.15 0.15 {}
C {sky130_fd_pr/res_high_po.sym} 2720 600 0 0 {name=R2B_31 W=2 L=54.43 mult=1 model=res_high_po spiceprefix=X}
C {lab_pin.sym} 2720 570 0 0 {name=l223 sig_type=std_logic lab=r2b__30}
C {lab_pin.sym} 2720 630 0 0 {name=l224 sig_type=std_logic lab=r2b__31}
C {lab_pin.sym} 2700 600 0 0 {name=l225 sig_type=std_logic lab=vss}
T {series unit} 2750 640 0 0 0.15 0.15 {}
C {sky130_fd_pr/res_high_po.sym} 2880 600 0 0 {name=R2B_32 W=2 L=54.43 mult=1 model=res_high_po spiceprefix=X}
C {lab_pin.sym} 2880 570 0 0 {name=l226 sig_type=std_logic lab=r2b__31}
C {lab_pin.sym} 2880 630 0 0 {name=l227 sig_type=std_logic lab=r2b__32}
C {lab_pin.sym} 2860 600 0 0 {name=l228 sig_type=std_logic lab=vss}
T {series unit} 2910 640 0 0 0.15 0.15 {}
C {sky130_fd_pr/res_high_po.sym} 0 800 0 0 {name=R2B_33 W=2 L=54.43 mult=1 model=res_high_po spiceprefix=X}
C {lab_pin.sym} 0 770 0 0 {name=l229 sig_type=std_logic lab=r2b__32}
C {lab_pin.sym} 0 830 0 0 {name=l230 sig_type=std_logic lab=r2b__33}
C {lab_pin.sym} -20 800 0 0 {name=l231 sig_type=std_logic lab=vss}
T {series unit} 30 840 0 0 0.15 0.15 {}
C {sky130_fd_pr/res_high_po.sym} 160 800 0 0 {name=R2B_34 W=2 L=54.43 mult=1 model=res_high_po spiceprefix=X}
C {lab_pin.sym} 160 770 0 0 {name=l232 sig_type=std_logic lab=r2b__33}
C {lab_pin.sym} 160 830 0 0 {name=l233 sig_type=std_logic lab=r2b__34}
C {lab_pin.sym} 140 800 0 0 {name=l234 sig_type=std_logic lab=vss}
T {series unit} 190 840 0 0 0.15 0.15 {}
C {sky130_fd_pr/res_high_po.sym} 320 800 0 0 {name=R2B_35 W=2 L=54.43 mult=1 model=res_high_po spiceprefix=X}
C {lab_pin.sym} 320 770 0 0 {name=l235 sig_type=std_logic lab=r2b__34}
C {lab_pin.sym} 320 830 0 0 {name=l236 sig_type=std_logic lab=r2b__35}
C {lab_pin.sym} 300 800 0 0 {name=l237 sig_type=std_logic lab=vss}
T {series unit} 350 840 0 0 0.15 0.15 {}
C {sky130_fd_pr/res_high_po.sym} 480 800 0 0 {name=R2B_36 W=2 L=54.43 mult=1 model=res_high_po spiceprefix=X}
C {lab_pin.sym} 480 770 0 0 {name=l238 sig_type=std_logic lab=r2b__35}
C {lab_pin.sym} 480 830 0 0 {name=l239 sig_type=std_logic lab=r2b__36}
C {lab_pin.sym} 460 800 0 0 {name=l240 sig_type=std_logic lab=vss}
T {series unit} 510 840 0 0 0.15 0.15 {}
C {sky130_fd_pr/res_high_po.sym} 640 800 0 0 {name=R2B_37 W=2 L=54.43 mult=1 model=res_high_po spiceprefix=X}
C {lab_pin.sym} 640 770 0 0 {name=l241 sig_type=std_logic lab=r2b__36}
C {lab_pin.sym} 640 830 0 0 {name=l242 sig_type=std_logic lab=r2b__37}
C {lab_pin.sym} 620 800 0 0 {name=l243 sig_type=std_logic lab=vss}
T {series unit} 670 840 0 0 0.15 0.15 {}
C {sky130_fd_pr/res_high_po.sym} 800 800 0 0 {name=R2B_38 W=2 L=54.43 mult=1 model=res_high_po spiceprefix=X}
C {lab_pin.sym} 800 770 0 0 {name=l244 sig_type=std_logic lab=r2b__37}
C {lab_pin.sym} 800 830 0 0 {name=l245 sig_type=std_logic lab=r2b__38}
C {lab_pin.sym} 780 800 0 0 {name=l246 sig_type=std_logic lab=vss}
T {series unit} 830 840 0 0 0.15 0.15 {}
C {sky130_fd_pr/res_high_po.sym} 960 800 0 0 {name=R2B_39 W=2 L=54.43 mult=1 model=res_high_po spiceprefix=X}
C {lab_pin.sym} 960 770 0 0 {name=l247 sig_type=std_logic lab=r2b__38}
C {lab_pin.sym} 960 830 0 0 {name=l248 sig_type=std_logic lab=r2b__39}
C {lab_pin.sym} 940 800 0 0 {name=l249 sig_type=std_logic lab=vss}
T {series unit} 990 840 0 0 0.15 0.15 {}
C {sky130_fd_pr/res_high_po.sym} 1120 800 0 0 {name=R2B_40 W=2 L=54.43 mult=1 model=res_high_po spiceprefix=X}
C {lab_pin.sym} 1120 770 0 0 {name=l250 sig_type=std_logic lab=r2b__39}
C {lab_pin.sym} 1120 830 0 0 {name=l251 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1100 800 0 0 {name=l252 sig_type=std_logic lab=vss}
T {series unit} 1150 840 0 0 0.15 0.15 {}
C {sky130_fd_pr/res_high_po.sym} 1280 800 0 0 {name=R3_1 W=2 L=54.43 mult=1 model=res_high_po spiceprefix=X}
C {lab_pin.sym} 1280 770 0 0 {name=l253 sig_type=std_logic lab=vref}
C {lab_pin.sym} 1280 830 0 0 {name=l254 sig_type=std_logic lab=r3__1}
C {lab_pin.sym} 1260 800 0 0 {name=l255 sig_type=std_logic lab=vss}
T {R3 = 4.5 R1 for 0.65 V at the branch current} 1310 840 0 0 0.15 0.15 {}
C {sky130_fd_pr/res_high_po.sym} 1440 800 0 0 {name=R3_2 W=2 L=54.43 mult=1 model=res_high_po spiceprefix=X}
C {lab_pin.sym} 1440 770 0 0 {name=l256 sig_type=std_logic lab=r3__1}
C {lab_pin.sym} 1440 830 0 0 {name=l257 sig_type=std_logic lab=r3__2}
C {lab_pin.sym} 1420 800 0 0 {name=l258 sig_type=std_logic lab=vss}
T {series unit} 1470 840 0 0 0.15 0.15 {}
C {sky130_fd_pr/res_high_po.sym} 1600 800 0 0 {name=R3_3 W=2 L=54.43 mult=1 model=res_high_po spiceprefix=X}
C {lab_pin.sym} 1600 770 0 0 {name=l259 sig_type=std_logic lab=r3__2}
C {lab_pin.sym} 1600 830 0 0 {name=l260 sig_type=std_logic lab=r3__3}
C {lab_pin.sym} 1580 800 0 0 {name=l261 sig_type=std_logic lab=vss}
T {series unit} 1630 840 0 0 0.15 0.15 {}
C {sky130_fd_pr/res_high_po.sym} 1760 800 0 0 {name=R3_4 W=2 L=54.43 mult=1 model=res_high_po spiceprefix=X}
C {lab_pin.sym} 1760 770 0 0 {name=l262 sig_type=std_logic lab=r3__3}
C {lab_pin.sym} 1760 830 0 0 {name=l263 sig_type=std_logic lab=r3__4}
C {lab_pin.sym} 1740 800 0 0 {name=l264 sig_type=std_logic lab=vss}
T {series unit} 1790 840 0 0 0.15 0.15 {}
C {sky130_fd_pr/res_high_po.sym} 1920 800 0 0 {name=R3_5 W=2 L=54.43 mult=1 model=res_high_po spiceprefix=X}
C {lab_pin.sym} 1920 770 0 0 {name=l265 sig_type=std_logic lab=r3__4}
C {lab_pin.sym} 1920 830 0 0 {name=l266 sig_type=std_logic lab=r3__5}
C {lab_pin.sym} 1900 800 0 0 {name=l267 sig_type=std_logic lab=vss}
T {series unit} 1950 840 0 0 0.15 0.15 {}
C {sky130_fd_pr/res_high_po.sym} 2080 800 0 0 {name=R3_6 W=2 L=54.43 mult=1 model=res_high_po spiceprefix=X}
C {lab_pin.sym} 2080 770 0 0 {name=l268 sig_type=std_logic lab=r3__5}
C {lab_pin.sym} 2080 830 0 0 {name=l269 sig_type=std_logic lab=r3__6}
C {lab_pin.sym} 2060 800 0 0 {name=l270 sig_type=std_logic lab=vss}
T {series unit} 2110 840 0 0 0.15 0.15 {}
C {sky130_fd_pr/res_high_po.sym} 2240 800 0 0 {name=R3_7 W=2 L=54.43 mult=1 model=res_high_po spiceprefix=X}
C {lab_pin.sym} 2240 770 0 0 {name=l271 sig_type=std_logic lab=r3__6}
C {lab_pin.sym} 2240 830 0 0 {name=l272 sig_type=std_logic lab=r3__7}
C {lab_pin.sym} 2220 800 0 0 {name=l273 sig_type=std_logic lab=vss}
T {series unit} 2270 840 0 0 0.15 0.15 {}
C {sky130_fd_pr/res_high_po.sym} 2400 800 0 0 {name=R3_8 W=2 L=54.43 mult=1 model=res_high_po spiceprefix=X}
C {lab_pin.sym} 2400 770 0 0 {name=l274 sig_type=std_logic lab=r3__7}
C {lab_pin.sym} 2400 830 0 0 {name=l275 sig_type=std_logic lab=r3__8}
C {lab_pin.sym} 2380 800 0 0 {name=l276 sig_type=std_logic lab=vss}
T {series unit} 2430 840 0 0 0.15 0.15 {}
C {sky130_fd_pr/res_high_po.sym} 2560 800 0 0 {name=R3_9 W=2 L=54.43 mult=1 model=res_high_po spiceprefix=X}
C {lab_pin.sym} 2560 770 0 0 {name=l277 sig_type=std_logic lab=r3__8}
C {lab_pin.sym} 2560 830 0 0 {name=l278 sig_type=std_logic lab=r3__9}
C {lab_pin.sym} 2540 800 0 0 {name=l279 sig_type=std_logic lab=vss}
T {series unit} 2590 840 0 0 0.15 0.15 {}
C {sky130_fd_pr/res_high_po.sym} 2720 800 0 0 {name=R3_10 W=2 L=54.43 mult=1 model=res_high_po spiceprefix=X}
C {lab_pin.sym} 2720 770 0 0 {name=l280 sig_type=std_logic lab=r3__9}
C {lab_pin.sym} 2720 830 0 0 {name=l281 sig_type=std_logic lab=r3__10}
C {lab_pin.sym} 2700 800 0 0 {name=l282 sig_type=std_logic lab=vss}
T {series unit} 2750 840 0 0 0.15 0.15 {}
C {sky130_fd_pr/res_high_po.sym} 2880 800 0 0 {name=R3_11 W=2 L=54.43 mult=1 model=res_high_po spiceprefix=X}
C {lab_pin.sym} 2880 770 0 0 {name=l283 sig_type=std_logic lab=r3__10}
C {lab_pin.sym} 2880 830 0 0 {name=l284 sig_type=std_logic lab=r3__11}
C {lab_pin.sym} 2860 800 0 0 {name=l285 sig_type=std_logic lab=vss}
T {series unit} 2910 840 0 0 0.15 0.15 {}
C {sky130_fd_pr/res_high_po.sym} 0 1000 0 0 {name=R3_12 W=2 L=54.43 mult=1 model=res_high_po spiceprefix=X}
C {lab_pin.sym} 0 970 0 0 {name=l286 sig_type=std_logic lab=r3__11}
C {lab_pin.sym} 0 1030 0 0 {name=l287 sig_type=std_logic lab=r3__12}
C {lab_pin.sym} -20 1000 0 0 {name=l288 sig_type=std_logic lab=vss}
T {series unit} 30 1040 0 0 0.15 0.15 {}
C {sky130_fd_pr/res_high_po.sym} 160 1000 0 0 {name=R3_13 W=2 L=54.43 mult=1 model=res_high_po spiceprefix=X}
C {lab_pin.sym} 160 970 0 0 {name=l289 sig_type=std_logic lab=r3__12}
C {lab_pin.sym} 160 1030 0 0 {name=l290 sig_type=std_logic lab=r3__13}
C {lab_pin.sym} 140 1000 0 0 {name=l291 sig_type=std_logic lab=vss}
T {series unit} 190 1040 0 0 0.15 0.15 {}
C {sky130_fd_pr/res_high_po.sym} 320 1000 0 0 {name=R3_14 W=2 L=54.43 mult=1 model=res_high_po spiceprefix=X}
C {lab_pin.sym} 320 970 0 0 {name=l292 sig_type=std_logic lab=r3__13}
C {lab_pin.sym} 320 1030 0 0 {name=l293 sig_type=std_logic lab=r3__14}
C {lab_pin.sym} 300 1000 0 0 {name=l294 sig_type=std_logic lab=vss}
T {series unit} 350 1040 0 0 0.15 0.15 {}
C {sky130_fd_pr/res_high_po.sym} 480 1000 0 0 {name=R3_15 W=2 L=54.43 mult=1 model=res_high_po spiceprefix=X}
C {lab_pin.sym} 480 970 0 0 {name=l295 sig_type=std_logic lab=r3__14}
C {lab_pin.sym} 480 1030 0 0 {name=l296 sig_type=std_logic lab=r3__15}
C {lab_pin.sym} 460 1000 0 0 {name=l297 sig_type=std_logic lab=vss}
T {series unit} 510 1040 0 0 0.15 0.15 {}
C {sky130_fd_pr/res_high_po.sym} 640 1000 0 0 {name=R3_16 W=2 L=54.43 mult=1 model=res_high_po spiceprefix=X}
C {lab_pin.sym} 640 970 0 0 {name=l298 sig_type=std_logic lab=r3__15}
C {lab_pin.sym} 640 1030 0 0 {name=l299 sig_type=std_logic lab=r3__16}
C {lab_pin.sym} 620 1000 0 0 {name=l300 sig_type=std_logic lab=vss}
T {series unit} 670 1040 0 0 0.15 0.15 {}
C {sky130_fd_pr/res_high_po.sym} 800 1000 0 0 {name=R3_17 W=2 L=54.43 mult=1 model=res_high_po spiceprefix=X}
C {lab_pin.sym} 800 970 0 0 {name=l301 sig_type=std_logic lab=r3__16}
C {lab_pin.sym} 800 1030 0 0 {name=l302 sig_type=std_logic lab=r3__17}
C {lab_pin.sym} 780 1000 0 0 {name=l303 sig_type=std_logic lab=vss}
T {series unit} 830 1040 0 0 0.15 0.15 {}
C {sky130_fd_pr/res_high_po.sym} 960 1000 0 0 {name=R3_18 W=2 L=54.43 mult=1 model=res_high_po spiceprefix=X}
C {lab_pin.sym} 960 970 0 0 {name=l304 sig_type=std_logic lab=r3__17}
C {lab_pin.sym} 960 1030 0 0 {name=l305 sig_type=std_logic lab=vss}
C {lab_pin.sym} 940 1000 0 0 {name=l306 sig_type=std_logic lab=vss}
T {series unit} 990 1040 0 0 0.15 0.15 {}
C {sky130_fd_pr/res_high_po.sym} 1120 1000 0 0 {name=RD1 W=2 L=54.43 mult=1 model=res_high_po spiceprefix=X}
C {lab_pin.sym} 1120 970 0 0 {name=l307 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1120 1030 0 0 {name=l308 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1100 1000 0 0 {name=l309 sig_type=std_logic lab=vss}
T {end dummy} 1150 1040 0 0 0.15 0.15 {}
C {sky130_fd_pr/res_high_po.sym} 1280 1000 0 0 {name=RD2 W=2 L=54.43 mult=1 model=res_high_po spiceprefix=X}
C {lab_pin.sym} 1280 970 0 0 {name=l310 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1280 1030 0 0 {name=l311 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1260 1000 0 0 {name=l312 sig_type=std_logic lab=vss}
T {end dummy} 1310 1040 0 0 0.15 0.15 {}
C {sky130_fd_pr/res_high_po.sym} 1440 1000 0 0 {name=RD3 W=2 L=54.43 mult=1 model=res_high_po spiceprefix=X}
C {lab_pin.sym} 1440 970 0 0 {name=l313 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1440 1030 0 0 {name=l314 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1420 1000 0 0 {name=l315 sig_type=std_logic lab=vss}
T {end dummy} 1470 1040 0 0 0.15 0.15 {}
C {sky130_fd_pr/res_high_po.sym} 1600 1000 0 0 {name=RD4 W=2 L=54.43 mult=1 model=res_high_po spiceprefix=X}
C {lab_pin.sym} 1600 970 0 0 {name=l316 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1600 1030 0 0 {name=l317 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1580 1000 0 0 {name=l318 sig_type=std_logic lab=vss}
T {end dummy} 1630 1040 0 0 0.15 0.15 {}
