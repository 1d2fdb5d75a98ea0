* r_unit: chain currents of the resistor array over temperature
* ============================================================================
* r_unit.sp  --  res_high_po chains of r_ratio at the core's node voltages
* ============================================================================

.include "{{header}}"
.include "{{netlist}}"

xr   a b c vref vss r_ratio
va   a    0 {{va}}
vb   b    0 {{vb}}
vc   c    0 {{vc}}
vr   vref 0 {{vref}}
vgnd vss  0 0

.control
set wr_singlescale
set wr_vecnames
dc temp {{t_min}} {{t_max}} {{t_step}}
wrdata r_unit.txt i(va) i(vb) i(vc) i(vr)
.endc

.end
