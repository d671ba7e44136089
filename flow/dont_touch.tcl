# ============================================================================
# dont_touch.tcl  keeps the flow off shifters and 3.3 V nets
# ============================================================================
# Global connection skips a dont_touch instance, so supplies are joined first.
source [file join [file dirname [info script]] supplies.tcl]

set dt_block [ord::get_db_block]

# poshcells instances
set dt_insts 0
foreach inst [$dt_block getInsts] {
    if {[string match pos_* [[$inst getMaster] getName]]} {
        $inst setDoNotTouch 1
        incr dt_insts
    }
}

# nets with a VDDH-domain pin or port, as the domain check reads the Liberty
set dt_netlist [file join $::env(OBJECTS_DIR) dont_touch.v]
write_verilog $dt_netlist
set ::env(PYTHONPATH) $::env(POSHCELLS_DIR)
set dt_names [exec python3 -m poshcells.domain $dt_netlist --liberty {*}$::env(LIB_FILES) \
                  --ports $::env(POSHCELLS_PORTS) --nets-in VDDH]
set dt_nets 0
foreach name [split $dt_names "\n"] {
    # the database keeps a bus bit of an inner net as name\[3\]
    set net [$dt_block findNet $name]
    if {$net eq "NULL"} {
        set net [$dt_block findNet [string map {[ \\[ ] \\]} $name]]
    }
    if {$net eq "NULL"} {
        error "dont_touch: net $name of the domain check is not in the design"
    }
    $net setDoNotTouch 1
    incr dt_nets
}
if {$dt_nets == 0} {
    error "dont_touch: the domain check lists no VDDH net"
}
puts "dont_touch: $dt_insts poshcells instances, $dt_nets VDDH nets"
