# ============================================================================
# frame.py  rails, ties, wells and VDDH lines of a double-height cell
# ============================================================================
import math

from poshcells import template
from poshcells.params import ParameterError


def least_width(rule):
    # alone between kit cells, each VDDH piece must hold the least Metal3 area
    return rule("Mn_d") / template.VDDH_WIDTH


def least_sites(rule):
    return math.ceil(least_width(rule) / template.SITE_WIDTH - 1e-9)


def draw_frame(canvas, width, wells=()):
    """Draw the shared double-height frame.

    wells lists the x ranges of VDD NWell bands; a band that starts at the
    left edge or ends at the right edge overhangs it as the kit's do.
    """
    template.check_width(width)
    rule = canvas.rule
    least = least_width(rule)
    if width < least - 1e-9:
        raise ParameterError(f"a double-height cell {width:g} um wide is narrower than {least:g} um, "
                             "so its VDDH Metal3 pieces would be under the least Metal3 area")
    half = template.RAIL_WIDTH / 2

    # outline
    canvas.box("boundary", 0, 0, width, template.HEIGHT)

    # VSS rails with substrate ties
    for y in template.VSS_RAILS:
        canvas.box("m1", 0, y - half, width, y + half)
        canvas.box("m1pin", 0, y - half, width, y + half)
        canvas.label("m1text", "VSS", width / 2, y)
        canvas.box("activ", 0, y - template.TIE_HALF, width, y + template.TIE_HALF)
        canvas.box("psd", -template.TIE_IMPLANT_SIDE, y - template.TIE_IMPLANT_HALF,
                   width + template.TIE_IMPLANT_SIDE, y + template.TIE_IMPLANT_HALF)
        tie_contacts(canvas, 0, width, y)

    # VDD rail
    y = template.VDD_RAIL
    canvas.box("m1", 0, y - half, width, y + half)
    canvas.box("m1pin", 0, y - half, width, y + half)
    canvas.label("m1text", "VDD", width / 2, y)

    # VDD wells with their ties under the rail
    bottom, top = template.VDD_WELL
    for left, right in wells:
        outer_left = -template.WELL_OVERHANG if left <= 0 else left
        outer_right = width + template.WELL_OVERHANG if right >= width else right
        canvas.box("nwell", outer_left, bottom, outer_right, top)
        tie_left = 0 if left <= 0 else left + rule("NW_e")
        tie_right = width if right >= width else right - rule("NW_e")
        canvas.box("activ", tie_left, y - template.TIE_HALF, tie_right, y + template.TIE_HALF)
        tie_contacts(canvas, tie_left, tie_right, y)

    # VDDH lines on Metal3
    for y in template.VDDH_TRACKS:
        line = (0, y - template.VDDH_WIDTH / 2, width, y + template.VDDH_WIDTH / 2)
        canvas.box("m3", *line)
        canvas.box("m3pin", *line)
        canvas.label("m3text", "VDDH", width / 2, y)


def tie_contacts(canvas, left, right, y):
    """Contacts on the site pitch, kept inside the tie's Activ."""
    cont, enclose = canvas.rule("Cnt_a"), canvas.rule("Cnt_c")
    k = 0
    while True:
        centre = template.TIE_PITCH / 2 + k * template.TIE_PITCH
        k += 1
        if centre + cont / 2 + enclose > right + 1e-9:
            break
        if centre - cont / 2 - enclose < left - 1e-9:
            continue
        canvas.cut("cont", centre, y, cont)
