# ============================================================================
# pdn.tcl  VDD, VSS and VDDH grid of a poshcells block
# ============================================================================

# ----------------------------------------------------------------------------
# Supplies
# ----------------------------------------------------------------------------
source [file join [file dirname [info script]] supplies.tcl]

set_voltage_domain -name {CORE} -power {VDD} -ground {VSS} -secondary_power {VDDH}

# ----------------------------------------------------------------------------
# Double-height rows out of the way
# ----------------------------------------------------------------------------
# Follow-pins are drawn per row, and a PosSiteDH row has VSS at both edges,
# so its rails would put VDD on a VSS line. The rows are put back, cut
# clear of the power straps, by dh_rows.tcl.
set pdn_block [ord::get_db_block]
set ::pdn_dh_rows {}
foreach row [$pdn_block getRows] {
    if {[[$row getSite] getName] ne "PosSiteDH"} {
        continue
    }
    lappend ::pdn_dh_rows [list [$row getName] [$row getSite] {*}[$row getOrigin] \
                               [$row getOrient] [$row getDirection] [$row getSiteCount] \
                               [$row getSpacing]]
    odb::dbRow_destroy $row
}

# ----------------------------------------------------------------------------
# Grid
# ----------------------------------------------------------------------------
# TopMetal1 and TopMetal2 carry VDD and VSS; VDDH has its own Metal3 lines on
# every row pair and Metal4 straps at both core edges and between the
# TopMetal1 straps, so that no VDDH strap meets a TopMetal1 via stack.
proc pdn_setting {name} {
    if {![info exists ::env($name)] || ![string is double -strict $::env($name)]} {
        set value [expr {[info exists ::env($name)] ? "'$::env($name)'" : "nothing"}]
        error "pdn: $name must be a length in um, not $value"
    }
    return [expr {double($::env($name))}]
}

set pdn_top_pitch  [pdn_setting POSHCELLS_STRAP_PITCH]
set pdn_top_width  [pdn_setting POSHCELLS_STRAP_WIDTH]
set pdn_top_offset [pdn_setting POSHCELLS_STRAP_OFFSET]
set pdn_vddh_width 1.0
set pdn_vddh_edge  1.0
set pdn_vddh_clear 3.0
set pdn_vddh_apart 100.0
set ::pdn_top_pitch $pdn_top_pitch

set pdn_dbu   [[ord::get_db_tech] getDbUnitsPerMicron]
set pdn_core  [$pdn_block getCoreArea]
set pdn_width [expr {double([$pdn_core dx]) / $pdn_dbu}]

# strap settings against the rules of both top metals; VDD and VSS
# alternate at half the pitch
set pdn_top_spacing [expr {$pdn_top_pitch / 2 - $pdn_top_width}]
foreach {name value step} [list POSHCELLS_STRAP_PITCH $pdn_top_pitch 0.01 \
                                POSHCELLS_STRAP_OFFSET $pdn_top_offset 0.005 \
                                POSHCELLS_STRAP_WIDTH $pdn_top_width 0.01] {
    set steps [expr {$value / $step}]
    if {abs($steps - round($steps)) > 1e-6} {
        error "pdn: $name = $value um is not a multiple of $step um"
    }
}
foreach layer_name {TopMetal1 TopMetal2} {
    set layer [[ord::get_db_tech] findLayer $layer_name]
    set least [expr {double([$layer getWidth]) / $pdn_dbu}]
    set space [expr {double([$layer getSpacing]) / $pdn_dbu}]
    if {$pdn_top_width < $least} {
        error "pdn: POSHCELLS_STRAP_WIDTH = $pdn_top_width um is under the $layer_name width of $least um"
    }
    if {$pdn_top_spacing < $space} {
        error "pdn: POSHCELLS_STRAP_PITCH = $pdn_top_pitch um leaves [format %.3f $pdn_top_spacing] um between\
               VDD and VSS straps of $pdn_top_width um, under the $layer_name space of $space um"
    }
}

