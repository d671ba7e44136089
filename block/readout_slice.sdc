# ============================================================================
# readout_slice.sdc  clock and port budgets of the test block
# ============================================================================
current_design readout_slice

set clk_period 20.0
create_clock -name clk -period $clk_period [get_ports clk]
set_clock_uncertainty 0.1 [get_clocks clk]

set_input_delay  [expr {0.2 * $clk_period}] -clock clk [get_ports {rst_n enable}]
set_output_delay [expr {0.2 * $clk_period}] -clock clk [all_outputs]
set_load 0.01 [all_outputs]
set_driving_cell -lib_cell sg13g2_buf_1 -pin X [get_ports {rst_n enable}]
