# ============================================================================
# xc.py  pos_lsup_xc_1 cross-coupled level-up shifter
# ============================================================================
import math
from dataclasses import dataclass

from poshcells import template as tpl
from poshcells.frame import draw_frame
from poshcells.pcells.mos import draw_stack, draw_wells, end_extension, stack_length
from poshcells.params import ParameterError
from poshcells.pcells.pin import access_half, draw_pin
from poshcells.pcells.primitives import draw_cross_pair, draw_tie


@dataclass
class Sizes:
    lv_nmos_w: float = 0.50
    lv_pmos_w: float = 0.84
    pull_down_w: float = 1.00
    pull_down_fingers: int = 2
    pull_up_w: float = 0.30
    pull_up_l: float = 0.65
    out_nmos_w: float = 0.50
    out_pmos_w: float = 1.08


def draw_xc(canvas, sizes=None):
    """Draw pos_lsup_xc_1 and return its width.

    The bottom half holds the input inverter, the pull-down on A (N1) and
    the pull-up of N1; the top half mirrors them for N2. The cross-coupled
    gates and the output inverter's gate pass under the VDD rail in poly.
    """
    s = sizes or Sizes()
    rule = canvas.rule
    tech = canvas.tech
    snap = tech.snap
    hv_l = rule("Gat_a3")
    cont = rule("Cnt_a")
    half_cont = cont / 2
    m1_end = rule("M1_c1")
    head = rule("Cnt_e")
    poly_enclose = rule("Cnt_d")
    act_space = rule("Act_b")
    poly_space = rule("Gat_d")
    tie_top = tpl.VDD_RAIL - tpl.TIE_HALF
    rail_half = tpl.RAIL_WIDTH / 2
    extension = end_extension(tech)
    column_to_gate = half_cont + rule("Cnt_f")

    # ------------------------------------------------------------------
    # Input inverter (left strip)
    # ------------------------------------------------------------------
    pin_x = tpl.M2_PITCH
    pin_half = rule("V1_a") / 2 + rule("V1_c")
    lv_l = rule("Gat_a1")
    # half the Activ space from the edge, so that mirrored neighbours keep Act.b
    lv_x0 = math.ceil(act_space / 2 / tech.grid) * tech.grid
    lv_gate = lv_x0 + extension
    drain_x = snap(lv_gate + lv_l + column_to_gate)
    lv_x1 = drain_x + half_cont + rule("Cnt_c")
    lv_nmos_y0 = tpl.TIE_IMPLANT_HALF + rule("pSD_j")
    lv_pmos_y0 = 2.30
    inverter_n = draw_stack(canvas, "sg13_lv_nmos", s.lv_nmos_w, lv_l, 1, lv_x0, lv_nmos_y0)
    inverter_p = draw_stack(canvas, "sg13_lv_pmos", s.lv_pmos_w, lv_l, 1, lv_x0, lv_pmos_y0, wells=False)
    draw_wells(canvas, "lv", "p", inverter_p.activ)
    # pSD runs past the edge to merge with a neighbour's
    implant_y = rule("pSD_i")
    canvas.box("psd", -tpl.TIE_IMPLANT_SIDE, lv_pmos_y0 - implant_y, lv_x0, lv_pmos_y0 + s.lv_pmos_w + implant_y)
    vdd_well_right = snap(lv_x1 + rule("NW_c"))

    # sources to the rails
    source_x = inverter_n.columns[0]
    canvas.box("m1", source_x - half_cont, -rail_half, source_x + half_cont, inverter_n.straps[0][3])
    canvas.box("m1", source_x - half_cont, inverter_p.straps[0][1], source_x + half_cont, tpl.VDD_RAIL)

    # A_N strap joining the drains, stepped clear of the pin
    strap_left = pin_x + pin_half + rule("M1_b")
    canvas.box("m1", strap_left, inverter_n.straps[1][1], strap_left + cont, inverter_p.straps[1][3])

    # A on poly: gate pad under the pin, and a run to the pull-down on A
    gate_top = lv_pmos_y0 + s.lv_pmos_w + rule("Gat_c")
    canvas.box("poly", lv_gate, lv_nmos_y0 - rule("Gat_c"), lv_gate + lv_l, gate_top)
    pin_low, pin_high = 3 * tpl.M1_PITCH, 4 * tpl.M1_PITCH
    pad_y = (pin_low + pin_high) / 2
    canvas.box("poly", pin_x - half_cont - poly_enclose, pad_y - half_cont - poly_enclose,
               max(lv_gate + lv_l, pin_x + half_cont + poly_enclose), pad_y + half_cont + poly_enclose)
    canvas.box("cont", pin_x - half_cont, pad_y - half_cont, pin_x + half_cont, pad_y + half_cont)
    draw_pin(canvas, "A", pin_x, [pin_low, pin_high])

    # ------------------------------------------------------------------
    # Core placement
    # ------------------------------------------------------------------
    lp = s.pull_up_l
    well_enclose = rule("NW_c1")
    vddh_well_left_least = max(vdd_well_right + rule("NW_b1"), 2.04)
    # the VDDH well tie sits left of MP1's gate in the upper row
    tie_length = cont + 2 * rule("Cnt_c")
    tie_height = math.ceil(rule("Act_d") / tie_length / tech.grid) * tech.grid
    a = snap(vddh_well_left_least + well_enclose + tie_length - (extension - poly_space))

    bottom_row = 3.01
    top_row = tpl.HEIGHT - bottom_row - s.pull_up_w

    # ------------------------------------------------------------------
    # Cross-coupled pull-ups
    # ------------------------------------------------------------------
    pair = draw_cross_pair(canvas, "sg13_hv_pmos", s.pull_up_w, lp, a, bottom_row, top_row)
    mp1, mp2 = pair.left, pair.right
    g1_left, g1_right = mp1.gates[0]
    g2_left, g2_right = mp2.gates[0]
    g2_centre, bottom_cont_y = pair.low_contact
    g1_centre, top_cont_y = pair.high_contact
    d1_x = mp1.columns[1]
    n1_box, n2_box = pair.n1, pair.n2

    # ------------------------------------------------------------------
    # Output pull-up, sharing MP2's source column, contacted at the top
    # ------------------------------------------------------------------
    shared_x = mp2.columns[1]
    out_x0 = snap(g2_right + poly_space)
    out_gate = snap(shared_x + column_to_gate)
    out_drain_x = snap(out_gate + hv_l + column_to_gate)
    out_x1 = snap(out_drain_x + half_cont + rule("Cnt_c"))
    out_y1 = top_row + s.pull_up_w
    out_y0 = snap(out_y1 - s.out_pmos_w)
    canvas.box("activ", out_x0, out_y0, out_x1, out_y1)
    top_band = (top_row + rule("Cnt_c"), top_row + s.pull_up_w - rule("Cnt_c"))
    canvas.contacts(out_drain_x - half_cont, top_band[0], out_drain_x + half_cont, top_band[1])

    # ------------------------------------------------------------------
    # Pull-downs and output NMOS
    # ------------------------------------------------------------------
    band_low = tpl.OXIDE_MARGIN + rule("TGO_c")
    band_high = tpl.HEIGHT - band_low
    pd_len = stack_length(tech, hv_l, s.pull_down_fingers)
    mn1_x0 = snap(d1_x - pd_len / 2) if s.pull_down_fingers % 2 == 0 else snap(d1_x + half_cont + rule("Cnt_c") - pd_len)
    mn1 = draw_stack(canvas, "sg13_hv_nmos", s.pull_down_w, hv_l, s.pull_down_fingers, mn1_x0, band_low, gate="none")
    mn3_x0 = snap(out_gate - extension)
    mn2_right = mn3_x0 - act_space
    mn2_x0 = snap(mn2_right - pd_len)
    mn2 = draw_stack(canvas, "sg13_hv_nmos", s.pull_down_w, hv_l, s.pull_down_fingers, mn2_x0,
                     band_high - s.pull_down_w, gate="none")
    mn3 = draw_stack(canvas, "sg13_hv_nmos", s.out_nmos_w, hv_l, 1, mn3_x0, band_high - s.out_nmos_w, gate="none",
                     wells=False)

    # gate bars: A from the left on poly under MN1, A_N over MN2's bottom
    bar_low = band_low + s.pull_down_w + poly_space
    bar = rule("Cnt_a") + 2 * poly_enclose
    canvas.box("poly", lv_gate, bar_low, mn1.gates[-1][1], bar_low + bar)
    mn2_bar_high = band_high - s.pull_down_w - poly_space
    canvas.box("poly", mn2.gates[0][0], mn2_bar_high - bar, mn2.gates[-1][1], mn2_bar_high)

    # output gate: one poly column from the pull-up head to MN3
    head_y = out_y0 - head - half_cont
    canvas.box("poly", out_gate, head_y - half_cont - poly_enclose, out_gate + hv_l, mn3.activ[3] + rule("Gat_c"))
    out_gate_centre = out_gate + hv_l / 2
    canvas.box("cont", out_gate_centre - half_cont, head_y - half_cont, out_gate_centre + half_cont,
               head_y + half_cont)
    if head_y + half_cont > tpl.VDD_RAIL - rail_half - rule("M1_b") + 1e-9:
        raise ParameterError(f"the output pull-up w = {s.out_pmos_w:g}u leaves its gate contact under the VDD rail")

    # ------------------------------------------------------------------
    # Wiring
    # ------------------------------------------------------------------
    # N1: MN1 drain up to MP1 drain, then down and across to the output gate
    mn1_drain = mn1.columns[1::2]
    for x in mn1_drain:
        canvas.box("m1", x - half_cont, mn1.straps[1][1], x + half_cont, n1_box[3])
    if len(mn1_drain) > 1:
        canvas.box("m1", mn1_drain[0] - half_cont, mn1.straps[1][1], mn1_drain[-1] + half_cont,
                   mn1.straps[1][1] + cont + m1_end)
    canvas.box("m1", g2_centre - half_cont - m1_end, head_y - half_cont, out_gate_centre + half_cont + m1_end,
               head_y + half_cont)

    # N2: MP2 drain to MN2 drain
    mn2_drain = mn2.columns[1::2]
    n2_x = mn2_drain[len(mn2_drain) // 2]
    canvas.box("m1", n2_x - half_cont, n2_box[1], n2_x + half_cont, mn2.straps[1][3])
    if len(mn2_drain) > 1:
        canvas.box("m1", mn2_drain[0] - half_cont, mn2.straps[1][3] - cont - m1_end, mn2_drain[-1] + half_cont,
                   mn2.straps[1][3])

    # sources to VSS
    for x, strap in zip(mn1.columns[0::2], mn1.straps[0::2]):
        canvas.box("m1", x - half_cont, -rail_half, x + half_cont, strap[3])
    for x, strap in zip(mn2.columns[0::2], mn2.straps[0::2]):
        canvas.box("m1", x - half_cont, strap[1], x + half_cont, tpl.HEIGHT + rail_half)
    canvas.box("m1", mn3.columns[0] - half_cont, mn3.straps[0][1], mn3.columns[0] + half_cont,
               tpl.HEIGHT + rail_half)

    # X: output drains joined on the pin column
    x_half = pin_half
    x_low = snap(top_band[0] - m1_end)
    x_high = mn3.straps[1][3]
    canvas.box("m1", out_drain_x - x_half, x_low, out_drain_x + x_half, x_high)
    track_x = round(out_drain_x / tpl.M2_PITCH) * tpl.M2_PITCH
    reach = access_half(rule)[1]
    x_points = [j * tpl.M1_PITCH for j in range(int(tpl.HEIGHT / tpl.M1_PITCH) + 1)
                if x_low + reach <= j * tpl.M1_PITCH + 1e-9 and j * tpl.M1_PITCH <= x_high - reach + 1e-9]
    draw_pin(canvas, "X", track_x, x_points)

    # ------------------------------------------------------------------
    # VDDH: MP1 source, shared source and the well tie
    # ------------------------------------------------------------------
    tie_x1 = g1_left - poly_space
    tie_x0 = snap(tie_x1 - tie_length)
    tie_y1 = top_row + s.pull_up_w
    tie_y0 = snap(tie_y1 - tie_height)
    draw_tie(canvas, "well", "hv", tie_x0, tie_y0, tie_length, tie_height, wells=False, span=(top_row, tie_y1))
    tie_x = (tie_x0 + tie_x1) / 2
    vddh_stack(canvas, mp1.columns[0], bottom_cont_y, tpl.VDDH_TRACKS[0])
    vddh_stack(canvas, tie_x, top_cont_y, tpl.VDDH_TRACKS[1])
    vddh_stack(canvas, shared_x, top_cont_y, tpl.VDDH_TRACKS[1])

    # ------------------------------------------------------------------
    # Implant, wells and thick oxide of the core
    # ------------------------------------------------------------------
    psd_gate, psd_side = rule("pSD_i1"), rule("pSD_c")
    canvas.box("psd", mp1.activ[0] - psd_side, bottom_row - psd_gate, mp1.activ[2] + psd_side,
               bottom_row + s.pull_up_w + psd_gate)
    canvas.box("psd", mp2.activ[0] - psd_side, bottom_row - psd_gate, out_x1 + psd_side,
               top_row + s.pull_up_w + psd_gate)
    vddh_well = (tie_x0 - well_enclose, bottom_row - well_enclose, out_x1 + well_enclose,
                 top_row + s.pull_up_w + well_enclose)
    canvas.box("nwell", *vddh_well)

    width = math.ceil((vddh_well[2] + 2.04) / tpl.SITE_WIDTH - 1e-9) * tpl.SITE_WIDTH
    oxide_left = max(lv_x1, vdd_well_right - rule("NW_e")) + rule("TGO_b")
    canvas.box("tgo", oxide_left, tpl.OXIDE_MARGIN, width - tpl.OXIDE_MARGIN, tpl.HEIGHT - tpl.OXIDE_MARGIN)

    # A_N: drain strap to a poly column under the rail and over to MN2
    an_cont_x = lv_x1 + head + half_cont
    an_cont_y = lv_pmos_y0 + 0.25
    canvas.box("cont", an_cont_x - half_cont, an_cont_y - half_cont, an_cont_x + half_cont, an_cont_y + half_cont)
    canvas.box("m1", drain_x - half_cont, an_cont_y - half_cont - m1_end, an_cont_x + half_cont + m1_end,
               an_cont_y + half_cont + m1_end)
    pad = (lv_x1 + poly_space, an_cont_y - half_cont - poly_enclose, an_cont_x + half_cont + poly_enclose,
           an_cont_y + half_cont + poly_enclose)
    canvas.box("poly", *pad)
    column = (vdd_well_right - rule("NW_e") + poly_space, oxide_left)
    canvas.box("poly", column[0], pad[1], column[1], mn2_bar_high)
    canvas.box("poly", column[0], mn2_bar_high - bar, mn2.gates[0][1], mn2_bar_high)

    draw_frame(canvas, width, wells=[(0, vdd_well_right)])
    return width


def vddh_stack(canvas, x, y_contact, y_track):
    """Via1 on a source contact, Metal2 down or up to Via2 on a VDDH line."""
    rule = canvas.rule
    via = rule("V1_a")
    m1_half = via / 2 + rule("V1_c")
    m1_end = via / 2 + rule("V1_c1")
    grid = canvas.tech.grid
    reach = math.ceil(max(2 * m1_end, rule("M1_d") / (2 * m1_half)) / grid) * grid - m1_end
    if y_track < y_contact:
        canvas.box("m1", x - m1_half, y_contact - reach, x + m1_half, y_contact + m1_end)
    else:
        canvas.box("m1", x - m1_half, y_contact - m1_end, x + m1_half, y_contact + reach)
    canvas.via1(x, y_contact)
    canvas.via2(x, y_track)
    m2_half = max(rule("Mn_a"), via + 2 * rule("Mn_c")) / 2
    low, high = sorted((y_contact, y_track))
    length = max(high - low + via + 2 * rule("Vn_c1"), rule("Mn_d") / (2 * m2_half))
    middle = (low + high) / 2
    canvas.box("m2", x - m2_half, middle - length / 2, x + m2_half, middle + length / 2)
