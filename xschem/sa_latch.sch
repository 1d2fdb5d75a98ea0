v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -400 -500 0 0 {name=p1 lab=vdd}
C {iopin.sym} -400 -460 0 0 {name=p2 lab=vss}
C {iopin.sym} -400 -420 0 0 {name=p3 lab=inp}
C {iopin.sym} -400 -380 0 0 {name=p4 lab=inn}
C {iopin.sym} -400 -340 0 0 {name=p5 lab=clk}
C {iopin.sym} -400 -300 0 0 {name=p6 lab=q}
T {StrongARM comparator} -200 -360 0 0 0.4 0.4 {}
T {buffers and set-reset latch, q holds while clk is low} 760 -360 0 0 0.4 0.4 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 200 0 0 {name=M1 L=1 W=8 nf=2 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 20 170 0 0 {name=l1 lab=sl}
C {lab_pin.sym} -20 200 0 0 {name=l2 lab=inp}
C {lab_pin.sym} 20 230 0 0 {name=l3 lab=tail}
C {lab_pin.sym} 20 200 0 0 {name=l4 lab=vss}
T {lvt for 0.7 V inputs at ss cold, 8 um2 for about 3 mV sigma, kickback grows with area} 40 240 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 400 200 0 0 {name=M2 L=1 W=8 nf=2 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 420 170 0 0 {name=l5 lab=sr}
C {lab_pin.sym} 380 200 0 0 {name=l6 lab=inn}
C {lab_pin.sym} 420 230 0 0 {name=l7 lab=tail}
C {lab_pin.sym} 420 200 0 0 {name=l8 lab=vss}
T {matched to M1} 440 240 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 200 400 0 0 {name=M0 L=4 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 370 0 0 {name=l9 lab=tail}
C {lab_pin.sym} 180 400 0 0 {name=l10 lab=clk}
C {lab_pin.sym} 220 430 0 0 {name=l11 lab=vss}
C {lab_pin.sym} 220 400 0 0 {name=l12 lab=vss}
T {long tail, tens of uA, slows the edge that kicks the inputs} 240 440 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 0 0 0 {name=M3 L=0.5 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 -30 0 0 {name=l13 lab=outl}
C {lab_pin.sym} -20 0 0 0 {name=l14 lab=outr}
C {lab_pin.sym} 20 30 0 0 {name=l15 lab=sl}
C {lab_pin.sym} 20 0 0 0 {name=l16 lab=vss}
T {long channel for matching, slow decision is fine} 40 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 0 0 0 {name=M4 L=0.5 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 -30 0 0 {name=l17 lab=outr}
C {lab_pin.sym} 380 0 0 0 {name=l18 lab=outl}
C {lab_pin.sym} 420 30 0 0 {name=l19 lab=sr}
C {lab_pin.sym} 420 0 0 0 {name=l20 lab=vss}
T {matched to M3} 440 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 -200 0 0 {name=M5 L=0.5 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 -170 0 0 {name=l21 lab=outl}
C {lab_pin.sym} -20 -200 0 0 {name=l22 lab=outr}
C {lab_pin.sym} 20 -230 0 0 {name=l23 lab=vdd}
C {lab_pin.sym} 20 -200 0 0 {name=l24 lab=vdd}
T {long channel for matching} 40 -250 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 400 -200 0 0 {name=M6 L=0.5 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 -170 0 0 {name=l25 lab=outr}
C {lab_pin.sym} 380 -200 0 0 {name=l26 lab=outl}
C {lab_pin.sym} 420 -230 0 0 {name=l27 lab=vdd}
C {lab_pin.sym} 420 -200 0 0 {name=l28 lab=vdd}
T {matched to M5} 440 -250 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} -200 -200 0 0 {name=M7 L=0.15 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} -180 -170 0 0 {name=l29 lab=outl}
C {lab_pin.sym} -220 -200 0 0 {name=l30 lab=clk}
C {lab_pin.sym} -180 -230 0 0 {name=l31 lab=vdd}
C {lab_pin.sym} -180 -200 0 0 {name=l32 lab=vdd}
T {precharge, minimum size} -160 -250 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 600 -200 0 0 {name=M8 L=0.15 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 -170 0 0 {name=l33 lab=outr}
C {lab_pin.sym} 580 -200 0 0 {name=l34 lab=clk}
C {lab_pin.sym} 620 -230 0 0 {name=l35 lab=vdd}
C {lab_pin.sym} 620 -200 0 0 {name=l36 lab=vdd}
T {precharge, minimum size} 640 -250 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} -200 0 0 0 {name=M9 L=0.15 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} -180 30 0 0 {name=l37 lab=sl}
C {lab_pin.sym} -220 0 0 0 {name=l38 lab=clk}
C {lab_pin.sym} -180 -30 0 0 {name=l39 lab=vdd}
C {lab_pin.sym} -180 0 0 0 {name=l40 lab=vdd}
T {clears the decision memory on sl} -160 -50 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 600 0 0 0 {name=M10 L=0.15 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 30 0 0 {name=l41 lab=sr}
C {lab_pin.sym} 580 0 0 0 {name=l42 lab=clk}
C {lab_pin.sym} 620 -30 0 0 {name=l43 lab=vdd}
C {lab_pin.sym} 620 0 0 0 {name=l44 lab=vdd}
T {clears the decision memory on sr} 640 -50 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 800 -400 0 0 {name=M19 L=0.15 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 820 -370 0 0 {name=l45 lab=set}
C {lab_pin.sym} 780 -400 0 0 {name=l46 lab=outl}
C {lab_pin.sym} 820 -430 0 0 {name=l47 lab=vdd}
C {lab_pin.sym} 820 -400 0 0 {name=l48 lab=vdd}
T {buffer, same load on outl whatever q holds} 840 -450 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 800 -600 0 0 {name=M20 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 820 -630 0 0 {name=l49 lab=set}
C {lab_pin.sym} 780 -600 0 0 {name=l50 lab=outl}
C {lab_pin.sym} 820 -570 0 0 {name=l51 lab=vss}
C {lab_pin.sym} 820 -600 0 0 {name=l52 lab=vss}
T {minimum size} 840 -560 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1000 -400 0 0 {name=M21 L=0.15 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1020 -370 0 0 {name=l53 lab=reset}
C {lab_pin.sym} 980 -400 0 0 {name=l54 lab=outr}
C {lab_pin.sym} 1020 -430 0 0 {name=l55 lab=vdd}
C {lab_pin.sym} 1020 -400 0 0 {name=l56 lab=vdd}
T {matched to M19} 1040 -450 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1000 -600 0 0 {name=M22 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1020 -630 0 0 {name=l57 lab=reset}
C {lab_pin.sym} 980 -600 0 0 {name=l58 lab=outr}
C {lab_pin.sym} 1020 -570 0 0 {name=l59 lab=vss}
C {lab_pin.sym} 1020 -600 0 0 {name=l60 lab=vss}
T {matched to M20} 1040 -560 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 800 -200 0 0 {name=M11 L=0.15 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 820 -170 0 0 {name=l61 lab=stack_q}
C {lab_pin.sym} 780 -200 0 0 {name=l62 lab=reset}
C {lab_pin.sym} 820 -230 0 0 {name=l63 lab=vdd}
C {lab_pin.sym} 820 -200 0 0 {name=l64 lab=vdd}
T {NOR gate, drives the logic input} 840 -250 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1000 -200 0 0 {name=M12 L=0.15 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1020 -170 0 0 {name=l65 lab=q}
C {lab_pin.sym} 980 -200 0 0 {name=l66 lab=qb}
C {lab_pin.sym} 1020 -230 0 0 {name=l67 lab=stack_q}
C {lab_pin.sym} 1020 -200 0 0 {name=l68 lab=vdd}
T {series pair of the NOR} 1040 -250 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 800 0 0 0 {name=M13 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 820 -30 0 0 {name=l69 lab=q}
C {lab_pin.sym} 780 0 0 0 {name=l70 lab=reset}
C {lab_pin.sym} 820 30 0 0 {name=l71 lab=vss}
C {lab_pin.sym} 820 0 0 0 {name=l72 lab=vss}
T {minimum size} 840 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 800 200 0 0 {name=M14 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 820 170 0 0 {name=l73 lab=q}
C {lab_pin.sym} 780 200 0 0 {name=l74 lab=qb}
C {lab_pin.sym} 820 230 0 0 {name=l75 lab=vss}
C {lab_pin.sym} 820 200 0 0 {name=l76 lab=vss}
T {minimum size} 840 240 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1200 -200 0 0 {name=M15 L=0.15 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 -170 0 0 {name=l77 lab=stack_qb}
C {lab_pin.sym} 1180 -200 0 0 {name=l78 lab=set}
C {lab_pin.sym} 1220 -230 0 0 {name=l79 lab=vdd}
C {lab_pin.sym} 1220 -200 0 0 {name=l80 lab=vdd}
T {as M11} 1240 -250 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1400 -200 0 0 {name=M16 L=0.15 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1420 -170 0 0 {name=l81 lab=qb}
C {lab_pin.sym} 1380 -200 0 0 {name=l82 lab=q}
C {lab_pin.sym} 1420 -230 0 0 {name=l83 lab=stack_qb}
C {lab_pin.sym} 1420 -200 0 0 {name=l84 lab=vdd}
T {as M12} 1440 -250 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 0 0 0 {name=M17 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 -30 0 0 {name=l85 lab=qb}
C {lab_pin.sym} 1180 0 0 0 {name=l86 lab=set}
C {lab_pin.sym} 1220 30 0 0 {name=l87 lab=vss}
C {lab_pin.sym} 1220 0 0 0 {name=l88 lab=vss}
T {minimum size} 1240 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 200 0 0 {name=M18 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 170 0 0 {name=l89 lab=qb}
C {lab_pin.sym} 1180 200 0 0 {name=l90 lab=q}
C {lab_pin.sym} 1220 230 0 0 {name=l91 lab=vss}
C {lab_pin.sym} 1220 200 0 0 {name=l92 lab=vss}
T {minimum size} 1240 240 0 0 0.2 0.2 {}
