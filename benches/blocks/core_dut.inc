* core_dut.inc
* ============================================================================
* core_dut.inc  --  core, start-up and bias loads for the core testbenches
* ============================================================================

.include ../../spice/dtmost_core.spice
.include ../../build/xschem/core_mirror.spice
.include ../../build/xschem/dt_pair.spice
.include ../../build/xschem/r_ratio.spice
.include ../../build/xschem/startup.spice

* ----------------------------------------------------------------------------
* Device under test
* ----------------------------------------------------------------------------
vsupply vdd    0       dc {vsup} pwl(0 0 {tramp} {vsup})
vsense  vdd    vdd_su  0
xcore   vdd 0 vg a b vref ib_amp ib_dac ib_cal ib_su dtmost_core
xsu     vdd_su 0 vg a b ib_su cal core_ok         startup

* calibration low, through the source impedance of a logic output
vcal    cal_in 0       0
rcal    cal_in cal     1k

* ----------------------------------------------------------------------------
* Bias copy loads (NMOS diodes of the receiving blocks)
* ----------------------------------------------------------------------------
vamp    ib_amp amp_d   0
vdac    ib_dac dac_d   0
vcal_i  ib_cal cal_d   0
xdamp   amp_d amp_d 0 0 sky130_fd_pr__nfet_01v8 w=2 l=2
xddac   dac_d dac_d 0 0 sky130_fd_pr__nfet_01v8 w=2 l=2
xdcal   cal_d cal_d 0 0 sky130_fd_pr__nfet_01v8 w=2 l=2

* 2 pF load on the output
cload   vref   0       2p
