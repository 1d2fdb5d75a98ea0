* r_ratio: match of R2A against R2B
* ============================================================================
* r_ratio.sp  --  R2A against R2B at the core's operating point
* ============================================================================

* Nodes held where the closed loop puts them at tt (A = B at the VSG of DT1,
* C one PTAT drop below, VREF at 0.649 V), so that every unit sees its own
* voltage coefficient. The array draws no supply current.
.param vab   = 0.685
.param vptat = 0.076
.param vout  = 0.649

xdut a b c vref vss r_ratio

va   a    0 {vab}
vb   b    0 {vab}
vc   c    0 {vab - vptat}
vr   vref 0 {vout}
vgnd vss  0 0

.control
op

* R2A and R2B see the same voltage, so their ratio is that of the currents
let i_r1  = i(vc)
let i_r2a = -i(va)
let i_r2b = -i(vb) - i_r1
let r2_mismatch_pct = 100 * (i_r2b / i_r2a - 1)
echo "r2_mismatch_pct = $&r2_mismatch_pct"
.endc

.end
