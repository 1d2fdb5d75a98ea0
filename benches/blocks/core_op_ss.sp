* core_op_ss.sp
* ============================================================================
* core_op_ss.sp  --  DTMOST core operating point, slow and cold
* ============================================================================

.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice ss
.param vsup=1.62 tramp=10u
.option temp=-20
.include core_dut.inc

* Error amplifier stand-in for this testbench only: high-gain VCVS through
* 1 Mohm, output rises when B is above A
bamp    vg_amp 0 v = max(0.05, min(v(vdd) - 0.05, 0.9 + 3000 * (v(b) - v(a))))
ramp    vg_amp vg 1meg

.control
set num_threads=1
op
let idt    = @m.xcore.xpair.xdt1.msky130_fd_pr__pfet_01v8[id] + @m.xcore.xpair.xdt1.msky130_fd_pr__pfet_01v8[ibs]
let ibr    = -@m.xcore.xmirror.xmp1.msky130_fd_pr__pfet_01v8_lvt[id]
let ibr3   = -@m.xcore.xmirror.xmp3.msky130_fd_pr__pfet_01v8_lvt[id]
let gm1    = @m.xcore.xmirror.xmp1.msky130_fd_pr__pfet_01v8_lvt[gm]
let irep   = @m.xsu.xmrd.msky130_fd_pr__pfet_01v8[id]
let isu    = i(vsense)
print v(vref) v(vg) v(a) v(b) v(xcore.c) v(core_ok) v(xsu.z)
print v(xcore.xmirror.s3) v(xcore.xmirror.d3) v(xcore.xmirror.ncas)
print idt ibr ibr3 gm1 irep isu i(vamp) i(vdac) i(vcal_i) i(vsupply)
.endc
.end
