* in_pair: input-referred offset of the amplifier input pair
* ============================================================================
* in_pair.sp  --  input pair offset at its operating point
* ============================================================================

* Operating point of the pair inside the error amplifier: the tail copy sinks
* twice ib_amp (2 uA), the inputs sit at VSG of the DTMOSTs (about 0.7 V) and
* the folding nodes are held one PMOS drop (0.32 V) below VDD.
.param itail=2u
.param vcm=0.7
.param vfold=0.32

xdut inp inn fp fn tail vss in_pair

vss  vss 0 0
vcm  cm  0 {vcm}
vid  id  0 0
einp inp cm id 0  0.5
einn inn cm id 0 -0.5
vfp  fp  0 {vdd - vfold}
vfn  fn  0 {vdd - vfold}
itl  tail 0 {itail}

* ----------------------------------------------------------------------------
* Offset: the differential input at which the drain currents are equal
* ----------------------------------------------------------------------------
.control
set num_threads=1
dc vid -10m 10m 20u
let split = i(vfp) - i(vfn)
meas dc vos when split=0
let offset_mv = 1e3 * vos
echo "offset_mv = $&offset_mv"
.endc

.end
