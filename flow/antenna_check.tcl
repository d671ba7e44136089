# ============================================================================
# antenna_check.tcl  antenna ratios of the finished block
# ============================================================================
if {![info exists ::env(POSHCELLS_ODB)] || ![file exists $::env(POSHCELLS_ODB)]} {
    error "antenna_check: POSHCELLS_ODB must name the final database"
}
read_db $::env(POSHCELLS_ODB)

set antenna_nets [check_antennas -verbose]
if {![string is integer -strict $antenna_nets] || $antenna_nets < 0} {
    error "antenna_check: check_antennas returned '$antenna_nets', not a net count"
}
if {$antenna_nets > 0} {
    error "antenna_check: $antenna_nets nets break the antenna rules of the technology LEF"
}
puts "antenna_check: no antenna violation on [llength [[ord::get_db_block] getNets]] nets"
