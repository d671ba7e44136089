# ============================================================================
# pdn.tcl  VDD, VSS and VDDH grid of the test block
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
# every row pair and Metal4 straps between the TopMetal1 straps.
set pdn_top_pitch   60.0
set pdn_top_width   2.2
set pdn_top_offset  15.0
set pdn_top_spacing 27.8
set pdn_vddh_pitch  29.0
set pdn_vddh_offset 1.0
set pdn_vddh_width  1.0

define_pdn_grid -name {grid} -voltage_domains {CORE} -pins {TopMetal2 Metal4}

add_pdn_stripe -grid {grid} -layer {Metal1} -width {0.44} -followpins -nets {VDD VSS}

add_pdn_stripe -grid {grid} -layer {Metal3} -width {0.20} -pitch {7.56} -offset {2.94} \
    -nets {VDDH}
add_pdn_stripe -grid {grid} -layer {Metal3} -width {0.20} -pitch {7.56} -offset {4.62} \
    -nets {VDDH}
add_pdn_stripe -grid {grid} -layer {Metal4} -width $pdn_vddh_width -pitch $pdn_vddh_pitch \
    -offset $pdn_vddh_offset -nets {VDDH} -extend_to_boundary

add_pdn_stripe -grid {grid} -layer {TopMetal1} -width $pdn_top_width -pitch $pdn_top_pitch \
    -offset $pdn_top_offset -spacing $pdn_top_spacing -nets {VDD VSS}
add_pdn_stripe -grid {grid} -layer {TopMetal2} -width $pdn_top_width -pitch $pdn_top_pitch \
    -offset $pdn_top_offset -spacing $pdn_top_spacing -nets {VDD VSS} -extend_to_boundary

add_pdn_connect -grid {grid} -layers {Metal1 TopMetal1}
add_pdn_connect -grid {grid} -layers {Metal3 Metal4}
add_pdn_connect -grid {grid} -layers {TopMetal1 TopMetal2}
