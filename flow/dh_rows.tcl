# ============================================================================
# dh_rows.tcl  double-height rows back, clear of straps, with taps
# ============================================================================
# A Metal1-to-TopMetal1 via stack lands Metal2 to Metal4 pads on the VDD rail,
# where the shifters run Metal2 across the row pair, so the double-height rows
# leave out every site under a TopMetal1 strap and one site beside it. Each
# row gets a pos_tap_dh at its two ends on the core edge; a tap at every cut
# too left detailed placement unable to place a flip-flop.
set dh_block [ord::get_db_block]
set dh_tap   [[ord::get_db] findMaster pos_tap_dh]
set dh_core  [$dh_block getCoreArea]
if {[lindex $::pdn_dh_rows 0] eq ""} {
    error "dh_rows: pdn.tcl set aside no PosSiteDH row"
}

# ----------------------------------------------------------------------------
# Strap columns
# ----------------------------------------------------------------------------
# pdngen leaves out a strap where another net's shape is in the way and says
# nothing, so each net must have a TopMetal1 strap within every pitch of the
# core's width.
set dh_keep_out {}
set dh_dbu   [[ord::get_db_tech] getDbUnitsPerMicron]
set dh_pitch [expr {round($::pdn_top_pitch * $dh_dbu)}]
foreach net_name {VDD VSS} {
    set centres {}
    foreach swire [[$dh_block findNet $net_name] getSWires] {
        foreach wire [$swire getWires] {
            if {[$wire isVia] || [[$wire getTechLayer] getName] ne "TopMetal1"} {
                continue
            }
            lappend dh_keep_out [list [$wire xMin] [$wire xMax]]
            lappend centres [expr {([$wire xMin] + [$wire xMax]) / 2}]
        }
    }
    set centres [lsort -integer $centres]
    if {[llength $centres] == 0} {
        error "dh_rows: no TopMetal1 strap of $net_name found"
    }
    set previous [$dh_core xMin]
    foreach centre [concat $centres [$dh_core xMax]] {
        if {$centre - $previous > $dh_pitch} {
            error "dh_rows: a TopMetal1 strap of $net_name is missing between x =\
                   [expr {$previous / double($dh_dbu)}] and [expr {$centre / double($dh_dbu)}] um"
        }
        set previous $centre
    }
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

    # taps at the row ends, each wholly inside its end piece
    set tap_sites [expr {[$dh_tap getWidth] / $spacing}]
    if {[llength $pieces] == 0 || [lindex $pieces 0 0] != 0 || [lindex $pieces end 1] != $count
        || [lindex $pieces 0 1] < $tap_sites || $count - [lindex $pieces end 0] < $tap_sites} {
        error "dh_rows: a TopMetal1 strap lies within a tap's width of an end of row $name;\
               choose a core width that keeps the core edges clear of the straps"
    }

    set part 0
    foreach piece $pieces {
        lassign $piece start stop
        if {$stop - $start < $tap_sites} {
            continue
        }
        odb::dbRow_create $dh_block "${name}_$part" $site [expr {$x + $start * $spacing}] $y \
            $orient $direction [expr {$stop - $start}] $spacing
        incr part
    }

    foreach {end tap_x} [list left $x right [expr {$x + ($count - $tap_sites) * $spacing}]] {
        set tap [odb::dbInst_create $dh_block $dh_tap "TAP_${name}_$end"]
        $tap setOrient $orient
        $tap setLocation $tap_x $y
        $tap setPlacementStatus FIRM
        incr dh_taps
    }
}
global_connect
puts "dh_rows: [llength $::pdn_dh_rows] double-height rows, $dh_taps pos_tap_dh"
