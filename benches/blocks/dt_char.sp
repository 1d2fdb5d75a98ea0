* dt_char.sp
* ============================================================================
* dt_char.sp  --  DTMOST unit VSG over temperature and current density
* ============================================================================

.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt

* ----------------------------------------------------------------------------
* Unit geometries
* ----------------------------------------------------------------------------
* Even finger count, drains (vss) at both ends and sources inside, so the
* source diffusion is nf/2 strips and the drain diffusion nf/2+1 strips.
.param w1=500 l1=0.5 nf1=20
.param w2=250 l2=1   nf2=10
.param w3=128 l3=2   nf3=8
.param w4=64  l4=4   nf4=4
.param w5=20  l5=10  nf5=4

.subckt dtunit s vss w=1 l=1 nf=2
xm vss vss s vss sky130_fd_pr__pfet_01v8 w={w} l={l} nf={nf}
+ as={(nf/2)*(w/nf)*0.29}   ad={(nf/2+1)*(w/nf)*0.29}
+ ps={2*(nf/2)*(w/nf+0.29)} pd={2*(nf/2+1)*(w/nf+0.29)}
+ nrs={0.29/w} nrd={0.29/w} sa=0 sb=0 sd=0
.ends dtunit

* ----------------------------------------------------------------------------
* Units under test
* ----------------------------------------------------------------------------
* sweep holds log10 of the density in A per um of gate width
vsweep sweep 0 -8

x1 s1 0 dtunit w={w1} l={l1} nf={nf1}
x2 s2 0 dtunit w={w2} l={l2} nf={nf2}
x3 s3 0 dtunit w={w3} l={l3} nf={nf3}
x4 s4 0 dtunit w={w4} l={l4} nf={nf4}
x5 s5 0 dtunit w={w5} l={l5} nf={nf5}

b1 0 s1 i={w1*pow(10, v(sweep))}
b2 0 s2 i={w2*pow(10, v(sweep))}
b3 0 s3 i={w3*pow(10, v(sweep))}
b4 0 s4 i={w4*pow(10, v(sweep))}
b5 0 s5 i={w5*pow(10, v(sweep))}

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
foreach t -20 -12.5 -5 2.5 10 17.5 25 27 32.5 40 47.5 55 62.5 70 77.5 85
  option temp=$t
  dc vsweep -10.2 -6.8 0.02
  wrdata dt_char_{$t}.dat v(s1) v(s2) v(s3) v(s4) v(s5)
  destroy all
end
quit
.endc

.end
