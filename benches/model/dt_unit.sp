* dt_unit: DTMOST unit, DT2 group and start-up replica against voltage
* ============================================================================
* dt_unit.sp  --  DTMOST and replica currents over voltage and temperature
* ============================================================================

.include "{{header}}"
.include "{{netlist}}"

* ----------------------------------------------------------------------------
* Blocks
* ----------------------------------------------------------------------------
* One source sweeps node A of the pair (DT1), node C (the DT2 group and its
* replica twins) and node A of the start-up (the replica that loads A),
* each through its own ammeter.
vsweep sweep 0 0.5
vdt1   sweep a   0
vdt2   sweep c   0
vrep   sweep rep 0
xdt    a c vss dt_pair

* start-up biased as in regulation: cal low, VG near its working level
vsup   vdd   0   {vdd}
vgnd   vss   0   0
vg     vg    0   0.9
vcal   cal   0   0
isu    vdd   ib_su 0.5u
xsu    vdd vss vg rep rep ib_su cal core_ok startup

.control
set wr_singlescale
set wr_vecnames
{{steps}}
.endc

.end
