# ============================================================================
# spare.py  pos_fill_dh and pos_tap_dh
# ============================================================================
from poshcells import template as tpl
from poshcells.params import ParameterError
from poshcells.frame import draw_frame


def draw_fill(canvas, sites=2):
    if sites < 2:
        # alone between kit cells, a 0.48 um VDDH piece is under Metal3's least area
        raise ParameterError(f"pos_fill_dh needs 2 sites or more, not {sites}: its VDDH Metal3 pieces "
                             "would be under the least Metal3 area")
    width = sites * tpl.SITE_WIDTH
    draw_frame(canvas, width, wells=[(0, width)])
    return width


def draw_tap(canvas, sites=2):
    width = sites * tpl.SITE_WIDTH
    draw_frame(canvas, width, wells=[(0, width)])
    return width
