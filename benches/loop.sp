* loop: loop gain of dasrefcal broken at VG
* ============================================================================
* loop.sp  --  Tian loop gain and phase margin at VG
* ============================================================================

.include ../spice/dasrefcal.spice

.param vdd=1.8

vsup  sup   0 {vdd}
rsup  sup   vdd 2
vgnd  vss   0 0

* code 100000 and cal low from kit tie cells
xtie  vss vss vdd vdd hi lo sky130_fd_sc_hd__conb_1
xdut  vdd vss vref vg_amp vg lo lo lo lo lo lo lo lo hi q core_ok dasrefcal_analog

* reference buffer inputs and wiring
xcload vref vss sky130_fd_pr__cap_mim_m3_1 w=32 l=31 mf=1 m=1

* Tian probe: series voltage from the amplifier side to the core side,
* current into the amplifier side
vtian vg vg_amp dc 0 ac 1
itian 0  vg_amp dc 0 ac 0

.control
set num_threads=1
save v(vg) i(vtian)
ac dec 40 10 100meg
let vinj = v(vg)
let iinj = -i(vtian)
alter @vtian[acmag]=0
alter @itian[acmag]=1
ac dec 40 10 100meg
let vfwd = v(vg)
let ifwd = -i(vtian)
let loopgain = 1/(2*(ac1.iinj*vfwd - ac1.vinj*ifwd) + ac1.vinj + ifwd) - 1
let gain_db = db(loopgain)
let phase_deg = cph(loopgain)*180/pi
meas ac dc_gain_db find gain_db at=10
meas ac dc_phase find phase_deg at=10
meas ac ugf when gain_db=0 fall=1
meas ac phase_ugf find phase_deg at=ugf

* A loop that is positive at DC starts its phase at +-180 degrees. Its
* margin is taken from that start less 180 degrees, so that it reads low.
let pm_deg = 180 + phase_ugf
let dc_real = real(loopgain[0])
if dc_real < 0
  let pm_deg = phase_ugf - 180*dc_phase/abs(dc_phase)
end
let ugf_khz = ugf/1e3
print dc_gain_db ugf_khz pm_deg
.endc

.end
