# ============================================================================
# xc.py  pos_lsup_xc_1 cross-coupled level-up shifter
# ============================================================================
import math
from dataclasses import dataclass

from poshcells import template
from poshcells.frame import draw_frame
from poshcells.params import ParameterError
from poshcells.pcells.mos import draw_stack, end_extension, least_width, stack_length
from poshcells.pcells.pin import access_half, draw_pin
from poshcells.pcells.primitives import draw_cross_pair, draw_tie
from poshcells.cells.stage import draw_input, draw_inverted, fill_pad_gap, vddh_stack


@dataclass
class Sizes:
    lv_nmos_w: float = 0.40
    lv_pmos_w: float = 0.55
    pull_down_w: float = 1.00
    pull_down_fingers: int = 3
    pull_up_w: float = 0.30
    pull_up_l: float = 0.45
    out_nmos_w: float = 0.50
    out_pmos_w: float = 1.08


# ----------------------------------------------------------------------------
# Size ranges
# ----------------------------------------------------------------------------
FINGERS = (1, 3)
PULL_UP_LENGTH_MOST = 2.0


def rows(tech, sizes):
    """Lower edge of the HV NMOS band and of the lower PMOS row."""
    rule = tech.rule
    band_low = template.OXIDE_MARGIN + rule("TGO_c")

    # The output pull-up hangs from the top of the upper row and its gate contact must stay below the
    # VDD rail, so narrow pull-downs do not let the rows spread further apart.
    rail_clear = template.VDD_RAIL - template.RAIL_WIDTH / 2 - rule("M1_e")
    bottom_row = max(band_low + sizes.pull_down_w + rule("NW_d1") + rule("NW_c1"),
                     template.HEIGHT - sizes.out_pmos_w - rule("Cnt_e") - rail_clear)
    return band_low, tech.snap(bottom_row)


def size_ranges(tech, sizes):
    """Least and most of each size parameter; pull_up_w shares its room with pull_down_w."""
    rule = tech.rule
    least_w = tech.snap(least_width(tech))

    # PMOS row contacts keep their Via1 landings clear of the VDD rail, by M1.e for long straps
    contact_limit = (template.VDD_RAIL - template.RAIL_WIDTH / 2 - rule("M1_e")
                     - rule("V1_a") / 2 - rule("V1_c1"))
    band_low, bottom_row = rows(tech, sizes)
    pull_down_most = tech.floor(contact_limit - least_w / 2 - band_low - rule("NW_d1") - rule("NW_c1"))
    pull_up_most = tech.floor(2 * (contact_limit - bottom_row))
    return {
        "pull_down_w": (least_w, pull_down_most),
        "pull_down_fingers": FINGERS,
        "pull_up_w": (least_w, pull_up_most),
        "pull_up_l": (rule("Gat_a4"), PULL_UP_LENGTH_MOST),
    }


def unit(name):
    return "" if name == "pull_down_fingers" else "u"


def span(name, least, most):
    """A range as messages give it, such as '0.3u to 1.035u'."""
    return f"{least:g}{unit(name)} to {most:g}{unit(name)}"


def check_sizes(tech, sizes):
    for name, (least, most) in size_ranges(tech, sizes).items():
        value = getattr(sizes, name)
        if not least - 1e-9 <= value <= most + 1e-9:
            shared = f", the room that pull_down_w = {sizes.pull_down_w:g}u leaves" if name == "pull_up_w" else ""
            raise ParameterError(f"{name} = {value:g}{unit(name)} is outside {span(name, least, most)}{shared}")


