# ============================================================================
# io.tcl  pin sides of the test block
# ============================================================================
# 3.3 V outputs on the right, beside the shifter column
set_io_pin_constraint -region right:* -pin_names {code_hv* sample_hv_n reset_hv_n select_hv_n*}
set_io_pin_constraint -region left:*  -pin_names {clk rst_n enable carry}
