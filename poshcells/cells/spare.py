# ============================================================================
# spare.py  pos_fill_dh and pos_tap_dh
# ============================================================================
from poshcells import template as tpl
from poshcells.frame import draw_frame


def draw_fill(canvas, sites=2):
    width = sites * tpl.SITE_WIDTH
    draw_frame(canvas, width, wells=[(0, width)])
    return width


def draw_tap(canvas, sites=2):
    width = sites * tpl.SITE_WIDTH
    draw_frame(canvas, width, wells=[(0, width)])
    return width
