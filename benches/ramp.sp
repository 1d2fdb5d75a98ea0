* ramp: whole reference with its logic after a supply ramp
* ============================================================================
* ramp.sp  --  power-up, calibration and settling of dasrefcal
* ============================================================================

.include ../spice/dasrefcal.spice

.param vdd=1.8
.param tramp=10u
.param tstop={tramp+50u}
.param trst={tramp+2u}
.csparam tramp={tramp}
.csparam tstop={tstop}
.csparam vsupply={vdd}

* A step that spans a clock edge lets a flop take data that the same edge
* launched, and the state machine then lands in a wrong state. The two
* sources below put breakpoints 0 to 4 ns after every clock edge, so the step
* is short there, and trtol=1 keeps the latch decisions exact. KLU cuts the
* run time by a quarter.
.options trtol=1 klu

* supply ramp through the source impedance of the chip supply
vsup  sup   0 pwl(0 0 {tramp} {vdd})
rsup  sup   vdd 2
vgnd  vss   0 0

* 1 MHz clock and power-on reset from kit buffers on the same supply
vclk  clk_src 0 pulse(0 {vdd} 0.5u 2n 2n 498n 1u)
rclk  clk_src clk_in 1k
xbclk clk_in vss vss vdd vdd clk sky130_fd_sc_hd__buf_2
vrst  rst_src 0 pwl(0 0 {trst} 0 {trst+10n} {vdd})
rrst  rst_src rst_in 1k
xbrst rst_in vss vss vdd vdd rst_n sky130_fd_sc_hd__buf_2

* breakpoints after every clock edge, not connected to the circuit
vedge1 edge1  0 pulse(0 1m 0.5u 0.25n 0.25n 0.5n 0.5u)
redge1 edge1  0 1k
vedge2 edge2  0 pulse(0 1m 0.5015u 0.5n 1n 1n 0.5u)
redge2 edge2  0 1k

xdut vdd vss vref clk rst_n done dasrefcal

* reference buffer inputs and wiring
xcload vref vss sky130_fd_pr__cap_mim_m3_1 w=32 l=31 mf=1 m=1

.control
set num_threads=1
save v(vref) v(done) v(xdut.cal) v(xdut.t0) v(xdut.t1) v(xdut.t2) v(xdut.t3) v(xdut.t4) v(xdut.t5) i(vsup) v(vdd) v(xdut.xanalog.a) v(xdut.xanalog.b)
tran 10n $&tstop 0 100n

* Copy the output first, because the measure named vref shadows v(vref).
let vout = v(vref)
let vh = vsupply/2
let tend = tstop - 0.5u
meas tran vref avg vout from=$&tend to=$&tstop
let vref_mv = vref*1000
print vref_mv

* cal and done edges, taken from the samples so that a calibration that
* never ends gives a late time rather than a failed measure
let cal_high = v(xdut.cal) gt vh
let tcal = vecmin(time + (1 - cal_high))
if tcal > tend
  let tcal = tend
end
let tpre = tcal - 0.1u
meas tran vref_precal find vout at=$&tpre

* done, then the last sample outside the 0.5% band
let done_high = v(done) gt vh
let tdone = vecmin(time + (1 - done_high))
let outside = abs(vout - vref) gt 0.005*vref
let tlast = vecmax(outside*time)
let tready = tdone
if tlast > tdone
  let tready = tlast
end
let ready_us = (tready - tramp)*1e6
print ready_us

* largest error of VREF from the done edge on; a run without done reads 100%
let after_done = time ge tdone
let done_err_pct = 100*vecmax(after_done*abs(vout - vref))/vref
if tdone > tend
  let done_err_pct = 100
end
print done_err_pct

* how far VREF moved over the last 5 us, so that the final value above is a
* settled one and not a point on a slow tail
let tlate = tstop - 5u
meas tran late_max max vout from=$&tlate to=$&tstop
meas tran late_min min vout from=$&tlate to=$&tstop
let late_drift_pct = 100*(late_max - late_min)/vref
print late_drift_pct

* input offset left after the trim, as the closed loop holds it
let branch_diff = v(xdut.xanalog.b) - v(xdut.xanalog.a)
meas tran offset_res avg branch_diff from=$&tend to=$&tstop
let offset_res_mv = offset_res*1000
print offset_res_mv

* supply current over 10 us after done, logic included
let tidd = tdone
if tidd > tstop - 10u
  let tidd = tstop - 10u
end
let tidd_end = tidd + 10u
meas tran isup avg i(vsup) from=$&tidd to=$&tidd_end
let idd_ua = -isup*1e6
print idd_ua

* code found
meas tran c0 find v(xdut.t0) at=$&tend
meas tran c1 find v(xdut.t1) at=$&tend
meas tran c2 find v(xdut.t2) at=$&tend
meas tran c3 find v(xdut.t3) at=$&tend
meas tran c4 find v(xdut.t4) at=$&tend
meas tran c5 find v(xdut.t5) at=$&tend
let code = (c0 gt vh) + 2*(c1 gt vh) + 4*(c2 gt vh) + 8*(c3 gt vh) + 16*(c4 gt vh) + 32*(c5 gt vh)
print code
wrdata ramp_wave.txt vout v(done) v(xdut.cal) v(vdd)
.endc

.end
