# ============================================================================
# pu.py  pos_lsup_pu_1 and pos_lsup_pu_2, shifters that power up high
# ============================================================================
import math
from dataclasses import dataclass

from poshcells import template
from poshcells.cells.stage import draw_input, draw_inverted, fill_pad_gap, vddh_stack
from poshcells.frame import draw_frame
from poshcells.params import ParameterError
from poshcells.pcells.mos import draw_stack, end_extension
from poshcells.pcells.pin import access_half, draw_pin
from poshcells.pcells.primitives import draw_tie


@dataclass(frozen=True)
class Sizes:
    power_up_w: float
    power_up_l: float
    out_nmos_w: float
    out_nmos_fingers: int
    out_pmos_w: float
    out_pmos_fingers: int
    lv_nmos_w: float = 0.40
    lv_pmos_w: float = 0.40
    pull_down_w: float = 0.60
    pull_down_fingers: int = 5
    row_w: float = 0.30
    pull_up_l: float = 0.45
    series_l: float = 0.40
    leak_w: float = 1.20


DRIVES = {
    1: Sizes(power_up_w=0.46, power_up_l=1.02, out_nmos_w=0.50, out_nmos_fingers=1, out_pmos_w=1.08,
             out_pmos_fingers=1),
    2: Sizes(power_up_w=0.92, power_up_l=0.82, out_nmos_w=0.60, out_nmos_fingers=2, out_pmos_w=1.60,
             out_pmos_fingers=1, row_w=0.40),
}


def sizes_of(drive):
    if drive not in DRIVES:
        raise ParameterError(f"drive = {drive} is not one of {', '.join(map(str, DRIVES))}")
    return DRIVES[drive]


