# ============================================================================
# grid_check.tcl  supply grid of the finished block
# ============================================================================
if {![info exists ::env(POSHCELLS_ODB)] || ![file exists $::env(POSHCELLS_ODB)]} {
    error "grid_check: POSHCELLS_ODB must name the final database"
}
read_db $::env(POSHCELLS_ODB)
source [file join [file dirname [info script]] power_check.tcl]
