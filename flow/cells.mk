# ============================================================================
# cells.mk  cells of the poshcells library
# ============================================================================
POSHCELLS_LIBRARY := pos_lsup_xc_1 pos_lsup_pu_1 pos_lsup_pu_2 pos_tap_dh pos_fill_dh
POSHCELLS_FRAME   := pos_tap_dh pos_fill_dh
