* psrr: supply rejection, line regulation and output resistance of dasrefcal
* ============================================================================
* psrr.sp  --  supply and load against VREF, code held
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

* test current into vref, silent until the output resistance run
iprobe 0 vref dc 0 ac 0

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

* output resistance, 1 A of AC current into vref
alter @vsup[acmag]=0
alter @iprobe[acmag]=1
ac dec 20 10 10meg
let rout_ohm = mag(v(vref))
meas ac rout_ohm_1k find rout_ohm at=1e3
let rout_kohm = rout_ohm_1k/1e3
print rout_kohm

* line regulation over the supply range
dc vsup 1.62 1.98 0.09
let dvref = v(vref) - v(vref)[0]
let line_reg_mv_v = 1e3*(v(vref)[length(dvref)-1] - v(vref)[0])/0.36
let line_dev_mv = 1e3*(vecmax(dvref) - vecmin(dvref))
print line_reg_mv_v line_dev_mv
.endc

.end
