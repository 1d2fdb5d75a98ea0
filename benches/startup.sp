* startup: whole reference in reset after a supply ramp
* ============================================================================
* startup.sp  --  start-up of dasrefcal with rst_n held low
* ============================================================================

.include ../spice/dasrefcal.spice

.param vdd=1.8
.param tramp=10u
.param tstop={tramp+40u}
.csparam tramp={tramp}
.csparam tstop={tstop}
.csparam vstuck_low=0.45
.csparam vstuck_high=0.9

* Integration settings of the ramp testbench. The logic is held in reset
* here, so the longer step of 100 ns is safe.
.options trtol=1 klu

* supply ramp through the source impedance of the chip supply
vsup  sup   0 pwl(0 0 {tramp} {vdd})
rsup  sup   vdd 2
vgnd  vss   0 0

* clock running, reset held low by a kit tie cell
vclk  clk_src 0 pulse(0 {vdd} 0.5u 2n 2n 498n 1u)
rclk  clk_src clk_in 1k
xbclk clk_in vss vss vdd vdd clk sky130_fd_sc_hd__buf_2
xtie  vss vss vdd vdd tie_hi rst_n sky130_fd_sc_hd__conb_1

xdut vdd vss vref clk rst_n done dasrefcal

* reference buffer inputs and wiring
xcload vref vss sky130_fd_pr__cap_mim_m3_1 w=32 l=31 mf=1 m=1

.control
set num_threads=1
save v(vref) v(vdd) v(xdut.vg) v(xdut.core_ok)
tran 20n $&tstop 0 100n

let tend = tstop - 0.5u
meas tran vref_up avg v(vref) from=$&tend to=$&tstop

* last sample outside the 1% band, counted from the ramp end
let outside = abs(v(vref) - vref_up) gt 0.01*vref_up
let tlast = vecmax(outside*time)
let up_us = (tlast - tramp)*1e6
if up_us < 0
  let up_us = 0
end

* A core left off or a loop latched at a rail settles far from any
* reference value, so such a run is reported as never up.
if vref_up < vstuck_low
  let up_us = 1000
end
if vref_up > vstuck_high
  let up_us = 1000
end
print up_us
wrdata startup_wave.txt v(vref) v(xdut.vg) v(xdut.core_ok) v(vdd)
.endc

.end
