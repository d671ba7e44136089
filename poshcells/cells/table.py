# ============================================================================
# table.py  supplies, pin domains and functions of every cell
# ============================================================================
# Each signal pin names the supply it swings to; every cell's ground is VSS.
GROUND = "VSS"

# supply pins and the corner value each carries
SUPPLIES = {
    "VDD":  "vdd",
    "VDDH": "vddh",
    "VSS":  None,
}

DOMAINS = {
    "pos_lsup_xc_1": {"A": "VDD", "X": "VDDH"},
    "pos_lsup_pu_1": {"A": "VDD", "X": "VDDH"},
    "pos_lsup_pu_2": {"A": "VDD", "X": "VDDH"},
    "pos_tap_dh":    {},
    "pos_fill_dh":   {},
}

# output functions in Liberty syntax
FUNCTIONS = {
    "pos_lsup_xc_1": {"X": "A"},
    "pos_lsup_pu_1": {"X": "A"},
    "pos_lsup_pu_2": {"X": "A"},
    "pos_tap_dh":    {},
    "pos_fill_dh":   {},
}

# LEF class of the cells that are not logic
CLASSES = {
    "pos_tap_dh":  "CORE WELLTAP",
    "pos_fill_dh": "CORE SPACER",
}

# level shifters and their type
SHIFTERS = {
    "pos_lsup_xc_1": "LH",
    "pos_lsup_pu_1": "LH",
    "pos_lsup_pu_2": "LH",
}