# VDDH straps stand 1 um inside both core edges and at every half pitch
# between, each far enough from every TopMetal1 strap that the via stacks
# clear it; the pitch and offset alone decide all but the right edge
set pdn_half_pitch [expr {$pdn_top_pitch / 2}]
set pdn_vddh_gap   [expr {$pdn_top_width / 2 + $pdn_vddh_width / 2 + $pdn_vddh_clear}]
set pdn_least_pitch [expr {2 * (2 * $pdn_vddh_gap + $pdn_vddh_edge)}]
if {$pdn_half_pitch > $pdn_vddh_apart} {
    error "pdn: POSHCELLS_STRAP_PITCH = $pdn_top_pitch um would put the VDDH straps, at half the pitch,\
           more than $pdn_vddh_apart um apart"
}
if {$pdn_top_pitch < $pdn_least_pitch - 1e-6} {
    error "pdn: POSHCELLS_STRAP_PITCH = $pdn_top_pitch um leaves no room for VDDH straps between\
           TopMetal1 straps of $pdn_top_width um; it must be [format %.2f $pdn_least_pitch] um or more"
}
set pdn_offset_low  [expr {$pdn_vddh_edge + $pdn_vddh_gap}]
set pdn_offset_high [expr {$pdn_half_pitch - $pdn_vddh_gap}]
if {$pdn_top_offset < $pdn_offset_low - 1e-6 || $pdn_top_offset > $pdn_offset_high + 1e-6} {
    error "pdn: POSHCELLS_STRAP_OFFSET = $pdn_top_offset um puts a TopMetal1 strap next to a VDDH strap;\
           with this pitch and width it must lie from [format %.3f $pdn_offset_low] to\
           [format %.3f $pdn_offset_high] um"
}

# pdngen needs room for a VDD and a VSS strap in both directions
set pdn_height [expr {double([$pdn_core dy]) / $pdn_dbu}]
set pdn_least_core [expr {$pdn_top_offset + $pdn_half_pitch + $pdn_top_width}]
if {$pdn_width < $pdn_least_core - 1e-6 || $pdn_height < $pdn_least_core - 1e-6} {
    error "pdn: the core, $pdn_width x $pdn_height um, is too small for a VDD and a VSS strap;\
           with these strap settings it must be [format %.2f $pdn_least_core] um or more each way"
}

# core corner on the track grid, so that pins keep their access points
foreach {value step what} [list [$pdn_core xMin] 480 "x on the 0.48 um Metal2 grid" \
                                [$pdn_core yMin] 420 "y on the 0.42 um Metal1 grid"] {
    if {$value % ($step * $pdn_dbu / 1000) != 0} {
        error "pdn: the core's lower left corner is not $what"
    }
}

# VDDH strap positions, from the core's left edge
set pdn_vddh [list $pdn_vddh_edge]
for {set x $pdn_half_pitch} {$x < $pdn_width - $pdn_vddh_clear} {set x [expr {$x + $pdn_half_pitch}]} {
    lappend pdn_vddh $x
}
lappend pdn_vddh [expr {$pdn_width - $pdn_vddh_edge}]

# the pitch and offset guards above clear every other VDDH strap
set pdn_right [lindex $pdn_vddh end]
set pdn_phase [expr {$pdn_right - $pdn_top_offset \
                     - $pdn_half_pitch * floor(($pdn_right - $pdn_top_offset) / $pdn_half_pitch)}]
if {min($pdn_phase, $pdn_half_pitch - $pdn_phase) < $pdn_vddh_gap - 1e-6} {
    error "pdn: the VDDH strap at the right core edge, x = $pdn_right um, would meet a TopMetal1 strap;\
           choose a core width that keeps the core edges clear of the TopMetal1 straps"
}

define_pdn_grid -name {grid} -voltage_domains {CORE} -pins {TopMetal2 Metal4}

add_pdn_stripe -grid {grid} -layer {Metal1} -width {0.44} -followpins -nets {VDD VSS}

add_pdn_stripe -grid {grid} -layer {Metal3} -width {0.20} -pitch {7.56} -offset {2.94} \
    -nets {VDDH}
add_pdn_stripe -grid {grid} -layer {Metal3} -width {0.20} -pitch {7.56} -offset {4.62} \
    -nets {VDDH}
foreach x $pdn_vddh {
    add_pdn_stripe -grid {grid} -layer {Metal4} -width $pdn_vddh_width -offset $x \
        -pitch $pdn_width -number_of_straps 1 -nets {VDDH} -extend_to_boundary
}

add_pdn_stripe -grid {grid} -layer {TopMetal1} -width $pdn_top_width -pitch $pdn_top_pitch \
    -offset $pdn_top_offset -spacing $pdn_top_spacing -nets {VDD VSS}
add_pdn_stripe -grid {grid} -layer {TopMetal2} -width $pdn_top_width -pitch $pdn_top_pitch \
    -offset $pdn_top_offset -spacing $pdn_top_spacing -nets {VDD VSS} -extend_to_boundary

add_pdn_connect -grid {grid} -layers {Metal1 TopMetal1}
add_pdn_connect -grid {grid} -layers {Metal3 Metal4}
add_pdn_connect -grid {grid} -layers {TopMetal1 TopMetal2}
