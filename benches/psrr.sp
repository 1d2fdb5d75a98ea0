* psrr: supply rejection of dasrefcal at 1 kHz
* ============================================================================
* psrr.sp  --  AC from the supply to VREF
* ============================================================================

.include ../spice/dasrefcal.spice

.param vdd=1.8

vsup  sup   0 dc {vdd} ac 1
rsup  sup   vdd 2
vgnd  vss   0 0

* code 100000 and cal low from kit tie cells
xtie  vss vss vdd vdd hi lo sky130_fd_sc_hd__conb_1
xdut  vdd vss vref vg vg lo lo lo lo lo lo lo lo hi q core_ok dasrefcal_analog

* reference buffer inputs and wiring
xcload vref vss sky130_fd_pr__cap_mim_m3_1 w=32 l=31 mf=1 m=1

.control
set num_threads=1
save v(vref)
op
let vref_op = v(vref)
print vref_op
ac dec 20 10 10meg
let rejection_db = -db(v(vref))
meas ac psrr_db find rejection_db at=1e3
meas ac psrr_100k_db find rejection_db at=1e5
wrdata psrr_curve.txt rejection_db
.endc

.end
