# ============================================================================
# primitives.py  diffusions, ties and the cross-coupled pair
# ============================================================================
import math
from dataclasses import dataclass

from poshcells.params import ParameterError
from poshcells.pcells import mos
from poshcells.pcells.mos import DEVICES, draw_stack, draw_wells, least_area

OXIDES = ("lv", "hv")
POLARITIES = ("n", "p")
KINDS = ("substrate", "well")

# most diffusion width and length, most rise of a pair
MOST_WIDTH = 10.0
MOST_LENGTH = 20.0
MOST_RISE = 20.0


def draw_diffusion(canvas, polarity, oxide, x0, y0, width, length, implant=True, span=None, grow=False):
    """Contacted Activ strip along x with a row of contacts and Metal1.

    span limits the contacts to a y range, for a strip partly under a rail;
    grow widens a Metal1 under M1.d to it, for a strip that nothing wires.
    """
    if polarity not in POLARITIES:
        raise ParameterError(f"polarity '{polarity}' is not one of n, p")
    if oxide not in OXIDES:
        raise ParameterError(f"oxide '{oxide}' is not one of lv, hv")
    rule = canvas.rule
    cont, enclose = rule("Cnt_a"), rule("Cnt_c")
    least = cont + 2 * enclose
    for name, value, most in (("w", width, MOST_WIDTH), ("l", length, MOST_LENGTH)):
        if not least - 1e-9 <= value <= most + 1e-9:
            raise ParameterError(f"diffusion {name} = {value:g}u is outside {least:g}u to {most:g}u")
    shortest = shortest_strip(canvas.tech, width)
    if length < shortest - 1e-9:
        raise ParameterError(f"diffusion l = {length:g}u is outside {shortest:g}u to {MOST_LENGTH:g}u, "
                             f"the least Activ area at w = {width:g}u")
    x1, y1 = x0 + length, y0 + width
    canvas.box("activ", x0, y0, x1, y1)
    low, high = span or (y0, y1)
    cuts = canvas.contacts(x0 + enclose, max(low, y0) + enclose, x1 - enclose, min(high, y1) - enclose)
    end = rule("M1_c1")
    metal = (min(c.left for c in cuts) - end, min(c.bottom for c in cuts),
             max(c.right for c in cuts) + end, max(c.top for c in cuts))
    if grow:
        bottom, top = least_area(canvas.tech, metal[1], metal[3], metal[2] - metal[0], "both")
        metal = (metal[0], bottom, metal[2], top)
    canvas.box("m1", *metal)
    if implant and polarity == "p":
        side = rule("pSD_c")
        canvas.box("psd", x0 - side, y0 - side, x1 + side, y1 + side)
    if implant and oxide == "hv":
        # ThickGateOx keeps TGO.f width round a short strip
        side = max(rule("TGO_a"), (rule("TGO_f") - length) / 2)
        end = max(rule("TGO_a"), (rule("TGO_f") - width) / 2)
        canvas.box("tgo", x0 - side, y0 - end, x1 + side, y1 + end)
    return (x0, y0, x1, y1), metal


def shortest_strip(tech, width):
    """Shortest strip of this width that holds the least Activ area."""
    steps = math.ceil(tech.rule("Act_d") / width / tech.grid - 1e-6)
    return max(tech.snap(steps * tech.grid), tech.rule("Cnt_a") + 2 * tech.rule("Cnt_c"))


def draw_tie(canvas, kind, oxide, x0, y0, length, width=None, wells=True, span=None, grow=False):
    """Substrate tie (P+ in PWell) or well tie (N+ in its own NWell)."""
    if kind not in KINDS:
        raise ParameterError(f"tie kind '{kind}' is not one of substrate, well")
    rule = canvas.rule
    width = width or rule("Cnt_a") + 2 * rule("Cnt_c")
    polarity = "p" if kind == "substrate" else "n"
    activ, metal = draw_diffusion(canvas, polarity, oxide, x0, y0, width, length, implant=wells, span=span,
                                  grow=grow)
    if kind == "substrate" and wells:
        # the implant of a tie in PWell only needs pSD.c1
        canvas.box("psd", x0 - rule("pSD_c1"), y0 - rule("pSD_c1"), x0 + length + rule("pSD_c1"),
                   y0 + width + rule("pSD_c1"))
    if kind == "well" and wells:
        margin = rule("NW_e1") if oxide == "hv" else rule("NW_e")
        canvas.box("nwell", x0 - margin, y0 - margin, x0 + length + margin, y0 + width + margin)
    return activ, metal


@dataclass
class Pair:
    left: object
    right: object
    n1: tuple
    n2: tuple
    low_contact: tuple
    high_contact: tuple


def draw_cross_pair(canvas, device, w, l, x0, y_low, y_high, wells=False):
    """Two single-finger devices in rows y_low and y_high, gates crossed.

    The left device (source, gate, drain) sits in the lower row; the right
    one (drain, gate, source) in the upper row, offset so that each gate
    runs past the other device in poly to a contact beside its drain.
    N1 is the lower drain and the upper gate, N2 the reverse. With wells, for
    a pair that stands alone, one implant, well and oxide box covers both
    devices and the outer columns grow to the least Metal1 area.
    """
    if device not in DEVICES:
        raise ParameterError(f"unknown device '{device}': use one of {', '.join(DEVICES)}")
    rule = canvas.rule
    # each gate carries its contact inside its own width
    shortest = max(mos.least_length(canvas.tech, device), rule("Cnt_a") + 2 * rule("Cnt_d"))
    if not shortest - 1e-9 <= l <= mos.MOST_LENGTH + 1e-9:
        raise ParameterError(f"{device} l = {l:g}u is outside {shortest:g}u to {mos.MOST_LENGTH:g}u")
    least_rise = w + 2 * rule("Cnt_e") + rule("Cnt_a")
    rise = y_high - y_low
    if not least_rise - 1e-9 <= rise <= MOST_RISE + 1e-9:
        raise ParameterError(f"rise = {rise:g}u is outside {least_rise:g}u to {MOST_RISE:g}u, "
                             "w plus a gate contact up")
    cont = rule("Cnt_a")
    half = cont / 2
    end = rule("M1_c1")
    left = draw_stack(canvas, device, w, l, 1, x0, y_low, wells=False, grow="down" if wells else None)
    x_right = canvas.tech.snap(left.gates[0][1] + rule("Gat_d"))
    right = draw_stack(canvas, device, w, l, 1, x_right, y_high, wells=False, grow="up" if wells else None)
    (g1_left, g1_right), (g2_left, g2_right) = left.gates[0], right.gates[0]
    canvas.box("poly", g1_left, y_low, g1_right, y_high + w)
    canvas.box("poly", g2_left, y_low, g2_right, y_high)
    snap = canvas.tech.snap
    g1, g2 = snap((g1_left + g1_right) / 2), snap((g2_left + g2_right) / 2)
    y1, y2 = snap(y_low + w / 2), snap(y_high + w / 2)
    canvas.cut("cont", g2, y1, cont)
    canvas.cut("cont", g1, y2, cont)
    n1 = (left.columns[1] - half, y1 - half - end, g2 + half, y1 + half + end)
    n2 = (g1 - half, y2 - half - end, right.columns[0] + half, y2 + half + end)
    canvas.box("m1", *n1)
    canvas.box("m1", *n2)
    if wells:
        oxide, polarity = DEVICES[device]
        draw_wells(canvas, oxide, polarity, (left.activ[0], left.activ[1], right.activ[2], right.activ[3]))
    return Pair(left, right, n1, n2, (g2, y1), (g1, y2))
