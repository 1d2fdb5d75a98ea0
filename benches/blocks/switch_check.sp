* switch_check.sp
* ============================================================================
* switch_check.sp  --  cal_switch resistance, threshold and injection
* ============================================================================

.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include /opt/pdk/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
.include ../../build/xschem/cal_switch.spice

.param vsupply=1.8
.param vgate=1.0
.param vin=0.7

vdd   vdd 0 {vsupply}
vss   vss 0 0

* ----------------------------------------------------------------------------
* Bias and core nodes
* ----------------------------------------------------------------------------
* One 1 uA copy from a supply-side source, as the core mirror delivers it
vbias bsup 0 {vsupply}
ical  bsup ib 1u

* core mirror unit at 4 uA for the VG that vth must follow
.subckt mirror_unit vdd vss vg
xr1 vdd r1 vss sky130_fd_pr__res_high_po w=2.85 l=163.1
xr2 r1 r2 vss sky130_fd_pr__res_high_po w=2.85 l=163.1
xr3 r2 r3 vss sky130_fd_pr__res_high_po w=2.85 l=163.1
xr4 r3 s vss sky130_fd_pr__res_high_po w=2.85 l=163.1
xm vg vg s s sky130_fd_pr__pfet_01v8_lvt w=288 l=10 nf=16
+ ad='9*18*0.29' as='8*18*0.29' pd='2*9*(18+0.29)' ps='2*8*(18+0.29)'
.ends mirror_unit
xunit vdd vss vg_core mirror_unit
icore vg_core vss 4u

va    a 0 {vin}
vb    b 0 {vin+10m}
vvg   vg 0 {vgate}

* test currents, zero except in the resistance runs
iin   vss inp dc 0
iout  vss out dc 0
isam  vss vth_s dc 0

* ----------------------------------------------------------------------------
* Controls through kit buffers
* ----------------------------------------------------------------------------
* rz high from 1 us to 1.5 us with cal high, as in a search step
vcal  cal_src 0 dc 0 pwl(0 0 0.5u 0 0.502u {vsupply})
vrz   rz_src 0 dc 0 pwl(0 0 1u 0 1.002u {vsupply} 1.5u {vsupply} 1.502u 0)
rcal  cal_src cal_in 1k
rrz   rz_src rz_in 1k
xbcal cal_in vss vss vdd vdd cal sky130_fd_sc_hd__buf_2
xbrz  rz_in vss vss vdd vdd rz sky130_fd_sc_hd__buf_2

xdut  vdd vss a b inp out vg vth vth_s cal rz ib cal_switch

* out load, 0.3 pF of kit capacitor for the latch's input capacitor and the
* amplifier output
xcout out vss sky130_fd_pr__cap_mim_m3_1 w=12.2 l=12.2 mf=1 m=1
* the same on vth_s, for the latch's C2 that balances out
xcsam vth_s vss sky130_fd_pr__cap_mim_m3_1 w=12.2 l=12.2 mf=1 m=1
* amplifier input pair gate on inp, wire load estimate
cinp  inp vss 20f

.control
set num_threads=1

* threshold replica against the core mirror gate
op
let vth_v = v(vth)
let vg_core = v(vg_core)
let vth_err_mv = 1000*(v(vth) - v(vg_core))
print vth_v vg_core vth_err_mv

* resistances from a 1 uA test current, control levels typed for 1.8 V
alter iin dc=1u
op
let ron_b_kohm = (v(inp) - v(b))/1u/1000
print ron_b_kohm
alter vcal dc=1.8
op
let ron_a_kohm = (v(inp) - v(a))/1u/1000
print ron_a_kohm
alter iin dc=0
alter vcal dc=0
alter iout dc=1u
op
let ron_vg_kohm = (v(out) - v(vg))/1u/1000
print ron_vg_kohm
alter vcal dc=1.8
alter vrz dc=1.8
op
let ron_rz_kohm = (v(out) - v(vth))/1u/1000
print ron_rz_kohm
alter iout dc=0
alter isam dc=1u
op
let ron_sample_kohm = (v(vth_s) - v(vth))/1u/1000
print ron_sample_kohm
alter isam dc=0
alter vcal dc=0
alter vrz dc=0

* injection on out when rz falls, against vth and against the sample
save out vth vth_s cal rz
option trtol=1
tran 0.1n 3u 0 0.1n
meas tran before find v(out) at=1.49u
meas tran vth_before find v(vth) at=1.49u
meas tran after find v(out) at=1.7u
meas tran vth_after find v(vth) at=1.7u
meas tran sample_before find v(vth_s) at=1.49u
meas tran sample_after find v(vth_s) at=1.7u
let inject_mv = 1000*((after - vth_after) - (before - vth_before))
let inject_sampled_mv = 1000*((after - sample_after) - (before - sample_before))
print inject_mv inject_sampled_mv
quit
.endc

.end
