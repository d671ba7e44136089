# ============================================================================
# table.py  supply domain of every signal pin
# ============================================================================
# Each signal pin names the supply it swings to; every cell's ground is VSS.
GROUND = "VSS"

DOMAINS = {
    "pos_lsup_xc_1": {"A": "VDD", "X": "VDDH"},
    "pos_tap_dh":    {},
    "pos_fill_dh":   {},
}
