* dt_pair: PTAT drop of the 8:1 DTMOST pair
* ============================================================================
* dt_pair.sp  --  PTAT drop of the DTMOST pair at its design current
* ============================================================================

* With A equal to B in the core, the R2 currents cancel and DT1 and the eight
* DT2 units carry the same total current, 2.1 uA at 27 C.  The current is
* PTAT here, as n VT ln 8 / R1 makes it, so each corner sits at its own
* density.
.param idt=2.1u
.param tnom_k=300.15

xdut a c vss dt_pair

bia  0 a i = {idt} * (temper + 273.15) / {tnom_k}
bic  0 c i = {idt} * (temper + 273.15) / {tnom_k}
vgnd vss 0 0

.control
op
let dvsg_mv = 1000 * (v(a) - v(c))
let vsg_a   = v(a)
echo "dvsg_mv = $&dvsg_mv"
echo "vsg_a = $&vsg_a"
.endc

.end
