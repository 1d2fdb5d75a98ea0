* dtmost_core.spice
* ============================================================================
* dtmost_core.spice  --  DTMOST core: mirror, DTMOST pair, resistors
* ============================================================================

.subckt dtmost_core vdd vss vg a b vref ib_amp ib_dac ib_cal ib_su
xmirror vdd vss vg a b vref ib_amp ib_dac ib_cal ib_su core_mirror
xpair   a c vss                                        dt_pair
xratio  a b c vref vss                                 r_ratio
.ends dtmost_core
