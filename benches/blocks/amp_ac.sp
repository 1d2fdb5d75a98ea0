* amp_ac.sp
* ============================================================================
* amp_ac.sp  --  error amplifier open-loop gain into the hold capacitor
* ============================================================================

.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../../build/xschem/in_pair.spice
.include ../../build/xschem/fc_stage.spice
.include ../../build/xschem/trim_dac.spice
.include ../../spice/error_amp.spice

.param vsupply=1.8
.param vcm=0.6
.param vout=0.9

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
* Input and DC servo
* ----------------------------------------------------------------------------
* The servo pole sits near 1e-13 Hz, so it sets the output level and leaves
* the loop open at every frequency of the sweep.
vcm    cm  0 {vcm}
vin    inp cm dc 0 ac 1
eserv  sv  0 out 0 1
rserv  sv  svf 1e12
cserv  svf 0 1
vtgt   tgt 0 {vout}
einn   inn cm svf tgt 1

xamp vdd vss inp inn out ib_amp ib_dac t0 t1 t2 t3 t4 t5 vss error_amp

* hold capacitor
cload out vdd 10p

.control
set num_threads=1
option temp=27
set olist = ( 0.6 0.9 1.2 )
foreach v $olist
  alter vtgt dc = $v
  ac dec 20 0.1 100meg
  let gdb = db(v(out))
  let ph = 180*cph(v(out))/pi
  echo "vout = $v"
  meas ac gain_db find gdb at=1
  meas ac gbw when gdb=0
  meas ac phase_deg find ph when gdb=0
  meas ac phase_200k find ph at=200k
  meas ac phase_2meg find ph at=2meg
  let g3 = gain_db - 3
  meas ac f3db when gdb=$&g3 fall=1
  destroy all
end
quit
.endc

.end
