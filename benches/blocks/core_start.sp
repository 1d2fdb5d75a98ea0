* core_start.sp
* ============================================================================
* core_start.sp  --  core start-up from a supply ramp, slow and cold
* ============================================================================

.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice ss
.param vsup=1.62 tramp=10u
.option temp=-20
.include core_dut.inc

* Error amplifier stand-in for this testbench only: 2 uA output stage with
* rails, output rises when B is above A, start-up preset of +12 mV that
* lowers VG when A = B
bamp    0 vg i = min(max(2u * tanh((v(b) - v(a) - 12m) / 5m), -2u * min(v(vg) / 0.1, 1)),
+                    2u * min(max(v(vdd) - v(vg), 0) / 0.1, 1))

.control
set num_threads=1
* a 10 ns ramp leaves VG on CH at VDD with every mirror copy off
foreach ramp 10e-9 10e-6 100e-6
  alterparam tramp = $ramp
  reset
  let tstop = $ramp + 30e-6
  let tend = tstop - 50e-9
  tran 20n $&tstop uic
  meas tran t_ok     when v(core_ok) = 0.81 rise=last
  meas tran pd_end   find v(xsu.pd)  at=$&tend
  meas tran vg_end   find v(vg)      at=$&tend
  meas tran vref_end find v(vref)    at=$&tend
  meas tran isu_end  find i(vsense)  at=$&tend
  let up_us = (t_ok - $ramp) * 1e6
  print up_us
  destroy all
end
.endc
.end
