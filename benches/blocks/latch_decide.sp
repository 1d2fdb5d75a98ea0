* latch_decide.sp
* ============================================================================
* latch_decide.sp  --  sa_latch decision, hold and idle current
* ============================================================================

* ----------------------------------------------------------------------------
* Corner
* ----------------------------------------------------------------------------
* The other corners replace these four lines: ss with temp -20, vdd 1.62 and
* vcm 0.7, ff with temp 85, vdd 1.98 and vcm 1.2.
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.temp 27
.param vdd=1.8
.param vcm=0.9

.include /opt/pdk/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
.include ../../build/xschem/sa_latch.spice

.param vdiff=2m
.csparam vdd={vdd}
.csparam vdiff={vdiff}

vdd   vdd 0 {vdd}
vss   vss 0 0

* ----------------------------------------------------------------------------
* Inputs
* ----------------------------------------------------------------------------
* Both inputs see the output node's source, 1 Mohm and 0.25 pF, so that the
* kickback stays common mode. The sign of the difference flips between
* strobes.
vsign sign 0 pwl(0 1 2.6u 1 2.61u -1 4.6u -1 4.61u 1 6.6u 1 6.61u -1)
einp  inp_src 0 vol='vcm + v(sign)*vdiff/2'
einn  inn_src 0 vol='vcm - v(sign)*vdiff/2'
vacp  inp_ac inp_src dc 0 ac 1
rinp  inp_ac inp 1meg
cinp  inp vss 0.25p
rinn  inn_src inn 1meg
cinn  inn vss 0.25p

* strobe from a kit buffer, 0.5 us high every 2 us
vstb  stb_src 0 pulse(0 {vdd} 1.5u 2n 2n 498n 2u)
rstb  stb_src stb_in 1k
xbuf  stb_in vss vss vdd vdd strobe sky130_fd_sc_hd__buf_2

xdut  vdd vss inp inn strobe q sa_latch

* logic input load and wire load estimate
xload q vss vss vdd vdd q_load sky130_fd_sc_hd__inv_2
cwire q vss 10f

.control
set num_threads=1
save inp inn strobe q sign i(vdd) i(vacp)
* The default truncation tolerance lets steps jump across the regeneration,
* which decided the wrong way at ff, so trtol and the step are tightened.
option trtol=1
tran 0.1n 8.5u 0 0.1n

let vh = vdd/2
let pass = 0
meas tran q1 find v(q) at=1.99u
meas tran q1h find v(q) at=3.4u
meas tran q2 find v(q) at=3.99u
meas tran q2h find v(q) at=5.4u
meas tran q3 find v(q) at=5.99u
meas tran q4 find v(q) at=7.99u
let decisions = (q1 gt vh) + (q1h gt vh) + (q2 lt vh) + (q2h lt vh) + (q3 gt vh) + (q4 lt vh)
print decisions

* decision time, q falling on the second strobe and rising on the third
meas tran ts2 when v(strobe)=$&vh rise=2
meas tran tq2 when v(q)=$&vh fall=1 td=3.4u
meas tran ts3 when v(strobe)=$&vh rise=3
meas tran tq3 when v(q)=$&vh rise=1 td=5.4u
let decide_ns = 1e9*max(tq2 - ts2, tq3 - ts3)
print decide_ns

* kickback, the drop of inp while strobe is high
meas tran inp_rest find v(inp) at=1.49u
meas tran inp_low min v(inp) from=1.5u to=2u
let kickback_mv = 1000*(inp_rest - inp_low)
print kickback_mv

* idle current with strobe low, after a decision
meas tran iidle avg i(vdd) from=4.5u to=5.4u
let idle_na = -iidle*1e9
print idle_na

* input capacitance of inp with strobe low
op
ac dec 2 100k 100k
let cin_ff = 1e15*abs(imag(i(vacp)))/(2*pi*100e3) - 250
print cin_ff
quit
.endc

.end
