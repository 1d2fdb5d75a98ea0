* dasrefcal.spice
* ============================================================================
* dasrefcal.spice  --  top cell: calibrated DTMOST reference
* ============================================================================

.include dtmost_core.spice
.include error_amp.spice
.include ../build/logic/cal_sar.spice

* ----------------------------------------------------------------------------
* Top cell
* ----------------------------------------------------------------------------
.subckt dasrefcal vdd vss vref clk rst_n done
xanalog vdd vss vref vg vg cal rz strobe t0 t1 t2 t3 t4 t5 q core_ok dasrefcal_analog
xlogic  vdd vss clk rst_n core_ok q cal rz strobe t0 t1 t2 t3 t4 t5 done cal_sar
.ends dasrefcal

* ----------------------------------------------------------------------------
* Analog part
* ----------------------------------------------------------------------------
* vg_amp is the amplifier side of the VG net and vg the core side. The top
* cell joins them; the loop testbench breaks the loop between them.
.subckt dasrefcal_analog vdd vss vref vg_amp vg cal rz strobe t0 t1 t2 t3 t4 t5 q core_ok
xcore  vdd vss vg a b vref ib_amp ib_dac ib_cal ib_su    dtmost_core
xamp   vdd vss inp a out ib_amp ib_dac t0 t1 t2 t3 t4 t5 cal error_amp
xsw    vdd vss a b inp out vg_amp vth vth_s cal rz ib_cal cal_switch
xlatch vdd vss out vth_s strobe q                        sa_latch
xsu    vdd vss vg a b ib_su cal core_ok                  startup

* wire load estimates, logic to analog
cw_cal    cal    vss 10f
cw_rz     rz     vss 10f
cw_strobe strobe vss 10f
cw_q      q      vss 10f
cw_t0     t0     vss 10f
cw_t1     t1     vss 10f
cw_t2     t2     vss 10f
cw_t3     t3     vss 10f
cw_t4     t4     vss 10f
cw_t5     t5     vss 10f
.ends dasrefcal_analog
