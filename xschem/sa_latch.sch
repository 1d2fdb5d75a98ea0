v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {StrongARM comparator} -240 -460 0 0 0.4 0.4 {}
T {buffers and set-reset latch, q holds while clk is low} 1280 -460 0 0 0.4 0.4 {}
C {iopin.sym} -240 -340 0 1 {name=p1 lab=vdd}
C {iopin.sym} -240 420 0 1 {name=p2 lab=vss}
C {iopin.sym} 160 140 0 1 {name=p3 lab=inp}
C {iopin.sym} 1000 140 0 1 {name=p4 lab=inn}
C {iopin.sym} 420 300 0 1 {name=p5 lab=clk}
C {iopin.sym} 1960 -300 0 0 {name=p6 lab=q}

C {sky130_fd_pr/nfet_01v8_lvt.sym} 220 140 0 0 {name=M1 L=1 W=8 nf=2 mult=1 model=nfet_01v8_lvt spiceprefix=X}
T {lvt for 0.7 V inputs at ss cold,
8 um2 for about 3 mV sigma,
kickback grows with area} -230 150 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 740 140 0 1 {name=M2 L=1 W=8 nf=2 mult=1 model=nfet_01v8_lvt spiceprefix=X}
T {matched to M1} 620 235 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 160 260 0 0 {name=C1 model=cap_mim_m3_1 W=11 L=11 MF=1 spiceprefix=X}
T {0.25 pF MIM, about ten times
the amplifier output, so the
kickback moves out as far
as it moves inn} -230 250 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 820 230 0 0 {name=C2 model=cap_mim_m3_1 W=11 L=11.5 MF=1 spiceprefix=X}
T {C1 and 11 fF more for the
amplifier and switch drains
on out, so the rz charge
moves both inputs alike} 860 250 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 460 300 0 0 {name=M0 L=4 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
T {long, tens of uA,
soft kickback} 495 345 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 260 -20 0 1 {name=M3 L=0.5 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
T {L 0.5 for matching,
slow decision is fine} 95 20 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 700 -20 0 0 {name=M4 L=0.5 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
T {matched to M3} 740 20 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 260 -220 0 1 {name=M5 L=0.5 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
T {long for matching} 110 -190 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 700 -220 0 0 {name=M6 L=0.5 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
T {matched to M5} 740 -190 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} -20 -220 0 0 {name=M7 L=0.15 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
T {precharge,
minimum size} 20 -190 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 980 -220 0 1 {name=M8 L=0.15 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
T {precharge,
minimum size} 830 -190 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} -140 40 0 0 {name=M9 L=0.15 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
T {clears sl,
minimum size} -110 95 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1100 40 0 1 {name=M10 L=0.15 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
T {clears sr,
minimum size} 990 95 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1340 -120 0 0 {name=M19 L=0.15 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
T {buffer, outl sees the
same load either way} 1380 -200 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1340 140 0 0 {name=M20 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
T {minimum size} 1380 180 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2660 -120 0 1 {name=M21 L=0.15 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
T {matched to M19} 2530 -200 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2660 140 0 1 {name=M22 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
T {matched to M20} 2540 180 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2360 -240 0 1 {name=M11 L=0.15 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
T {NOR to q, drives the logic,
series pair at 2 x NMOS width} 2150 -320 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2320 -140 0 0 {name=M12 L=0.15 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
T {as M11} 2370 -105 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2360 180 0 1 {name=M13 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
T {minimum size} 2240 220 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2080 180 0 0 {name=M14 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
T {minimum size} 2130 220 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1640 -240 0 0 {name=M15 L=0.15 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
T {NOR to qb, as M11} 1690 -310 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1680 -140 0 1 {name=M16 L=0.15 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
T {as M15} 1550 -105 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1640 180 0 0 {name=M17 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
T {minimum size} 1690 220 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1920 180 0 1 {name=M18 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
T {minimum size} 1800 220 0 0 0.2 0.2 {}

N -240 -340 -120 -340 {}
N -120 -340 0 -340 {}
N 0 -340 240 -340 {}
N 240 -340 720 -340 {}
N 720 -340 960 -340 {}
N 960 -340 1080 -340 {}
N 1080 -340 1360 -340 {}
N 1360 -340 1510 -340 {}
N 1510 -340 1660 -340 {}
N 1660 -340 2340 -340 {}
N 2340 -340 2490 -340 {}
N 2490 -340 2640 -340 {}

N -240 420 80 420 {}
N 80 420 160 420 {}
N 160 420 360 420 {}
N 360 420 480 420 {}
N 480 420 600 420 {}
N 600 420 820 420 {}
N 820 420 880 420 {}
N 880 420 1360 420 {}
N 1360 420 1660 420 {}
N 1660 420 1900 420 {}
N 1900 420 2100 420 {}
N 2100 420 2340 420 {}
N 2340 420 2640 420 {}

N 240 -220 240 -250 {}
N 240 -250 240 -340 {}
N 240 -190 240 -140 {}
N 240 -140 240 -80 {}
N 240 -80 240 -50 {}
C {lab_wire.sym} 240 -110 0 0 {name=l1 lab=outl}
N 240 10 240 80 {}
N 240 80 240 110 {}
C {lab_wire.sym} 240 40 0 0 {name=l2 lab=sl}
N 240 140 360 140 {}
N 360 140 360 420 {}
N 240 170 240 220 {}
N 240 220 480 220 {}
C {lab_wire.sym} 300 220 0 0 {name=l3 lab=tail}
N 480 220 720 220 {}
N 720 220 720 170 {}
N 240 -20 80 -20 {}
N 80 -20 80 420 {}
N 200 140 160 140 {}

N 720 -220 720 -250 {}
N 720 -250 720 -340 {}
N 720 -190 720 -140 {}
N 720 -140 720 -120 {}
N 720 -120 720 -50 {}
C {lab_wire.sym} 720 -90 0 0 {name=l4 lab=outr}
N 720 10 720 80 {}
N 720 80 720 110 {}
C {lab_wire.sym} 720 40 0 0 {name=l5 lab=sr}
N 720 140 600 140 {}
N 600 140 600 420 {}
N 720 -20 880 -20 {}
N 880 -20 880 420 {}
N 760 140 820 140 {}
N 820 140 1000 140 {}
N 820 140 820 200 {}
N 820 260 820 420 {}
N 160 140 160 230 {}
N 160 290 160 420 {}

N 280 -220 280 -120 {}
N 280 -120 280 -20 {}
N 680 -220 680 -80 {}
N 680 -80 680 -20 {}
N 240 -80 680 -80 {}
N 280 -120 720 -120 {}

N 480 300 480 330 {}
N 480 330 480 420 {}
N 480 270 480 220 {}
N 440 300 420 300 {}

N 0 -220 0 -250 {}
N 0 -250 0 -340 {}
N 0 -190 0 -140 {}
N 0 -140 240 -140 {}
N -40 -220 -60 -220 {}
C {lab_pin.sym} -60 -220 0 0 {name=l6 lab=clk}
N -120 40 -120 10 {}
N -120 10 -120 -340 {}
N -120 70 -120 80 {}
N -120 80 240 80 {}
N -160 40 -180 40 {}
C {lab_pin.sym} -180 40 0 0 {name=l7 lab=clk}
N 960 -220 960 -250 {}
N 960 -250 960 -340 {}
N 960 -190 960 -140 {}
N 960 -140 720 -140 {}
N 1000 -220 1020 -220 {}
C {lab_pin.sym} 1020 -220 0 1 {name=l8 lab=clk}
N 1080 40 1080 10 {}
N 1080 10 1080 -340 {}
N 1080 70 1080 80 {}
N 1080 80 720 80 {}
N 1120 40 1140 40 {}
C {lab_pin.sym} 1140 40 0 1 {name=l9 lab=clk}

N 1360 -120 1360 -150 {}
N 1360 -150 1360 -340 {}
N 1360 140 1360 170 {}
N 1360 170 1360 420 {}
N 1320 -120 1320 10 {}
N 1320 10 1320 140 {}
N 1320 10 1280 10 {}
C {lab_pin.sym} 1280 10 0 0 {name=l10 lab=outl}
N 1360 -90 1360 -40 {}
N 1360 -40 1360 110 {}
N 1360 -40 1530 -40 {}
C {lab_wire.sym} 1440 -40 0 0 {name=l11 lab=set}
N 1530 -240 1530 -40 {}
N 1530 -40 1530 180 {}
N 1530 -240 1620 -240 {}
N 1530 180 1620 180 {}

N 1660 -240 1660 -270 {}
N 1660 -270 1660 -340 {}
N 1660 -210 1660 -170 {}
C {lab_wire.sym} 1660 -190 0 0 {name=l12 lab=stack_qb}
N 1660 -140 1510 -140 {}
N 1510 -140 1510 -340 {}
N 1660 -110 1660 -60 {}
N 1660 -60 1660 150 {}
N 1660 -60 1900 -60 {}
C {lab_wire.sym} 1780 -60 0 0 {name=l13 lab=qb}
N 1900 -60 1900 150 {}
N 1900 -60 2040 -60 {}
N 1660 180 1660 210 {}
N 1660 210 1660 420 {}
N 1900 180 1900 210 {}
N 1900 210 1900 420 {}
N 1960 -300 1960 -140 {}
N 1960 -140 1960 -20 {}
N 1960 -20 1960 180 {}
N 1700 -140 1960 -140 {}
N 1940 180 1960 180 {}

N 2040 -140 2040 -60 {}
N 2040 -60 2040 180 {}
N 2040 -140 2300 -140 {}
N 2040 180 2060 180 {}
N 2340 -240 2340 -270 {}
N 2340 -270 2340 -340 {}
N 2340 -210 2340 -170 {}
C {lab_wire.sym} 2340 -190 0 0 {name=l14 lab=stack_q}
N 2340 -140 2490 -140 {}
N 2490 -140 2490 -340 {}
N 2340 -110 2340 -20 {}
N 2340 -20 2340 150 {}
N 2340 -20 2100 -20 {}
N 2100 -20 2100 150 {}
N 2100 -20 1960 -20 {}
N 2340 180 2340 210 {}
N 2340 210 2340 420 {}
N 2100 180 2100 210 {}
N 2100 210 2100 420 {}

N 2470 -240 2470 -40 {}
N 2470 -40 2470 180 {}
N 2470 -240 2380 -240 {}
N 2470 180 2380 180 {}
N 2640 -120 2640 -150 {}
N 2640 -150 2640 -340 {}
N 2640 140 2640 170 {}
N 2640 170 2640 420 {}
N 2680 -120 2680 10 {}
N 2680 10 2680 140 {}
N 2680 10 2720 10 {}
C {lab_pin.sym} 2720 10 0 1 {name=l15 lab=outr}
N 2640 -90 2640 -40 {}
N 2640 -40 2640 110 {}
N 2640 -40 2470 -40 {}
C {lab_wire.sym} 2560 -40 0 0 {name=l16 lab=reset}
