# ============================================================================
# cal_sar.sdc  --  timing constraints of the calibration logic
# ============================================================================

current_design cal_sar

# ----------------------------------------------------------------------------
# Clock
# ----------------------------------------------------------------------------

set clk_period 1000.0
create_clock -name clk -period $clk_period [get_ports clk]
set_clock_uncertainty -setup 0.2  [get_clocks clk]
set_clock_uncertainty -hold  0.05 [get_clocks clk]

# ----------------------------------------------------------------------------
# Derates
# ----------------------------------------------------------------------------

set_timing_derate -early -cell_delay 0.95
set_timing_derate -late  -cell_delay 1.05
set_timing_derate -early -net_delay  0.95
set_timing_derate -late  -net_delay  1.05

# ----------------------------------------------------------------------------
# Ports
# ----------------------------------------------------------------------------

# rst_n and core_ok are asynchronous and enter through synchronisers, and q
# settles half a cycle after the strobe. A fifth of the period is left to the
# blocks outside on every port.
set inputs  [get_ports {rst_n core_ok q}]
set outputs [all_outputs]

set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X $inputs
set_load 0.01 $outputs

set_input_delay  -clock clk -max [expr {0.2 * $clk_period}] $inputs
set_input_delay  -clock clk -min 0.0                        $inputs
set_output_delay -clock clk -max [expr {0.2 * $clk_period}] $outputs
set_output_delay -clock clk -min 0.0                        $outputs
