* amp_trim.sp
* ============================================================================
* amp_trim.sp  --  trim DAC step and range referred to the input
* ============================================================================

.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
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
vt5 t5 0 0

* ----------------------------------------------------------------------------
* Unity feedback with the output held at vout
* ----------------------------------------------------------------------------
* At DC inn follows out - vout, so v(inp) - v(inn) is the input that the
* amplifier needs to put its output at vout.
vcm   cm  0 {vcm}
vinp  inp cm 0
vtgt  tgt 0 {vout}
einn  inn cm out tgt 1

xamp vdd vss inp inn out ib_amp ib_dac t0 t1 t2 t3 t4 t5 vss error_amp

.control
set num_threads=1
let vhigh = vsupply
foreach t -20 27 85
  option temp=$t
  let vin = vector(64)
  let code = 0
  while code < 64
    let b0 = vhigh*(floor(code/1)  - 2*floor(code/2))
    let b1 = vhigh*(floor(code/2)  - 2*floor(code/4))
    let b2 = vhigh*(floor(code/4)  - 2*floor(code/8))
    let b3 = vhigh*(floor(code/8)  - 2*floor(code/16))
    let b4 = vhigh*(floor(code/16) - 2*floor(code/32))
    let b5 = vhigh*(floor(code/32) - 2*floor(code/64))
    alter vt0 dc = $&b0
    alter vt1 dc = $&b1
    alter vt2 dc = $&b2
    alter vt3 dc = $&b3
    alter vt4 dc = $&b4
    alter vt5 dc = $&b5
    op
    let vin[code] = v(inp) - v(inn)
    destroy
    let code = code + 1
  end
  let step = vin[1,63] - vin[0,62]
  let lsb_mv = 1e3*(vin[63] - vin[0])/63
  let step_min_mv = 1e3*minimum(step)
  let step_max_mv = 1e3*maximum(step)
  let zero_mv = 1e3*vin[32]
  let low_mv = 1e3*vin[0]
  let high_mv = 1e3*vin[63]
  echo "temp = $t"
  print lsb_mv step_min_mv step_max_mv zero_mv low_mv high_mv
  let vin_mv = 1e3*vin
  print vin_mv > amp_trim_{$t}.txt
end
quit
.endc

.end