def draw_xc(canvas, sizes=None):
    """Draw pos_lsup_xc_1 and return its width.

    The bottom half holds the input inverter, the pull-down on A (N1) and
    the pull-up of N1; the top half mirrors them for N2. The cross-coupled
    gates, A_N and the output inverter's gate pass under the VDD rail in poly.
    """
    sizes = sizes or Sizes()
    rule = canvas.rule
    tech = canvas.tech
    check_sizes(tech, sizes)
    snap = tech.snap
    hv_length = rule("Gat_a3")
    cont = rule("Cnt_a")
    half = cont / 2
    m1_end = rule("M1_c1")
    m1_space = rule("M1_b")
    poly_enclose = rule("Cnt_d")
    poly_space = rule("Gat_d")
    rail_half = template.RAIL_WIDTH / 2
    extension = end_extension(tech)
    column_to_gate = half + rule("Cnt_f")
    bar = cont + 2 * poly_enclose

    stage = draw_input(canvas, sizes)
    connector, lv_x1, vdd_well_right = stage.connector, stage.lv_x1, stage.vdd_well_right

    # ------------------------------------------------------------------
    # Core placement
    # ------------------------------------------------------------------
    pull_up_length = sizes.pull_up_l
    well_enclose = rule("NW_c1")
    # a kit neighbour's VDD NWell overhangs the side edges
    side_margin = rule("NW_b1") + template.WELL_OVERHANG
    vddh_well_left_least = max(vdd_well_right + rule("NW_b1"), side_margin)
    # the VDDH well tie sits left of MP1's gate in the upper row
    tie_length = cont + 2 * rule("Cnt_c")
    tie_height = math.ceil(rule("Act_d") / tie_length / tech.grid) * tech.grid
    core_x = snap(vddh_well_left_least + well_enclose + tie_length - (extension - poly_space))
    band_low, bottom_row = rows(tech, sizes)
    band_high = template.HEIGHT - band_low
    top_row = template.HEIGHT - bottom_row - sizes.pull_up_w
    row_top = top_row + sizes.pull_up_w

    # ------------------------------------------------------------------
    # Cross-coupled pull-ups
    # ------------------------------------------------------------------
    pair = draw_cross_pair(canvas, "sg13_hv_pmos", sizes.pull_up_w, pull_up_length, core_x, bottom_row, top_row)
    mp1, mp2 = pair.left, pair.right
    g1_left = mp1.gates[0][0]
    g2_right = mp2.gates[0][1]
    g2_centre, bottom_cont_y = pair.low_contact
    top_cont_y = pair.high_contact[1]
    d1_x = mp1.columns[1]

    # ------------------------------------------------------------------
    # Output pull-up, sharing MP2's source column, contacted at the top
    # ------------------------------------------------------------------
    shared_x = mp2.columns[1]
    out_x0 = snap(g2_right + poly_space)
    out_gate = snap(shared_x + column_to_gate)
    out_drain_x = snap(out_gate + hv_length + column_to_gate)
    out_x1 = snap(out_drain_x + half + rule("Cnt_c"))
    out_y0 = snap(row_top - sizes.out_pmos_w)
    canvas.box("activ", out_x0, out_y0, out_x1, row_top)
    out_cuts = canvas.contacts(out_drain_x - half, top_row + rule("Cnt_c"), out_drain_x + half,
                               row_top - rule("Cnt_c"))

    # ------------------------------------------------------------------
    # Pull-downs and output NMOS
    # ------------------------------------------------------------------
    pull_down_length = stack_length(tech, hv_length, sizes.pull_down_fingers)
    # MN1's first drain lies under MP1's drain
    mn1_x0 = snap(d1_x - extension - hv_length - column_to_gate)
    mn1 = draw_stack(canvas, "sg13_hv_nmos", sizes.pull_down_w, hv_length, sizes.pull_down_fingers, mn1_x0, band_low)
    mn3_x0 = snap(out_gate - extension)
    mn2_x0 = snap(mn3_x0 - rule("Act_b") - pull_down_length)
    mn2 = draw_stack(canvas, "sg13_hv_nmos", sizes.pull_down_w, hv_length, sizes.pull_down_fingers, mn2_x0,
                     band_high - sizes.pull_down_w)
    mn3 = draw_stack(canvas, "sg13_hv_nmos", sizes.out_nmos_w, hv_length, 1, mn3_x0, band_high - sizes.out_nmos_w,
                     wells=False)

    # gate bars: A from the connector under MN1, A_N over MN2's bottom
    bar_low = band_low + sizes.pull_down_w + poly_space
    canvas.box("poly", connector[0], bar_low, mn1.gates[-1][1], bar_low + bar)

    fill_pad_gap(canvas, stage, bar_low)
    mn2_bar_high = band_high - sizes.pull_down_w - poly_space
    canvas.box("poly", mn2.gates[0][0], mn2_bar_high - bar, mn2.gates[-1][1], mn2_bar_high)

    # output gate: one poly column from the pull-up head to MN3
    head_y = out_y0 - rule("Cnt_e") - half
    canvas.box("poly", out_gate, head_y - half - poly_enclose, out_gate + hv_length, mn3.activ[3] + rule("Gat_c"))
    out_gate_centre = out_gate + hv_length / 2
    canvas.cut("cont", out_gate_centre, head_y, cont)

    # ------------------------------------------------------------------
    # Wiring
    # ------------------------------------------------------------------
    # N1: MN1 drains, MP1 drain, MP2 gate and the output gate
    mn1_drains = mn1.columns[1::2]
    drain_top = mn1.straps[1][3]
    source_top = mn1.straps[0][3]
    join_low = source_top + m1_space
    for x in mn1_drains:
        canvas.box("m1", x - half, mn1.straps[1][1], x + half, join_low + cont)
    canvas.box("m1", mn1_drains[0] - half, join_low, mn1_drains[-1] + half, join_low + cont)
    canvas.box("m1", d1_x - half, drain_top, d1_x + half, pair.n1[3])
    canvas.box("m1", g2_centre - half, head_y - half, out_gate_centre + half + m1_end, head_y + half)
    canvas.box("m1", g2_centre - half, min(head_y, bottom_cont_y) - half, g2_centre + half,
               max(head_y, bottom_cont_y) + half)

    # N2: MP2 drain up to MN2 drains, joined below MN2
    mn2_drains = mn2.columns[1::2]
    n2_x = mp2.columns[0]
    canvas.box("m1", pair.n2[0], pair.n2[1], pair.n2[2], pair.n2[3])
    join_high = mn2.straps[0][1] - m1_space
    for x in mn2_drains:
        canvas.box("m1", x - half, join_high - cont, x + half, mn2.straps[1][3])
    canvas.box("m1", min(mn2_drains[0], n2_x) - half, join_high - cont, max(mn2_drains[-1], n2_x) + half, join_high)
    canvas.box("m1", n2_x - half, pair.n2[1], n2_x + half, join_high)

    # sources to VSS
    for x, strap in zip(mn1.columns[0::2], mn1.straps[0::2]):
        canvas.box("m1", x - half, -rail_half, x + half, strap[3])
    for x, strap in zip(mn2.columns[0::2], mn2.straps[0::2]):
        canvas.box("m1", x - half, strap[1], x + half, template.HEIGHT + rail_half)
    canvas.box("m1", mn3.columns[0] - half, mn3.straps[0][1], mn3.columns[0] + half, template.HEIGHT + rail_half)

    # X: output drains joined, strap widened to the pin track
    side, end = access_half(rule)
    output_low = min(cut.bottom for cut in out_cuts) - m1_end
    output_high = mn3.straps[1][3]
    track_x = round(out_drain_x / template.M2_PITCH) * template.M2_PITCH
    canvas.box("m1", min(out_drain_x, track_x) - side, output_low, max(out_drain_x, track_x) + side, output_high)
    tracks = [j * template.M1_PITCH for j in range(int(template.HEIGHT / template.M1_PITCH) + 1)]
    output_points = [y for y in tracks if output_low + end <= y + 1e-9 and y <= output_high - end + 1e-9]
    draw_pin(canvas, "X", track_x, output_points)

    # ------------------------------------------------------------------
    # VDDH: MP1 source, shared source and the well tie
    # ------------------------------------------------------------------
    tie_x1 = g1_left - poly_space
    tie_x0 = snap(tie_x1 - tie_length)
    tie_y0 = snap(row_top - tie_height)
    draw_tie(canvas, "well", "hv", tie_x0, tie_y0, tie_length, tie_height, wells=False, span=(top_row, row_top))
    tie_x = (tie_x0 + tie_x1) / 2
    vddh_stack(canvas, mp1.columns[0], bottom_cont_y, template.VDDH_TRACKS[0])
    vddh_stack(canvas, tie_x, top_cont_y, template.VDDH_TRACKS[1])
    vddh_stack(canvas, shared_x, top_cont_y, template.VDDH_TRACKS[1])

    # ------------------------------------------------------------------
    # Implant, wells and thick oxide of the core
    # ------------------------------------------------------------------
    psd_gate, psd_side = rule("pSD_i1"), rule("pSD_c")
    canvas.box("psd", mp1.activ[0] - psd_side, bottom_row - psd_gate, mp1.activ[2] + psd_side,
               bottom_row + sizes.pull_up_w + psd_gate)
    canvas.box("psd", mp2.activ[0] - psd_side, bottom_row - psd_gate, out_x1 + psd_side, row_top + psd_gate)
    vddh_well = (tie_x0 - well_enclose, bottom_row - well_enclose, out_x1 + well_enclose, row_top + well_enclose)
    canvas.box("nwell", *vddh_well)

    width = math.ceil((vddh_well[2] + side_margin) / template.SITE_WIDTH - 1e-9) * template.SITE_WIDTH
    oxide_left = max(lv_x1, stage.vdd_tie_right(rule)) + rule("TGO_b")
    canvas.box("tgo", oxide_left, template.OXIDE_MARGIN, width - template.OXIDE_MARGIN,
               template.HEIGHT - template.OXIDE_MARGIN)

    draw_inverted(canvas, stage, bar_low + bar, mn2_bar_high, mn2.gates[0][1])

    draw_frame(canvas, width, wells=[(0, vdd_well_right)])
    return width


