# ============================================================================
# grid_check.tcl  supply grid of the finished block
# ============================================================================
read_db $::env(BLOCK_ODB)
source [file join [file dirname [info script]] power_check.tcl]
