* two leaves as xschem and Magic write them
.subckt pair inp inn fp fn tail vss
X0 tail inn fn vss sky130_fd_pr__nfet_01v8 ad=1.45 pd=10.29 as=1.45 ps=10.29 w=10 l=5
X1 fp inp tail vss sky130_fd_pr__nfet_01v8 ad=1.45 pd=10.29 as=1.1876k
+ ps=10.29 w=10 l=5
Cw0 fp vss 1.2e-15
.ends pair
.subckt stage vdd vss fp out
XMPF1 fp pb vdd vdd sky130_fd_pr__pfet_01v8 L=11.2 W=14 nf=2 ad='int((nf+1)/2) * W/nf * 0.29'
+ as='int((nf+2)/2) * W/nf * 0.29' mult=1 m=1
XRS1 vdd s1 vss sky130_fd_pr__res_high_po W=2.85 L=163.1 mult=1 m=1
.ends stage
.subckt amp vdd vss inp inn out
xpair inp inn fp fn tail vss pair
xstage vdd vss fp out stage
.ends amp
