# ============================================================================
# pin.py  on-grid Metal1 pin stubs
# ============================================================================
from poshcells import template
from poshcells.params import ParameterError

LEAST_POINTS = 2


def access_half(rule):
    """Half width and half length of Metal1 around one Via1 access point."""
    via = rule("V1_a") / 2
    return via + rule("V1_c"), via + rule("V1_c1")


def draw_pin(canvas, name, x, ys):
    """A vertical Metal1 stub over the access points (x, y) for y in ys."""
    if len(ys) < LEAST_POINTS:
        raise ParameterError(f"pin {name} has {len(ys)} access points, under the template's {LEAST_POINTS}")
    for value, pitch, axis in [(x, template.M2_PITCH, "x")] + [(y, template.M1_PITCH, "y") for y in ys]:
        if abs(value / pitch - round(value / pitch)) > 1e-6:
            raise ParameterError(f"pin {name} access point {axis} = {value:g} is off the {pitch} um track grid")
    side, end = access_half(canvas.rule)
    box = (x - side, min(ys) - end, x + side, max(ys) + end)
    canvas.box("m1", *box)
    canvas.box("m1pin", *box)
    canvas.label("m1text", name, x, (min(ys) + max(ys)) / 2)
    return box
