# ============================================================================
# power_check.tcl  every rail and supply pin on the grid
# ============================================================================
foreach net_name {VDD VSS VDDH} {
    check_power_grid -net $net_name
}
