# ============================================================================
# dh_fill.tcl  pos_fill_dh in the free spans of double-height rows
# ============================================================================
# filler_placement fills row by row and cannot place a two-row filler, so the
# spans where both kit rows are free get pos_fill_dh first; odd sites left
# over take the kit's fillers.
set fill_block  [ord::get_db_block]
set fill_master [[ord::get_db] findMaster pos_fill_dh]
set fill_width  [$fill_master getWidth]
set fill_count  0

foreach row [$fill_block getRows] {
    if {[[$row getSite] getName] ne "PosSiteDH"} {
        continue
    }
    set row_box [$row getBBox]
    set row_xlo [$row_box xMin]
    set row_xhi [$row_box xMax]
    set row_ylo [$row_box yMin]
    set row_yhi [$row_box yMax]

    # taken spans
    set taken {}
    foreach inst [$fill_block getInsts] {
        if {![$inst isPlaced]} {
            continue
        }
        set box [$inst getBBox]
        if {[$box yMin] >= $row_yhi || [$box yMax] <= $row_ylo
            || [$box xMin] >= $row_xhi || [$box xMax] <= $row_xlo} {
            continue
        }
        lappend taken [list [expr {max([$box xMin], $row_xlo)}] [expr {min([$box xMax], $row_xhi)}]]
    }
    lappend taken [list $row_xhi $row_xhi]

    # free spans
    set cursor $row_xlo
    foreach span [lsort -integer -index 0 $taken] {
        lassign $span xmin xmax
        while {$cursor + $fill_width <= $xmin} {
            set inst [odb::dbInst_create $fill_block $fill_master "FILLER_DH_$fill_count"]
            $inst setOrient [$row getOrient]
            $inst setLocation $cursor $row_ylo
            $inst setPlacementStatus PLACED
            set cursor [expr {$cursor + $fill_width}]
            incr fill_count
        }
        set cursor [expr {max($cursor, $xmax)}]
    }
}
global_connect
puts "dh_fill: $fill_count pos_fill_dh"
