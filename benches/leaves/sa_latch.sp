* sa_latch: input offset with kickback, out against the VTH replica
* ============================================================================
* sa_latch.sp  --  latch offset, hysteresis and kickback in the search
* ============================================================================

* ----------------------------------------------------------------------------
* Drive levels
* ----------------------------------------------------------------------------
* The drive steps once a cycle while out is shorted to vth, up through
* nlevels cycles and back down, so that each strobe sees a new level. Levels
* are 1 mV apart within nfine steps of the centre and coarse beyond. cest
* scales the current to out's expected capacitance, so the levels are only
* nominal and the strobes record the difference actually reached. The centre
* takes back the 4 to 14 mV that out gains at zero drive over the corners,
* mostly charge from the zeroing switch.
.param cest=0.3p
.param centre=-9m
.param nfine=18
.param ncoarse=8
.param fine=1m
.param coarse=20m
.param nlevels={2*(nfine + ncoarse) + 1}
.param icas=1.2u
.param vfold=0.32
.param vmir=0.25
.param vcm=0.7
.csparam vsupply={vdd}
.csparam nlevels={nlevels}
.csparam nfine={nfine}
.csparam ncoarse={ncoarse}
.csparam fine={fine}
.csparam coarse={coarse}
.csparam cest={cest}
.csparam centre={centre}

vdd   vdd 0 {vdd}
vss   vss 0 0

* ----------------------------------------------------------------------------
* Search timing
* ----------------------------------------------------------------------------
* rz is high for the first half cycle and strobe for the last, as the logic
* makes them from the 1 MHz clock. The run starts inside rz, so that the
* operating point has out shorted to vth.
vrz   rz_src  0 pulse({vdd} 0 0.5u 2n 2n 1.496u 2u)
rrz   rz_src  rz_in 1k
xbrz  rz_in vss vss vdd vdd rz sky130_fd_sc_hd__buf_2
vstb  stb_src 0 pulse(0 {vdd} 1.5u 2n 2n 0.498u 2u)
rstb  stb_src stb_in 1k
xbstb stb_in vss vss vdd vdd strobe sky130_fd_sc_hd__buf_2

* breakpoints after every edge, not connected to the circuit
vedge edge 0 pulse(0 1m 0.5u 0.25n 0.25n 0.5n 0.5u)
redge edge 0 1k

* ----------------------------------------------------------------------------
* Amplifier output
* ----------------------------------------------------------------------------
* Copies of the folded-cascode output pair give out its capacitance and
* impedance. Ideal currents feed their sources, so that the drive is exact
* and the stage's own mismatch does not move it.
vpf   pfold 0 {vdd - vfold}
xmpb  pc pc pfold vdd sky130_fd_pr__pfet_01v8 l=1 w=8 nf=2
+ ad=1.16 as=2.32 pd=8.58 ps=17.16
ipb   pc vss {icas}
xmpc  out pc fn vdd sky130_fd_pr__pfet_01v8 l=1 w=8 nf=2
+ ad=1.16 as=2.32 pd=8.58 ps=17.16

vnm   nmir 0 {vmir}
xmnb  nc nc nmir vss sky130_fd_pr__nfet_01v8 l=1 w=8 nf=2
+ ad=1.16 as=2.32 pd=8.58 ps=17.16
inb   vdd nc {icas}
xmnc  out nc xb vss sky130_fd_pr__nfet_01v8 l=1 w=8 nf=2
+ ad=1.16 as=2.32 pd=8.58 ps=17.16

ifn   vdd fn {icas}
ixb   xb  vss {icas}

* staircase, changed at the start of each rz pulse
bdrv  vdd fn i = {cest/1u}*level(time)
.func step(t) {floor(t/2u)}
.func rank(t) {min(step(t), 2*nlevels - 1 - step(t)) - (nlevels - 1)/2}
.func level(t) {centre + fine*rank(t) + (coarse - fine)*sgn(rank(t))*max(abs(rank(t)) - nfine, 0)}

* ----------------------------------------------------------------------------
* Zeroing switch and VTH replica
* ----------------------------------------------------------------------------
* The core's 1 uA copy, a supply-side source into ib. During the search the
* amplifier inputs sit on a, and VG is held within 0.2 V of vth.
ical  vdd ib 1u
va    a 0 {vcm}
vb    b 0 {vcm}
cinp  inp vss 20f
evg   vg 0 vth 0 1
xsw   vdd vss a b inp out vg vth vdd rz ib cal_switch

xdut  vdd vss out vth strobe q sa_latch

* logic input load and wire load estimate
xload q vss vss vdd vdd q_load sky130_fd_sc_hd__inv_2
cwire q vss 10f

* regeneration, for the decision time
bsep  sep 0 v = abs(v(xdut.outl) - v(xdut.outr))

.control
set num_threads=1
* The default truncation tolerance lets a step jump across the regeneration.
option trtol=1
save out vth q strobe sep xdut.inn_gate
let count = 2*nlevels
let tstop = 2u*count
tran 1n $&tstop 0 5n

* ----------------------------------------------------------------------------
* One line for each strobe
* ----------------------------------------------------------------------------
* out - vth 2 ns before the strobe, q just before the next rising clock edge,
* the dip of each input within 20 ns of the strobe, the decision time and
* the latch's inn gate against vth.
let vh = vsupply/2
echo "strobe index direction drive_na dv_mv q kick_out_mv kick_vth_mv decide_ns settle_mv" > strobes.txt
let k = 0
while k < count
  let ts = 2u*k + 1.5u
  let tb = ts - 2n
  let te = ts + 20n
  let tq = ts + 0.49u
  let rise = k + 1
  let m = k
  let direction = 1
  if k ge nlevels
    let m = count - 1 - k
    let direction = -1
  end
  let rank = m - (nlevels - 1)/2
  let level = centre + fine*rank
  if rank gt nfine
    let level = level + (coarse - fine)*(rank - nfine)
  end
  if rank lt -nfine
    let level = level + (coarse - fine)*(rank + nfine)
  end
  let drive_na = 1e9*cest/1u*level
  meas tran out_b find v(out) at=$&tb
  meas tran vth_b find v(vth) at=$&tb
  meas tran gate_b find v(xdut.inn_gate) at=$&tb
  meas tran out_m min v(out) from=$&ts to=$&te
  meas tran vth_m min v(vth) from=$&ts to=$&te
  meas tran q_a find v(q) at=$&tq
  meas tran t_strobe when v(strobe)=$&vh rise=$&rise
  * a decision that never comes reads as a time of zero, not the last one
  let t_sep = 0
  meas tran t_sep when v(sep)=$&vh rise=1 td=$&ts
  let dv_mv = 1000*(out_b - vth_b)
  let q_high = q_a gt vh
  let kick_out_mv = 1000*(out_b - out_m)
  let kick_vth_mv = 1000*(vth_b - vth_m)
  let decide_ns = 1e9*(t_sep - t_strobe)
  let settle_mv = 1000*(gate_b - vth_b)
  echo "strobe $&k $&direction $&drive_na $&dv_mv $&q_high $&kick_out_mv $&kick_vth_mv $&decide_ns $&settle_mv" >> strobes.txt
  let k = k + 1
end
quit
.endc

.end
