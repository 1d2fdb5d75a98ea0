* amp_mc.sp
* ============================================================================
* amp_mc.sp  --  error amplifier offset with kit mismatch, one seed
* ============================================================================

.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt_mm
.options seed=1
.include ../../build/xschem/in_pair.spice
.include ../../build/xschem/fc_stage.spice
.include ../../build/xschem/trim_dac.spice
.include ../../spice/error_amp.spice

.param vsupply=1.8
.param vcm=0.7
.param vout=0.9
.csparam vsupply={vsupply}

* ----------------------------------------------------------------------------
* Supplies, bias and code
* ----------------------------------------------------------------------------
vdd   vdd  0 {vsupply}
vss   vss  0 0
vbias bsup 0 {vsupply}
iamp  bsup ib_amp 2u
idac  bsup ib_dac 1u

vt0 t0 0 0
vt1 t1 0 0
vt2 t2 0 0
vt3 t3 0 0
vt4 t4 0 0
vt5 t5 0 {vsupply}

* ----------------------------------------------------------------------------
* Unity feedback with the output held at vout
* ----------------------------------------------------------------------------
vcm   cm  0 {vcm}
vinp  inp cm 0
vtgt  tgt 0 {vout}
einn  inn cm out tgt 1

xamp vdd vss inp inn out ib_amp ib_dac t0 t1 t2 t3 t4 t5 vss error_amp

.control
set num_threads=1
option temp=27
let vos_mv = vector(3)

* code 100000, then 000000 and 111111 for the range
op
let vos_mv[0] = 1e3*(v(inp) - v(inn))
destroy
alter vt5 dc = 0
op
let vos_mv[1] = 1e3*(v(inp) - v(inn))
destroy
alter vt0 dc = vsupply
alter vt1 dc = vsupply
alter vt2 dc = vsupply
alter vt3 dc = vsupply
alter vt4 dc = vsupply
alter vt5 dc = vsupply
op
let vos_mv[2] = 1e3*(v(inp) - v(inn))
destroy
let offset_mv = vos_mv[0]
let low_mv = vos_mv[1]
let high_mv = vos_mv[2]
print offset_mv low_mv high_mv
quit
.endc

.end
