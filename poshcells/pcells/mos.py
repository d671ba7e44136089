# ============================================================================
# mos.py  transistor stacks with vertical gates
# ============================================================================
import math
from dataclasses import dataclass, field

from poshcells.params import ParameterError

DEVICES = {
    "sg13_lv_nmos": ("lv", "n"),
    "sg13_lv_pmos": ("lv", "p"),
    "sg13_hv_nmos": ("hv", "n"),
    "sg13_hv_pmos": ("hv", "p"),
}

# least channel length per device, by kit rule
LENGTH_RULE = {
    ("lv", "n"): "Gat_a1",
    ("lv", "p"): "Gat_a2",
    ("hv", "n"): "Gat_a3",
    ("hv", "p"): "Gat_a4",
}


@dataclass
class Stack:
    device: str
    w: float
    l: float
    fingers: int
    activ: tuple
    gates: list = field(default_factory=list)
    columns: list = field(default_factory=list)
    straps: list = field(default_factory=list)
    gate_bar: tuple = None
    gate_contacts: list = field(default_factory=list)


# most width, length and fingers of a drawn stack
MOST_WIDTH = 10.0
MOST_LENGTH = 10.0
FINGERS = (1, 64)


def least_width(tech):
    return max(tech.rule("Act_a"), tech.rule("Cnt_a") + 2 * tech.rule("Cnt_c"))


def least_length(tech, device):
    return tech.rule(LENGTH_RULE[DEVICES[device]])


def check(tech, device, w, l, fingers):
    if device not in DEVICES:
        raise ParameterError(f"unknown device '{device}': use one of {', '.join(DEVICES)}")
    sizes = (("w", w, least_width(tech), MOST_WIDTH), ("l", l, least_length(tech, device), MOST_LENGTH))
    for name, value, least, most in sizes:
        if not least - 1e-9 <= value <= most + 1e-9:
            raise ParameterError(f"{device} {name} = {value:g}u is outside {least:g}u to {most:g}u")
    if not FINGERS[0] <= fingers <= FINGERS[1]:
        raise ParameterError(f"{device} fingers = {fingers} is outside {FINGERS[0]} to {FINGERS[1]}")


def end_extension(tech):
    return tech.rule("Cnt_c") + tech.rule("Cnt_a") + tech.rule("Cnt_f")


def inner_spacing(tech):
    return 2 * tech.rule("Cnt_f") + tech.rule("Cnt_a")


def stack_length(tech, l, fingers):
    """Activ length along x of a stack."""
    return 2 * end_extension(tech) + fingers * l + (fingers - 1) * inner_spacing(tech)


