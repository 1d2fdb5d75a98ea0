* analog: dasrefcal_analog at DC with the code held by tie cells
* ============================================================================
* analog.sp  --  whole analog circuit, cal low, code from tie cells
* ============================================================================

.include "{{header}}"
.include "{{netlist}}"
.include "{{std_cells}}"
.include "{{top}}"

* .noise fails to converge unless its input source has an AC value
vsup sup 0 {vdd} ac 1
rsup sup vdd 2
vgnd vss 0 0

xtie vss vss vdd vdd hi lo sky130_fd_sc_hd__conb_1
xdut vdd vss vref vg vg lo lo lo {{bits}} q core_ok dasrefcal_analog

* reference buffer inputs and wiring
xcload vref vss sky130_fd_pr__cap_mim_m3_1 w=32 l=31 mf=1 m=1

* start in the working state, not the one with the DTMOSTs off
.nodeset {{nodeset}}

.control
op
let vref_op = v(vref)
let vg_op = v(vg)
let a_op = v(xdut.a)
let b_op = v(xdut.b)
let c_op = v(xdut.xcore.c)
let ok_op = v(core_ok)
print vref_op vg_op a_op b_op c_op ok_op
{{noise}}
.endc

.end
