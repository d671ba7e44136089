# ============================================================================
# stage.py  input inverter, A and A_N poly runs, VDDH via stacks
# ============================================================================
import math
from dataclasses import dataclass

from poshcells import template
from poshcells.params import ParameterError
from poshcells.pcells.draw import Swapped
from poshcells.pcells.mos import draw_stack, end_extension
from poshcells.pcells.pin import draw_pin


@dataclass
class Stage:
    connector: tuple
    pin_x: float
    pad_y: float
    column_x: float
    p_drain: float
    lv_x1: float
    vdd_well_right: float

    def vdd_tie_right(self, rule):
        return self.vdd_well_right - rule("NW_e")


def draw_input(canvas, sizes):
    """The VDD inverter A to A_N in the left strip, its poly connector and the A pin.

    Its gates run along x so the VDD well stays narrow.
    """
    rule = canvas.rule
    tech = canvas.tech
    snap = tech.snap
    lv_length = rule("Gat_a1")
    cont = rule("Cnt_a")
    half = cont / 2
    poly_enclose = rule("Cnt_d")
    poly_space = rule("Gat_d")
    rail_half = template.RAIL_WIDTH / 2
    extension = end_extension(tech)

    # the endcaps keep half the poly space from the edge
    lv_x0 = math.ceil((rule("Gat_c") + rule("Gat_b") / 2) / tech.grid) * tech.grid
    lv_height = 2 * extension + lv_length
    nmos_y0 = max(template.TIE_HALF + rule("Act_b"), template.TIE_IMPLANT_HALF + rule("pSD_j") - extension)
    pmos_y1 = template.VDD_RAIL - template.TIE_HALF - rule("Act_b")
    pmos_y0 = snap(pmos_y1 - lv_height)
    column_span = {0: (lv_x0, lv_x0 + sizes.lv_nmos_w), 1: (lv_x0, lv_x0 + sizes.lv_nmos_w)}
    swapped = Swapped(canvas)
    inverter_n = draw_stack(swapped, "sg13_lv_nmos", sizes.lv_nmos_w, lv_length, 1, nmos_y0, lv_x0, spans=column_span)
    inverter_p = draw_stack(swapped, "sg13_lv_pmos", sizes.lv_pmos_w, lv_length, 1, pmos_y0, lv_x0, spans=column_span)
    lv_x1 = lv_x0 + max(sizes.lv_nmos_w, sizes.lv_pmos_w)
    vdd_well_right = snap(lv_x0 + sizes.lv_pmos_w + rule("NW_c"))
    column_x = lv_x0 + sizes.lv_nmos_w / 2

    # pSD runs past the edge to merge with a neighbour's
    canvas.box("psd", -template.TIE_IMPLANT_SIDE, pmos_y0 - rule("pSD_c"), lv_x0, pmos_y1 + rule("pSD_c"))

    # sources to the rails, drains joined as A_N
    n_source, n_drain = inverter_n.columns
    p_drain, p_source = inverter_p.columns
    canvas.box("m1", column_x - half, -rail_half, column_x + half, n_source + half)
    canvas.box("m1", column_x - half, p_source - half, column_x + half, template.VDD_RAIL)
    canvas.box("m1", column_x - half, n_drain - half, column_x + half, p_drain + half)

    # A: the two gates joined by a poly connector beside the Activ
    connector = (lv_x1 + poly_space, snap(lv_x1 + poly_space + cont))
    n_gate, p_gate = inverter_n.gates[0], inverter_p.gates[0]
    canvas.box("poly", lv_x0, n_gate[0], connector[1], n_gate[1])
    canvas.box("poly", lv_x0, p_gate[0], connector[1], p_gate[1])
    canvas.box("poly", connector[0], n_gate[0], connector[1], p_gate[1])
    pin_x = math.ceil((connector[0] + connector[1]) / 2 / template.M2_PITCH - 0.5) * template.M2_PITCH
    pin_points = [3 * template.M1_PITCH, 4 * template.M1_PITCH]
    pad_y = sum(pin_points) / 2
    canvas.box("poly", pin_x - half - poly_enclose, pad_y - half - poly_enclose, pin_x + half + poly_enclose,
               pad_y + half + poly_enclose)
    canvas.cut("cont", pin_x, pad_y, cont)
    pin_box = draw_pin(canvas, "A", pin_x, pin_points)
    if pin_box[0] - rule("M1_b") < column_x + half - 1e-9:
        raise ParameterError("the A pin comes too close to the A_N strap")
    return Stage(connector, pin_x, pad_y, column_x, p_drain, lv_x1, vdd_well_right)


