# ============================================================================
# block_floorplan.tcl  floorplan, PDN and rows of the block on a given core
# ============================================================================
set platform $::env(FLOW_HOME)/platforms/ihp-sg13g2
set project  $::env(PROJECT_DIR)

read_lef $platform/lef/sg13g2_tech.lef
read_lef $project/lef/poshcells_site.lef
read_lef $platform/lef/sg13g2_stdcell.lef
foreach cell {pos_lsup_xc_1 pos_lsup_pu_1 pos_lsup_pu_2 pos_tap_dh pos_fill_dh} {
    read_lef $project/lef/$cell.lef
}
read_verilog [file join [file dirname [info script]] block_floorplan.v]
link_design block_floorplan

initialize_floorplan -die_area $::env(DIE_AREA) -core_area $::env(CORE_AREA) -site CoreSite \
    -additional_sites PosSiteDH
# a core corner moved off the grid, as a floorplan DEF could give it
if {[info exists ::env(CORE_SHIFT)]} {
    set core [[ord::get_db_block] getCoreArea]
    [ord::get_db_block] setCoreArea [odb::Rect x [expr {[$core xMin] + $::env(CORE_SHIFT)}] [$core yMin] \
                                        [$core xMax] [$core yMax]]
}

source $project/flow/pdn.tcl
pdngen

# a TopMetal1 strap taken away, as pdngen does without a word
if {[info exists ::env(DROP_STRAP)]} {
    lassign $::env(DROP_STRAP) net_name centre
    foreach swire [[[ord::get_db_block] findNet $net_name] getSWires] {
        foreach wire [$swire getWires] {
            if {![$wire isVia] && [[$wire getTechLayer] getName] eq "TopMetal1"
                && ([$wire xMin] + [$wire xMax]) / 2 == $centre} {
                odb::dbSBox_destroy $wire
            }
        }
    }
}

source $project/flow/dh_rows.tcl

foreach row [[ord::get_db_block] getRows] {
    if {[[$row getSite] getName] eq "PosSiteDH"} {
        puts "row [$row getName] [lindex [$row getOrigin] 0] [$row getSiteCount]"
    }
}
foreach net_name {VDDH VDD VSS} {
    foreach swire [[[ord::get_db_block] findNet $net_name] getSWires] {
        foreach wire [$swire getWires] {
            if {![$wire isVia] && [lsearch {Metal4 TopMetal1} [[$wire getTechLayer] getName]] >= 0} {
                puts "strap $net_name [[$wire getTechLayer] getName] [expr {([$wire xMin] + [$wire xMax]) / 2}]"
            }
        }
    }
}
check_power_grid -net VDDH -floorplanning
