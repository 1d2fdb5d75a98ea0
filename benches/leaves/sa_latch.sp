* sa_latch: input offset with kickback, out against the sampled threshold
* ============================================================================
* sa_latch.sp  --  latch offset, hysteresis and kickback in the search
* ============================================================================

* ----------------------------------------------------------------------------
* Drive levels
* ----------------------------------------------------------------------------
* Every measured level follows a swing step that drives out far from the
* threshold, as the trials of the search do, so that the strobe sees what a
* large excursion of out leaves behind. The swings go low during the up
* sweep and high during the down sweep. Levels are fine within nfine steps
* of the centre and coarse beyond. cest scales the current to out's expected
* capacitance, so the levels are only nominal. The figures refer the
* threshold to the drive, which is what the search compares, so charge from
* the switches and any movement of the threshold count as latch offset.
.param cest=0.3p
.param centre=0
.param nfine=10
.param ncoarse=5
.param fine=1.5m
.param coarse=25m
.param swing=0.3
.param nlevels={2*(nfine + ncoarse) + 1}
.param icas=2.4u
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
xmpb  pc pc pfold vdd sky130_fd_pr__pfet_01v8 l=1 w=16 nf=4
+ ad=2.32 as=3.48 pd=17.16 ps=25.74
ipb   pc vss {icas}
xmpc  out pc fn vdd sky130_fd_pr__pfet_01v8 l=1 w=16 nf=4
+ ad=2.32 as=3.48 pd=17.16 ps=25.74

vnm   nmir 0 {vmir}
xmnb  nc nc nmir vss sky130_fd_pr__nfet_01v8 l=1 w=16 nf=4
+ ad=2.32 as=3.48 pd=17.16 ps=25.74
inb   vdd nc {icas}
xmnc  out nc xb vss sky130_fd_pr__nfet_01v8 l=1 w=16 nf=4
+ ad=2.32 as=3.48 pd=17.16 ps=25.74

ifn   vdd fn {icas}
ixb   xb  vss {icas}

* swing and level steps, changed at the start of each rz pulse
bdrv  vdd fn i = {cest/1u}*level(time)
.func step(t) {floor(t/2u)}
.func pair(t) {floor(step(t)/2)}
.func measured(t) {step(t) - 2*pair(t)}
.func side(t) {sgn(pair(t) - nlevels + 0.5)}
.func rank(t) {min(pair(t), 2*nlevels - 1 - pair(t)) - (nlevels - 1)/2}
.func fixed(t) {centre + fine*rank(t) + (coarse - fine)*sgn(rank(t))*max(abs(rank(t)) - nfine, 0)}
.func level(t) {measured(t)*fixed(t) + (1 - measured(t))*swing*side(t)}

* ----------------------------------------------------------------------------
* Zeroing switch, VTH replica and threshold sample
* ----------------------------------------------------------------------------
* The core's 1 uA copy, a supply-side source into ib. During the search the
* amplifier inputs sit on a, and VG is held within 0.2 V of vth. The latch
* compares out with the sampled threshold vth_s.
ical  vdd ib 1u
va    a 0 {vcm}
vb    b 0 {vcm}
cinp  inp vss 20f
evg   vg 0 vth 0 1
xsw   vdd vss a b inp out vg vth vth_s vdd rz ib cal_switch

xdut  vdd vss out vth_s strobe q sa_latch

* logic input load and wire load estimate
xload q vss vss vdd vdd q_load sky130_fd_sc_hd__inv_2
cwire q vss 10f

* regeneration, for the decision time
bsep  sep 0 v = abs(v(xdut.outl) - v(xdut.outr))

.control
set num_threads=1
* The default truncation tolerance lets a step jump across the regeneration.
option trtol=1
save out vth_s q strobe sep
let count = 4*nlevels
let tstop = 2u*count
tran 1n $&tstop 0 5n

* ----------------------------------------------------------------------------
* One line for each measured strobe
* ----------------------------------------------------------------------------
* out - vth_s 2 ns before the strobe, q just before the next rising clock
* edge, the dip of each input within 20 ns of the strobe, the decision time,
* out - vth_s 20 ns after rz falls, and the movement of vth_s from then to
* the strobe.
let vh = vsupply/2
echo "strobe index direction drive_na dv_mv q kick_out_mv kick_inn_mv decide_ns start_mv drift_mv" > strobes.txt
let j = 0
while j < 2*nlevels
  let k = 2*j + 1
  let tr = 2u*k + 0.52u
  let ts = 2u*k + 1.5u
  let tb = ts - 2n
  let te = ts + 20n
  let tq = ts + 0.49u
  let rise = k + 1
  let m = j
  let direction = 1
  if j ge nlevels
    let m = 2*nlevels - 1 - j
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
  meas tran out_r find v(out) at=$&tr
  meas tran inn_r find v(vth_s) at=$&tr
  meas tran out_b find v(out) at=$&tb
  meas tran inn_b find v(vth_s) at=$&tb
  meas tran out_m min v(out) from=$&ts to=$&te
  meas tran inn_m min v(vth_s) from=$&ts to=$&te
  meas tran q_a find v(q) at=$&tq
  meas tran t_strobe when v(strobe)=$&vh rise=$&rise
  * a decision that never comes reads as a time of zero, not the last one
  let t_sep = 0
  meas tran t_sep when v(sep)=$&vh rise=1 td=$&ts
  let dv_mv = 1000*(out_b - inn_b)
  let q_high = q_a gt vh
  let kick_out_mv = 1000*(out_b - out_m)
  let kick_inn_mv = 1000*(inn_b - inn_m)
  let decide_ns = 1e9*(t_sep - t_strobe)
  let start_mv = 1000*(out_r - inn_r)
  let drift_mv = 1000*(inn_b - inn_r)
  echo "strobe $&k $&direction $&drive_na $&dv_mv $&q_high $&kick_out_mv $&kick_inn_mv $&decide_ns $&start_mv $&drift_mv" >> strobes.txt
  let j = j + 1
end
quit
.endc

.end