def draw_pu(canvas, drive):
    """Draw pos_lsup_pu_<drive> and return its width.

    Bottom band: the pull-down on A and, as its last finger, MN4 on N2. Top
    band: the pull-down on A_N with MN5 on N1 as its last finger, then the
    output NMOS. Between them sit two PMOS rows in the VDDH well: the lower
    row is N1 - MP4 (A) - S1 - MP1 (N2) - VDDH, the upper row N2 - MP5 (A_N)
    - S2 - MP2 (N1) - VDDH - MP3 (N1) - X, led by MP7, an off PMOS from VDDH
    to N2 whose Activ hangs down from the row. The power-up PMOS MP6 is a
    column of Activ from the lower row's VDDH up to the upper row's, under a
    horizontal gate on N2 that runs beneath the VDD rail, so it couples N2
    to VDDH and conducts nothing.
    """
    sizes = sizes_of(drive)
    rule = canvas.rule
    tech = canvas.tech
    snap = tech.snap
    hv_length = rule("Gat_a3")
    cont = rule("Cnt_a")
    half = cont / 2
    to_gate = rule("Cnt_f")
    m1_end = rule("M1_c1")
    m1_space = rule("M1_b")
    poly_enclose = rule("Cnt_d")
    poly_space = rule("Gat_b")
    poly_to_activ = rule("Gat_d")
    endcap = rule("Gat_c")
    rail_half = template.RAIL_WIDTH / 2
    extension = end_extension(tech)
    inner = 2 * to_gate + cont
    bar = cont + 2 * poly_enclose
    via_half = rule("V1_a") / 2 + rule("V1_c")
    height = template.HEIGHT

    stage = draw_input(canvas, sizes)

    # ------------------------------------------------------------------
    # Levels
    # ------------------------------------------------------------------
    band_low = template.OXIDE_MARGIN + rule("TGO_c")
    band_high = height - band_low
    row_low = band_low + sizes.pull_down_w + rule("NW_d1") + rule("NW_c1")
    row_high = height - row_low
    lower_top = row_low + sizes.row_w
    upper_bottom = row_high - sizes.row_w
    gate_low = lower_top + endcap + poly_space
    gate_high = gate_low + sizes.power_up_l
    if gate_high > upper_bottom - endcap - poly_space + 1e-9:
        raise ParameterError(f"power-up length {sizes.power_up_l:g}u leaves no poly space to the upper row")
    a_low = band_low + sizes.pull_down_w + poly_to_activ
    a_high = a_low + bar
    n2_low = a_high + poly_space
    inverted_high = height - a_low
    n1_high = inverted_high - bar - poly_space
    # contacts under the upper row keep Metal1 space to the VDD rail
    rail_clear = template.VDD_RAIL + rail_half + m1_space + m1_end

    # ------------------------------------------------------------------
    # Pull-down stacks in the outer bands
    # ------------------------------------------------------------------
    side_margin = rule("NW_b1") + template.WELL_OVERHANG
    band_x0 = snap(stage.vdd_well_right + rule("NW_d1"))
    fingers = sizes.pull_down_fingers + 1
    pull_down = draw_stack(canvas, "sg13_hv_nmos", sizes.pull_down_w, hv_length, fingers, band_x0, band_low)
    inverted_down = draw_stack(canvas, "sg13_hv_nmos", sizes.pull_down_w, hv_length, fingers, band_x0,
                               band_high - sizes.pull_down_w)
    out_x0 = snap(pull_down.activ[2] + rule("Act_b"))
    out_down = draw_stack(canvas, "sg13_hv_nmos", sizes.out_nmos_w, hv_length, sizes.out_nmos_fingers, out_x0,
                          band_high - sizes.out_nmos_w)
    band_right = out_down.activ[2]

    # ------------------------------------------------------------------
    # PMOS rows
    # ------------------------------------------------------------------
    well_enclose = rule("NW_c1")
    well_left = max(stage.vdd_well_right + rule("NW_b1"), side_margin)
    core_left = snap(well_left + well_enclose)
    tie_length = cont + 2 * rule("Cnt_c")
    tie_height = math.ceil(rule("Act_d") / tie_length / tech.grid) * tech.grid

    # the upper row starts at the well's edge with MP7, and the lower row
    # where MP1 comes under MP2, so that MP6's column rises from one VDDH
    # diffusion to the other
    upper_x0 = core_left
    leak_x = upper_x0 + rule("Cnt_c") + half
    mp7 = (upper_x0 + extension, upper_x0 + extension + sizes.series_l)
    n2_x = mp7[1] + to_gate + half
    mp5 = (n2_x + half + to_gate, n2_x + half + to_gate + sizes.series_l)
    mp2 = (mp5[1] + rule("Gat_b1"), mp5[1] + rule("Gat_b1") + sizes.pull_up_l)
    lower_x0 = mp2[0] - rule("Gat_b1") - sizes.series_l - extension
    n1_x = lower_x0 + rule("Cnt_c") + half
    mp4 = (lower_x0 + extension, lower_x0 + extension + sizes.series_l)
    mp1 = mp2
    column = (mp2[1] + poly_to_activ, mp2[1] + poly_to_activ + sizes.power_up_w)
    hub_x = mp2[1] + to_gate + half
    lower_right = max(column[1], hub_x + half + rule("Cnt_c"))

    # MP3 keeps its taller Activ clear of MP6's gate end
    out_activ_left = column[1] + endcap + poly_to_activ
    out_gates = []
    x = out_activ_left + rule("Act_c")
    for _ in range(sizes.out_pmos_fingers):
        out_gates.append((snap(x), snap(x + hv_length)))
        x += hv_length + inner
    out_columns = [gate[1] + to_gate + half for gate in out_gates]
    upper_right = out_columns[-1] + half + rule("Cnt_c")

    # N2 runs in Metal2 beside the VDDH stacks, and the well tie sits at
    # the well's inner edge before the lower row
    m2_half = max(rule("Mn_a"), rule("V1_a") + 2 * rule("Mn_c")) / 2
    n2_pad_x = snap(hub_x + 2 * m2_half + rule("Mn_b"))
    tie_x0 = core_left
    if tie_x0 + tie_length + rule("pSD_d1") + rule("pSD_c") > lower_x0 + 1e-9:
        raise ParameterError("the VDDH well tie does not fit before the lower PMOS row")

    # Activ: the two rows, MP6's column between them and MP3's lower part
    canvas.box("activ", lower_x0, row_low, lower_right, lower_top)
    canvas.box("activ", upper_x0, upper_bottom, upper_right, row_high)

    # MP7 hangs down from the upper row, clear of the lower row and of
    # MP5's gate
    leak_low = row_high - sizes.leak_w
    if leak_low < lower_top + rule("Act_b") - 1e-9:
        raise ParameterError(f"MP7 of {sizes.leak_w:g}u reaches the lower row")
    canvas.box("activ", upper_x0, leak_low, mp5[0] - poly_to_activ, row_high)
    canvas.box("activ", column[0], row_low, column[1], row_high)
    out_low = row_high - sizes.out_pmos_w
    if out_low < lower_top + rule("Act_b") - 1e-9:
        raise ParameterError(f"the output PMOS of {sizes.out_pmos_w:g}u reaches the lower row")
    canvas.box("activ", out_activ_left, out_low, upper_right, row_high)

    # gates of the rows, each run on to its bar
    canvas.box("poly", mp4[0], a_low, mp4[1], lower_top + endcap)
    mp1_top = gate_low + cont
    if mp1_top > upper_bottom - endcap - poly_space + 1e-9:
        raise ParameterError("MP1's gate run comes too close to MP2")
    canvas.box("poly", mp1[0], n2_low, mp1[1], mp1_top)
    canvas.box("poly", mp5[0], upper_bottom - endcap, mp5[1], inverted_high)

    # MP7's gate, off: a pad above the row ties it to the VDDH column below
    leak_pad_y = row_high + poly_to_activ + bar / 2
    canvas.box("poly", mp7[0], leak_low - endcap, mp7[1], leak_pad_y + bar / 2)
    canvas.box("poly", leak_x - bar / 2, leak_pad_y - bar / 2, mp7[1], leak_pad_y + bar / 2)
    canvas.cut("cont", leak_x, leak_pad_y, cont)
    canvas.box("poly", mp2[0], upper_bottom - endcap, mp2[1], n1_high)
    for gate in out_gates:
        canvas.box("poly", gate[0], out_low - endcap, gate[1], n1_high)

    # MP6's gate, joined to MP1's run by its left end
    canvas.box("poly", column[0] - endcap, gate_low, column[1] + endcap, gate_high)

    # ------------------------------------------------------------------
    # Row contacts
    # ------------------------------------------------------------------
    lower_cut_y = row_low + rule("Cnt_c") + half
    upper_cut_y = row_high - rule("Cnt_c") - half
    for x in (n1_x, hub_x):
        canvas.cut("cont", x, lower_cut_y, cont)
    for x in (n2_x, hub_x):
        canvas.cut("cont", x, upper_cut_y, cont)
    leak_cuts = canvas.contacts(leak_x - half, max(leak_low, rail_clear) + rule("Cnt_c"), leak_x + half,
                                row_high - rule("Cnt_c"))
    canvas.box("m1", leak_x - half, min(cut.bottom for cut in leak_cuts) - m1_end, leak_x + half,
               leak_pad_y + half + m1_end)
    out_cuts = []
    for x in out_columns:
        out_cuts.append(canvas.contacts(x - half, max(out_low, rail_clear) + rule("Cnt_c"), x + half,
                                        row_high - rule("Cnt_c")))

    # ------------------------------------------------------------------
    # Bars: A under the rows, N2 below them, A_N and N1 above
    # ------------------------------------------------------------------
    a_gates = pull_down.gates[:sizes.pull_down_fingers]
    canvas.box("poly", stage.connector[0], a_low, max(a_gates[-1][1], mp4[1]), a_high)
    fill_pad_gap(canvas, stage, a_low)
    cross_n2 = pull_down.gates[-1]
    if cross_n2[0] < a_gates[-1][1] + poly_space - 1e-9:
        raise ParameterError("MN4's gate comes too close to the A bar")
    canvas.box("poly", mp1[0], n2_low, max(n2_pad_x + bar / 2, cross_n2[1]), n2_low + bar)
    canvas.box("poly", cross_n2[0], pull_down.activ[3], cross_n2[1], n2_low + bar)

    inverted_gates = inverted_down.gates[:sizes.pull_down_fingers]
    draw_inverted(canvas, stage, a_high, inverted_high, max(inverted_gates[-1][1], mp5[1]))
    cross_n1 = inverted_down.gates[-1]
    n1_bar_right = max(cross_n1[1], out_down.gates[-1][1])
    canvas.box("poly", mp2[0], n1_high - bar, n1_bar_right, n1_high)
    canvas.box("poly", cross_n1[0], n1_high - bar, cross_n1[1], inverted_down.activ[1])
    for gate in out_down.gates:
        canvas.box("poly", gate[0], n1_high - bar, gate[1], out_down.activ[1])

    # ------------------------------------------------------------------
    # N1: pull-down drains, MP4's drain, and a Metal2 run to its gates
    # ------------------------------------------------------------------
    drains = pull_down.columns[1::2]
    join_low = pull_down.straps[0][3] + m1_space
    for x in drains:
        canvas.box("m1", x - half, pull_down.straps[1][1], x + half, join_low + cont)
    canvas.box("m1", drains[0] - half, join_low, drains[-1] + half, join_low + cont)
    canvas.box("m1", n1_x - half, join_low, n1_x + half, lower_cut_y + half + m1_end)
    n1_via_x = snap((mp2[0] + mp2[1]) / 2)
    n1_contact_y = n1_high - bar / 2
    n1_landing = join_low + via_half
    # the landing reaches MP4's drain strap, closing the notch between them
    canvas.box("m1", n1_x - half, join_low, n1_via_x, n1_landing + via_half)
    metal_run(canvas, n1_via_x, n1_landing, n1_contact_y, contact=False)
    metal_run(canvas, n1_via_x, n1_contact_y, n1_landing, contact=True)

    # ------------------------------------------------------------------
    # N2: upper pull-down drains, MP5's drain, and a Metal2 run to its gates
    # ------------------------------------------------------------------
    drains = inverted_down.columns[1::2]
    join_high = inverted_down.straps[0][1] - m1_space
    for x in drains:
        canvas.box("m1", x - half, join_high - cont, x + half, inverted_down.straps[1][3])
    canvas.box("m1", drains[0] - half, join_high - cont, max(drains[-1] + half, n2_pad_x), join_high)
    canvas.box("m1", n2_x - half, upper_cut_y - half - m1_end, n2_x + half, join_high)
    n2_contact_y = n2_low + bar / 2
    n2_landing = join_high - via_half
    metal_run(canvas, n2_pad_x, n2_landing, n2_contact_y, contact=False)
    metal_run(canvas, n2_pad_x, n2_contact_y, n2_landing, contact=True)

    # ------------------------------------------------------------------
    # Sources to VSS
    # ------------------------------------------------------------------
    for x, strap in zip(pull_down.columns[0::2], pull_down.straps[0::2]):
        canvas.box("m1", x - half, -rail_half, x + half, strap[3])
    for x, strap in zip(inverted_down.columns[0::2], inverted_down.straps[0::2]):
        canvas.box("m1", x - half, strap[1], x + half, height + rail_half)
    for x, strap in zip(out_down.columns[1::2], out_down.straps[1::2]):
        canvas.box("m1", x - half, strap[1], x + half, height + rail_half)

    # ------------------------------------------------------------------
    # X: MP3's drains to the pin and down to the output NMOS drains
    # ------------------------------------------------------------------
    side, end = access_half(rule)
    # the pin sits on the Metal2 track nearest MP3's first drain and overlaps its strap
    track_x = round(out_columns[0] / template.M2_PITCH) * template.M2_PITCH
    drain_columns = out_columns[0::2]
    route_low = min(min(cut.bottom for cut in cuts) for cuts in out_cuts) - m1_end
    for x, cuts in zip(drain_columns, out_cuts[0::2]):
        canvas.box("m1", x - half, route_low, x + half, max(cut.top for cut in cuts) + m1_end)
    route_top = row_high - rule("Cnt_c") + m1_end
    canvas.box("m1", min(drain_columns[0] - half, track_x - side), route_top - cont,
               max(drain_columns[-1] + half, track_x + side), route_top)
    nmos_drains = out_down.columns[0::2]
    out_join_high = min(out_down.straps[1][1], inverted_down.straps[-1][1]) - m1_space
    for x in nmos_drains:
        canvas.box("m1", x - half, out_join_high - cont, x + half, out_down.straps[0][3])
    canvas.box("m1", min(track_x - side, nmos_drains[0] - half), out_join_high - cont,
               max(track_x + side, nmos_drains[-1] + half), out_join_high)
    canvas.box("m1", track_x - side, route_top - cont, track_x + side, out_join_high)
    tracks = [j * template.M1_PITCH for j in range(int(height / template.M1_PITCH) + 1)]
    points = [y for y in tracks if route_top - cont + end <= y + 1e-9 and y <= out_join_high - end + 1e-9]
    draw_pin(canvas, "X", track_x, points)

    # ------------------------------------------------------------------
    # VDDH: row sources, MP3's outer source and the well tie
    # ------------------------------------------------------------------
    tie_y0 = row_low
    draw_tie(canvas, "well", "hv", tie_x0, tie_y0, tie_length, tie_height, wells=False)
    tie_x = tie_x0 + tie_length / 2
    tie_cut_y = tie_y0 + tie_height / 2
    vddh_stack(canvas, tie_x, tie_cut_y, template.VDDH_TRACKS[0])
    vddh_stack(canvas, hub_x, lower_cut_y, template.VDDH_TRACKS[0])
    vddh_stack(canvas, hub_x, upper_cut_y, template.VDDH_TRACKS[1])
    vddh_stack(canvas, leak_x, upper_cut_y, template.VDDH_TRACKS[1])
    for x, cuts in zip(out_columns[1::2], out_cuts[1::2]):
        canvas.box("m1", x - half, min(cut.bottom for cut in cuts) - m1_end, x + half, upper_cut_y)
        vddh_stack(canvas, x, upper_cut_y, template.VDDH_TRACKS[1])

    # ------------------------------------------------------------------
    # Implant, wells and thick oxide of the core
    # ------------------------------------------------------------------
    psd_gate, psd_side = rule("pSD_i1"), rule("pSD_c")
    right = max(lower_right, upper_right, tie_x0 + tie_length)
    implant_right = column[1] + psd_gate
    canvas.box("psd", lower_x0 - psd_side, row_low - psd_gate, implant_right, row_high + psd_gate)
    canvas.box("psd", upper_x0 - psd_side, leak_low - psd_gate, lower_x0, row_high + psd_gate)
    canvas.box("psd", implant_right - psd_gate, out_low - psd_gate, upper_right + psd_side, row_high + psd_gate)
    well = (well_left, row_low - well_enclose, right + well_enclose, row_high + well_enclose)
    canvas.box("nwell", *well)

    # the bands keep NW.d1 from a kit neighbour's overhanging well
    band_margin = rule("NW_d1") + template.WELL_OVERHANG
    width = max(well[2] + side_margin, band_right + band_margin)
    width = math.ceil(width / template.SITE_WIDTH - 1e-9) * template.SITE_WIDTH
    oxide_left = max(stage.lv_x1, stage.vdd_tie_right(rule)) + rule("TGO_b")
    canvas.box("tgo", oxide_left, template.OXIDE_MARGIN, width - template.OXIDE_MARGIN,
               height - template.OXIDE_MARGIN)

    draw_frame(canvas, width, wells=[(0, stage.vdd_well_right)])
    return width


def metal_run(canvas, x, y_from, y_to, contact):
    """Via1 at y_from on Metal1, with Metal2 on to y_to; contact puts a poly contact under it."""
    rule = canvas.rule
    grid = canvas.tech.grid
    via = rule("V1_a")
    m1_half = via / 2 + rule("V1_c")
    m1_end = via / 2 + rule("V1_c1")
    m1_reach = math.ceil(max(m1_end, rule("M1_d") / (4 * m1_half)) / grid - 1e-6) * grid
    canvas.box("m1", x - m1_reach, y_from - m1_half, x + m1_reach, y_from + m1_half)
    canvas.via1(x, y_from)
    if contact:
        canvas.cut("cont", x, y_from, rule("Cnt_a"))
        return
    m2_half = max(rule("Mn_a"), via + 2 * rule("Mn_c")) / 2
    enclose = via / 2 + rule("Vn_c1")
    low, high = sorted((y_from, y_to))
    canvas.box("m2", x - m2_half, math.floor((low - enclose) / grid + 1e-6) * grid, x + m2_half,
               math.ceil((high + enclose) / grid - 1e-6) * grid)
