* mirror: branch, output and bias currents of the core mirror against VG
* ============================================================================
* mirror.sp  --  core_mirror currents over VG at the core's node voltages
* ============================================================================

.include "{{header}}"
.include "{{netlist}}"

* Drains held where the core puts them. The bias copies see a level near the
* NMOS diodes that they feed, which their long channels make uncritical.
vsup  vdd    0 {vdd}
vgnd  vss    0 0
vgate vg     0 0.9
va    a      0 0.7
vb    b      0 0.7
vr    vref   0 0.65
vamp  ib_amp 0 0.5
vdac  ib_dac 0 0.5
vcal  ib_cal 0 0.5
vsu   ib_su  0 0.5
xm    vdd vss vg a b vref ib_amp ib_dac ib_cal ib_su core_mirror

.control
set wr_singlescale
set wr_vecnames
{{steps}}
.endc

.end
