# ============================================================================
# spare.py  pos_fill_dh and pos_tap_dh
# ============================================================================
from poshcells import template
from poshcells.frame import draw_frame


def draw_spare(canvas, sites=2):
    """The frame alone with a VDD well band across the width, as tap or filler."""
    width = sites * template.SITE_WIDTH
    draw_frame(canvas, width, wells=[(0, width)])
    return width