# ----------------------------------------------------------------------------
# Schematic of a size variant
# ----------------------------------------------------------------------------
def schematic(tech, name, sizes):
    """The cell's circuit at these sizes, device for device as cells/pos_lsup_xc_1.spice."""
    hv_length, lv_length = tech.rule("Gat_a3"), tech.rule("Gat_a1")
    pull_down = sizes.pull_down_w * sizes.pull_down_fingers
    devices = [
        ("input inverter on VDD", [
            ("XMN0", "A_N A VSS VSS", "sg13_lv_nmos", sizes.lv_nmos_w, lv_length, 1),
            ("XMP0", "A_N A VDD VDD", "sg13_lv_pmos", sizes.lv_pmos_w, lv_length, 1)]),
        ("pull-downs", [
            ("XMN1", "N1 A VSS VSS", "sg13_hv_nmos", pull_down, hv_length, sizes.pull_down_fingers),
            ("XMN2", "N2 A_N VSS VSS", "sg13_hv_nmos", pull_down, hv_length, sizes.pull_down_fingers)]),
        ("cross-coupled pull-ups", [
            ("XMP1", "N1 N2 VDDH VDDH", "sg13_hv_pmos", sizes.pull_up_w, sizes.pull_up_l, 1),
            ("XMP2", "N2 N1 VDDH VDDH", "sg13_hv_pmos", sizes.pull_up_w, sizes.pull_up_l, 1)]),
        ("output inverter on VDDH", [
            ("XMN3", "X N1 VSS VSS", "sg13_hv_nmos", sizes.out_nmos_w, hv_length, 1),
            ("XMP3", "X N1 VDDH VDDH", "sg13_hv_pmos", sizes.out_pmos_w, hv_length, 1)]),
    ]
    lines = [f"* {name}  pos_lsup_xc_1 at {sizes}", f".subckt {name} A X VDD VDDH VSS",
             "*.PININFO A:I X:O VDD:B VDDH:B VSS:B"]
    for title, group in devices:
        lines += ["", f"* {title}"]
        lines += [f"{device} {nets} {model} w={width:.3f}u l={length:.3f}u ng={fingers} m=1"
                  for device, nets, model, width, length, fingers in group]
    return "\n".join(lines + [".ends", ""])
