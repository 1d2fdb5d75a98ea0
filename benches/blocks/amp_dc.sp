* amp_dc.sp
* ============================================================================
* amp_dc.sp  --  error amplifier offset, swing and supply current
* ============================================================================

.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../../build/xschem/in_pair.spice
.include ../../build/xschem/fc_stage.spice
.include ../../build/xschem/trim_dac.spice
.include ../../spice/error_amp.spice

.param vsupply=1.8
.param vcm=0.6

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
* Differential input around the common mode
* ----------------------------------------------------------------------------
vcm  cm 0 {vcm}
vid  id 0 0
einp inp cm id 0  0.5
einn inn cm id 0 -0.5

xamp vdd vss inp inn out ib_amp ib_dac t0 t1 t2 t3 t4 t5 vss error_amp

.control
set num_threads=1
option temp=27
set vlist = ( 0.6 0.85 )
foreach v $vlist
  alter vcm dc = $v
  op
  echo "vcm = $v"
  print v(out) v(xamp.tail) v(xamp.fp) v(xamp.fn) v(xamp.xstage.pb) v(xamp.xstage.pc) v(xamp.xstage.nc) v(xamp.xstage.mir) v(xamp.xstage.xa)
  let idd_ua = -i(vdd)*1e6
  print idd_ua

  dc vid -3m 3m 5u
  meas dc vos_060 when v(out)=0.6
  meas dc vos_090 when v(out)=0.9
  meas dc vos_120 when v(out)=1.2
  let gain = deriv(v(out))
  meas dc out_low  find v(out) when gain=3162 rise=1
  meas dc out_high find v(out) when gain=3162 fall=last
  destroy all

  dc vid -60m 60m 1m
  meas dc out_min min v(out)
  meas dc out_max max v(out)
  destroy all
end
quit
.endc

.end
