# ============================================================================
# frame.py  rails, ties, wells and VDDH lines of a double-height cell
# ============================================================================
from poshcells import template as tpl
from poshcells.params import ParameterError


def draw_frame(canvas, width, wells=()):
    """Draw the shared double-height frame.

    wells lists the x ranges of VDD NWell bands; a band that starts at the
    left edge or ends at the right edge overhangs it as the kit's do.
    """
    tpl.check_width(width)
    rule = canvas.rule
    # alone between kit cells, each VDDH piece must hold the least Metal3 area
    least = rule("Mn_d") / tpl.VDDH_WIDTH
    if width < least - 1e-9:
        raise ParameterError(f"a double-height cell {width:g} um wide is narrower than {least:g} um, "
                             "so its VDDH Metal3 pieces would be under the least Metal3 area")
    half = tpl.RAIL_WIDTH / 2

    # outline
    canvas.box("boundary", 0, 0, width, tpl.HEIGHT)

    # VSS rails with substrate ties
    for y in tpl.VSS_RAILS:
        canvas.box("m1", 0, y - half, width, y + half)
        canvas.box("m1pin", 0, y - half, width, y + half)
        canvas.label("m1text", "VSS", width / 2, y)
        canvas.box("activ", 0, y - tpl.TIE_HALF, width, y + tpl.TIE_HALF)
        canvas.box("psd", -tpl.TIE_IMPLANT_SIDE, y - tpl.TIE_IMPLANT_HALF,
                   width + tpl.TIE_IMPLANT_SIDE, y + tpl.TIE_IMPLANT_HALF)
        tie_contacts(canvas, 0, width, y)

    # VDD rail
    y = tpl.VDD_RAIL
    canvas.box("m1", 0, y - half, width, y + half)
    canvas.box("m1pin", 0, y - half, width, y + half)
    canvas.label("m1text", "VDD", width / 2, y)

    # VDD wells with their ties under the rail
    bottom, top = tpl.VDD_WELL
    for left, right in wells:
        outer_left = -tpl.WELL_OVERHANG if left <= 0 else left
        outer_right = width + tpl.WELL_OVERHANG if right >= width else right
        canvas.box("nwell", outer_left, bottom, outer_right, top)
        tie_left = 0 if left <= 0 else left + rule("NW_e")
        tie_right = width if right >= width else right - rule("NW_e")
        canvas.box("activ", tie_left, y - tpl.TIE_HALF, tie_right, y + tpl.TIE_HALF)
        tie_contacts(canvas, tie_left, tie_right, y)

    # VDDH lines on Metal3
    for y in tpl.VDDH_TRACKS:
        line = (0, y - tpl.VDDH_WIDTH / 2, width, y + tpl.VDDH_WIDTH / 2)
        canvas.box("m3", *line)
        canvas.box("m3pin", *line)
        canvas.label("m3text", "VDDH", width / 2, y)


def tie_contacts(canvas, left, right, y):
    """Contacts on the site pitch, kept inside the tie's Activ."""
    cont, enclose = canvas.rule("Cnt_a"), canvas.rule("Cnt_c")
    k = 0
    while True:
        centre = tpl.TIE_PITCH / 2 + k * tpl.TIE_PITCH
        k += 1
        if centre + cont / 2 + enclose > right + 1e-9:
            break
        if centre - cont / 2 - enclose < left - 1e-9:
            continue
        canvas.box("cont", centre - cont / 2, y - cont / 2, centre + cont / 2, y + cont / 2)
