# ============================================================================
# dh_rows.tcl  double-height rows back, clear of straps, with taps
# ============================================================================
# A Metal1-to-TopMetal1 via stack lands Metal2 to Metal4 pads on the VDD rail,
# where the shifters run Metal2 across the row pair, so the double-height rows
# leave out every site under a TopMetal1 strap and one site beside it. Each
# row gets a pos_tap_dh at its two ends on the core edge; a tap at every cut
# too left detailed placement unable to place a flip-flop.
set dh_block [ord::get_db_block]
set dh_site  [[ord::get_db] findMaster pos_tap_dh]
set dh_sites_per_tap [expr {[$dh_site getWidth] / [[$dh_site getSite] getWidth]}]
if {[lindex $::pdn_dh_rows 0] eq ""} {
    error "dh_rows: pdn.tcl set aside no PosSiteDH row"
}

# ----------------------------------------------------------------------------
# Strap columns
# ----------------------------------------------------------------------------
set dh_keep_out {}
foreach net_name {VDD VSS} {
    foreach swire [[$dh_block findNet $net_name] getSWires] {
        foreach wire [$swire getWires] {
            if {[$wire isVia] || [[$wire getTechLayer] getName] ne "TopMetal1"} {
                continue
            }
            lappend dh_keep_out [list [$wire xMin] [$wire xMax]]
        }
    }
}
if {[llength $dh_keep_out] == 0} {
    error "dh_rows: no TopMetal1 strap of VDD or VSS found"
}

# ----------------------------------------------------------------------------
# Rows in pieces
# ----------------------------------------------------------------------------
set dh_taps 0
foreach row $::pdn_dh_rows {
    lassign $row name site x y orient direction count spacing
    set pieces {}
    set piece_start -1
    for {set index 0} {$index < $count} {incr index} {
        set left  [expr {$x + $index * $spacing - $spacing}]
        set right [expr {$x + ($index + 1) * $spacing + $spacing}]
        set blocked 0
        foreach span $dh_keep_out {
            lassign $span xmin xmax
            if {$left < $xmax && $right > $xmin} {
                set blocked 1
                break
            }
        }
        if {!$blocked && $piece_start < 0} {
            set piece_start $index
        } elseif {$blocked && $piece_start >= 0} {
            lappend pieces [list $piece_start $index]
            set piece_start -1
        }
    }
    if {$piece_start >= 0} {
        lappend pieces [list $piece_start $count]
    }

    set part 0
    foreach piece $pieces {
        lassign $piece start stop
        set origin [expr {$x + $start * $spacing}]
        odb::dbRow_create $dh_block "${name}_$part" $site $origin $y $orient $direction \
            [expr {$stop - $start}] $spacing
        incr part
    }

    # taps at the row ends
    if {[lindex $pieces 0 0] != 0 || [lindex $pieces end 1] != $count} {
        error "dh_rows: a power strap covers an end of row $name"
    }
    foreach {end tap_x} [list left $x right [expr {$x + ($count - $dh_sites_per_tap) * $spacing}]] {
        set tap [odb::dbInst_create $dh_block $dh_site "TAP_${name}_$end"]
        $tap setOrient $orient
        $tap setLocation $tap_x $y
        $tap setPlacementStatus FIRM
        incr dh_taps
    }
}
global_connect
puts "dh_rows: [llength $::pdn_dh_rows] double-height rows, $dh_taps pos_tap_dh"