def fill_pad_gap(canvas, stage, bar_low):
    """Close a gap under Gat.b between the A pad and the A bar above it.

    The two would otherwise leave a poly notch beside the connector.
    """
    rule = canvas.rule
    half, poly_enclose = rule("Cnt_a") / 2, rule("Cnt_d")
    pad_top = stage.pad_y + half + poly_enclose
    if pad_top < bar_low < pad_top + rule("Gat_b") - 1e-9:
        canvas.box("poly", stage.pin_x - half - poly_enclose, pad_top, stage.pin_x + half + poly_enclose, bar_low)


def draw_inverted(canvas, stage, a_top, bar_high, gate_right):
    """A_N from the inverter's drain strap up a poly column under the VDD rail.

    The column ends in a bar whose top is bar_high, running right to gate_right.
    a_top is the top of the A poly run below.
    """
    rule = canvas.rule
    snap = canvas.tech.snap
    cont = rule("Cnt_a")
    half, poly_enclose = cont / 2, rule("Cnt_d")
    bar = cont + 2 * poly_enclose

    # the contact sits on the level of MP0's drain, so the two Metal1 pieces merge
    inverted_y = stage.p_drain
    pad_low = inverted_y - half - poly_enclose
    if pad_low < a_top + rule("Gat_b") - 1e-9:
        raise ParameterError("the A_N contact comes too close to the poly run of A")
    inverted_x = snap(stage.connector[1] + rule("Gat_b") + poly_enclose + half)
    canvas.cut("cont", inverted_x, inverted_y, cont)
    canvas.box("m1", stage.column_x - half, inverted_y - half, inverted_x + half + rule("M1_c1"), inverted_y + half)
    pad = (inverted_x - half - poly_enclose, pad_low, inverted_x + half + poly_enclose,
           inverted_y + half + poly_enclose)
    canvas.box("poly", *pad)
    if pad[0] < stage.vdd_tie_right(rule) + rule("Gat_d") - 1e-9:
        raise ParameterError("the A_N poly column comes too close to the VDD tie")
    canvas.box("poly", pad[0], pad[1], pad[2], bar_high)
    canvas.box("poly", pad[0], bar_high - bar, gate_right, bar_high)


def vddh_stack(canvas, x, y_contact, y_track):
    """Via1 on a source contact, Metal2 down or up to Via2 on a VDDH line."""
    rule = canvas.rule
    grid = canvas.tech.grid
    via = rule("V1_a")
    m1_half = via / 2 + rule("V1_c")
    m1_end = via / 2 + rule("V1_c1")
    reach = math.ceil(max(2 * m1_end, rule("M1_d") / (2 * m1_half)) / grid) * grid - m1_end
    if y_track < y_contact:
        canvas.box("m1", x - m1_half, y_contact - reach, x + m1_half, y_contact + m1_end)
    else:
        canvas.box("m1", x - m1_half, y_contact - m1_end, x + m1_half, y_contact + reach)
    canvas.via1(x, y_contact)
    canvas.via2(x, y_track)
    m2_half = max(rule("Mn_a"), via + 2 * rule("Mn_c")) / 2
    low, high = sorted((y_contact, y_track))
    enclose = via / 2 + rule("Vn_c1")
    least = rule("Mn_d") / (2 * m2_half)
    middle = (low + high) / 2
    bottom = math.floor(min(low - enclose, middle - least / 2) / grid + 1e-6) * grid
    top = math.ceil(max(high + enclose, bottom + least) / grid - 1e-6) * grid
    canvas.box("m2", x - m2_half, bottom, x + m2_half, top)
