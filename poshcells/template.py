# ============================================================================
# template.py  double-height template numbers
# ============================================================================
SITE = "PosSiteDH"
SITE_WIDTH = 0.48
ROW_HEIGHT = 3.78
HEIGHT = 2 * ROW_HEIGHT

# rails on Metal1
RAIL_WIDTH = 0.44
VSS_RAILS = (0.0, HEIGHT)
VDD_RAIL = ROW_HEIGHT

# rail ties, as the kit's rows draw them
TIE_HALF = 0.15
TIE_IMPLANT_HALF = 0.18
TIE_IMPLANT_SIDE = 0.07
TIE_PITCH = 0.48

# VDDH on Metal3, a mirror pair about the VDD rail
VDDH_WIDTH = 0.20
VDDH_TRACKS = (VDD_RAIL - 0.84, VDD_RAIL + 0.84)

# VDD NWell band of a kit row pair, and its overhang past a cell edge
VDD_WELL = (1.75, HEIGHT - 1.75)
WELL_OVERHANG = 0.24

# thick oxide keeps this far from every cell edge
OXIDE_MARGIN = 0.43

# routing grids
M2_PITCH = 0.48
M1_PITCH = 0.42


def check_width(width):
    sites = width / SITE_WIDTH
    if width <= 0 or abs(sites - round(sites)) > 1e-6:
        raise ValueError(f"cell width {width:g} um is not a whole number of {SITE_WIDTH} um sites")
    return int(round(sites))
