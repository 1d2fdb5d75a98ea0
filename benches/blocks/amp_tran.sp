* amp_tran.sp
* ============================================================================
* amp_tran.sp  --  open amplifier integrating a half-step input
* ============================================================================

.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../../build/xschem/in_pair.spice
.include ../../build/xschem/fc_stage.spice
.include ../../build/xschem/trim_dac.spice
.include ../../spice/error_amp.spice

.param vsupply=1.8
.param vcm=0.7
.param vreset=0.9
.param vid=0.25m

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
* Input, reset and load
* ----------------------------------------------------------------------------
vcm   cm  0 {vcm}
vdiff id  0 {vid}
einp  inp cm id 0  0.5
einn  inn cm id 0 -0.5

xamp vdd vss inp inn out ib_amp ib_dac t0 t1 t2 t3 t4 t5 vss error_amp

* output shorted to the reset level for 0.5 us, then released
vrz   rz   0 pwl(0 1 0.5u 1 0.502u 0)
vrst  rst  0 {vreset}
srst  out  rst rz 0 swreset
.model swreset sw vt=0.5 vh=0.1 ron=1k roff=1e14

* latch input and switch
cload out 0 0.3p

.control
set num_threads=1
option temp=27
foreach v 0.25m -0.25m 0
  alter vdiff dc = $v
  tran 5n 1.6u
  meas tran vstart find v(out) at=0.5u
  meas tran vend   find v(out) at=1.5u
  let move_mv = 1e3*(vend - vstart)
  echo "vid = $v"
  print move_mv
  destroy all
end
quit
.endc

.end