def draw_stack(canvas, device, w, l, fingers, x0, y0, gate="none", spans=None, wells=True, grow=None):
    """Draw a stack with its Activ corner at (x0, y0); W runs along y.

    gate is 'top', 'bottom' or 'none' for a poly bar with contacts joining
    every gate; spans maps a diffusion column to the y range its contacts
    may use, so that a column can be contacted at one end only. grow ('up',
    'down' or 'both') lengthens each column's Metal1 to the least Metal1 area,
    for a stack that nothing else wires.
    """
    tech = canvas.tech
    check(tech, device, w, l, fingers)
    oxide, polarity = DEVICES[device]
    rule = tech.rule
    cont, enclose = rule("Cnt_a"), rule("Cnt_c")
    length = stack_length(tech, l, fingers)
    x1, y1 = x0 + length, y0 + w
    stack = Stack(device, w, l, fingers, (x0, y0, x1, y1))

    # diffusion
    canvas.box("activ", x0, y0, x1, y1)

    # gates and contact columns
    x = x0 + enclose
    for finger in range(fingers + 1):
        stack.columns.append(x + cont / 2)
        x += cont + rule("Cnt_f")
        if finger < fingers:
            stack.gates.append((x, x + l))
            x += l + rule("Cnt_f")
    endcap = rule("Gat_c")
    if gate == "none":
        # a lone short gate reaches Gat.e area through its endcaps
        endcap = max(endcap, math.ceil((rule("Gat_e") / l - w) / 2 / tech.grid - 1e-6) * tech.grid)
    for left, right in stack.gates:
        canvas.box("poly", left, y0 - endcap, right, y1 + endcap)

    # source and drain contacts
    spans = spans or {}
    for index, centre in enumerate(stack.columns):
        low, high = spans.get(index, (y0, y1))
        low, high = max(low, y0) + enclose, min(high, y1) - enclose
        if high - low < cont - 1e-9:
            raise ParameterError(f"column {index} of {device} has no room for a contact")
        cuts = canvas.contacts(centre - cont / 2, low, centre + cont / 2, high)
        bottom = min(cut.bottom for cut in cuts) - rule("M1_c1")
        top = max(cut.top for cut in cuts) + rule("M1_c1")
        if grow:
            bottom, top = least_area(tech, bottom, top, cont, grow)
        stack.straps.append((centre - cont / 2, bottom, centre + cont / 2, top))
        canvas.box("m1", *stack.straps[-1])

    # gate bar with contacts
    if gate in ("top", "bottom"):
        # the gate contacts' Metal1 keeps M1.b from the column straps
        gap = max(rule("Cnt_e"), rule("M1_b") + rule("M1_c1") - enclose)
        poly_enclose = rule("Cnt_d")
        if gate == "top":
            c0 = y1 + gap
        else:
            c0 = y0 - gap - cont
        left = min(stack.gates[0][0], (stack.gates[0][0] + stack.gates[0][1]) / 2 - cont / 2 - poly_enclose)
        right = max(stack.gates[-1][1], (stack.gates[-1][0] + stack.gates[-1][1]) / 2 + cont / 2 + poly_enclose)
        stack.gate_bar = (left, c0 - poly_enclose, right, c0 + cont + poly_enclose)
        canvas.box("poly", *stack.gate_bar)
        for left_edge, right_edge in stack.gates:
            centre = (left_edge + right_edge) / 2
            cut = canvas.cut("cont", centre, c0 + cont / 2, cont)
            stack.gate_contacts.append((centre, c0 + cont / 2))
        end = cont / 2 + rule("M1_c1")
        first, last = stack.gate_contacts[0][0], stack.gate_contacts[-1][0]
        left, right = least_area(tech, first - end, last + end, cont, "both")
        canvas.box("m1", left, cut.bottom, right, cut.top)
    elif gate != "none":
        raise ParameterError(f"gate = '{gate}' is not one of top, bottom, none")

    # implant, well and thick oxide
    if wells:
        draw_wells(canvas, oxide, polarity, stack.activ)
    return stack


def least_area(tech, low, high, width, direction):
    """Stretch a Metal1 run of this width from low to high until it holds M1.d."""
    missing = tech.rule("M1_d") / width - (high - low)
    if missing <= 0:
        return low, high
    step = 2 * tech.grid
    missing = math.ceil(missing / step - 1e-9) * step
    if direction == "up":
        return low, high + missing
    if direction == "down":
        return low - missing, high
    return low - missing / 2, high + missing / 2


def draw_wells(canvas, oxide, polarity, activ):
    rule = canvas.rule
    x0, y0, x1, y1 = activ
    if polarity == "p":
        gate_enclose = rule("pSD_i1") if oxide == "hv" else rule("pSD_i")
        side = rule("pSD_c")
        canvas.box("psd", x0 - side, y0 - gate_enclose, x1 + side, y1 + gate_enclose)
        well = rule("NW_c1") if oxide == "hv" else rule("NW_c")
        canvas.box("nwell", x0 - well, y0 - well, x1 + well, y1 + well)
    if oxide == "hv":
        canvas.box("tgo", x0 - rule("TGO_a"), y0 - rule("TGO_c"), x1 + rule("TGO_a"), y1 + rule("TGO_c"))
