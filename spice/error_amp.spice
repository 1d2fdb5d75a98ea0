* error_amp.spice
* ============================================================================
* error_amp.spice  --  folded-cascode error amplifier with trim DAC
* ============================================================================

.subckt error_amp vdd vss inp inn out ib_amp ib_dac t0 t1 t2 t3 t4 t5 cal
xpair  inp inn fp fn tail vss                     in_pair
xstage vdd vss ib_amp tail fp fn out              fc_stage
xdac   vdd vss ib_dac t0 t1 t2 t3 t4 t5 fp fn cal trim_dac
.ends error_amp
