# ============================================================================
# supplies.tcl  supply nets and their pins
# ============================================================================
add_global_connection -net {VDD}  -pin_pattern {^VDD$}  -power
add_global_connection -net {VDDH} -pin_pattern {^VDDH$} -power
add_global_connection -net {VSS}  -pin_pattern {^VSS$}  -ground
global_connect
