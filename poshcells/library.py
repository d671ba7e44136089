# ============================================================================
# library.py  the poshcells KLayout PCell library
# ============================================================================
import re

import klayout.db as db

from poshcells import params, tech
from poshcells.cells import pu, xc
from poshcells.cells.spare import draw_spare
from poshcells.cells.xc import Sizes
from poshcells.frame import least_sites
from poshcells.pcells import mos, primitives
from poshcells.pcells.draw import Canvas
from poshcells.pcells.mos import DEVICES
from poshcells.pcells.pin import LEAST_POINTS, draw_pin
from poshcells.template import M1_PITCH

NAME = "poshcells"

GATES = ("top", "bottom", "none")
PORT_NAME = re.compile(r"[A-Za-z_][A-Za-z0-9_]{0,31}")
PIN_MOST = 100.0
MOST_POINTS = 16
MOST_SITES = 16

# KLayout reports a failing PCell only on the console, so failures are kept here
ERRORS = []


class Base(db.PCellDeclarationHelper):
    """String parameters, parsed and checked before anything is drawn."""

    fields = ()

    def __init__(self):
        super().__init__()
        for name, default, text in self.fields:
            self.param(name, self.TypeString, self.describe(name, text), default=default)

    def describe(self, name, text):
        return text

    def canvas(self):
        return Canvas(self.layout, self.cell)

    def length(self, name, least=None, most=None):
        return params.length(name, getattr(self, name), self.canvas().tech.grid, least, most)

    def produce_impl(self):
        try:
            self.draw(self.canvas())
        except Exception as error:
            ERRORS.append(f"{type(self).__name__}: {error}")
            raise


# ----------------------------------------------------------------------------
# Primitives
# ----------------------------------------------------------------------------

class Mos(Base):
    fields = (("device", "sg13_lv_nmos", "Device"), ("w", "1u", f"Width, 0.3u to {mos.MOST_WIDTH:g}u"),
              ("l", "0.13u", f"Length, the kit's least to {mos.MOST_LENGTH:g}u"),
              ("fingers", "1", f"Fingers, {mos.FINGERS[0]} to {mos.FINGERS[1]}"),
              ("gate", "top", "Gate contact side, top, bottom or none"))

    def draw(self, canvas):
        device = params.choice("device", self.device, tuple(DEVICES))
        gate = params.choice("gate", self.gate, GATES)
        grow = {"top": "down", "bottom": "up", "none": "both"}[gate]
        mos.draw_stack(canvas, device, self.length("w"), self.length("l"),
                       params.count("fingers", self.fingers, *mos.FINGERS), 0, 0, gate=gate, grow=grow)


class Diffusion(Base):
    fields = (("polarity", "n", "n or p"), ("oxide", "lv", "lv or hv"),
              ("w", "0.3u", f"Width, 0.3u to {primitives.MOST_WIDTH:g}u"),
              ("l", "1u", f"Length, 0.3u or the least Activ area, to {primitives.MOST_LENGTH:g}u"))

    def draw(self, canvas):
        polarity = params.choice("polarity", self.polarity, primitives.POLARITIES)
        oxide = params.choice("oxide", self.oxide, primitives.OXIDES)
        primitives.draw_diffusion(canvas, polarity, oxide, 0, 0, self.length("w"), self.length("l"), grow=True)


class Tie(Base):
    fields = (("kind", "substrate", "substrate or well"), ("oxide", "lv", "lv or hv"),
              ("l", "2u", f"Length, the least Activ area to {primitives.MOST_LENGTH:g}u"))

    def draw(self, canvas):
        kind = params.choice("kind", self.kind, primitives.KINDS)
        oxide = params.choice("oxide", self.oxide, primitives.OXIDES)
        primitives.draw_tie(canvas, kind, oxide, 0, 0, self.length("l"), grow=True)


class CrossPair(Base):
    fields = (("device", "sg13_hv_pmos", "Device"), ("w", "0.3u", f"Width, 0.3u to {mos.MOST_WIDTH:g}u"),
              ("l", "0.45u", f"Length, the kit's least or a gate contact, to {mos.MOST_LENGTH:g}u"),
              ("rise", "1.24u", f"Upper row offset, w plus two Cnt.e and a contact, to {primitives.MOST_RISE:g}u"))

    def draw(self, canvas):
        device = params.choice("device", self.device, tuple(DEVICES))
        primitives.draw_cross_pair(canvas, device, self.length("w"), self.length("l"), 0, 0,
                                   self.length("rise"), wells=True)


class PinStub(Base):
    # 'name' would hide the declaration's own name()
    fields = (("port", "A", "Port name"), ("x", "0.48u", f"Track x, 0 to {PIN_MOST:g}u"),
              ("y", "1.26u", f"Lowest access point, 0 to {PIN_MOST:g}u"),
              ("points", "2", f"Access points, {LEAST_POINTS} to {MOST_POINTS}"))

    def draw(self, canvas):
        if not isinstance(self.port, str) or not PORT_NAME.fullmatch(self.port):
            raise params.ParameterError(f"port = {self.port!r} is not a name of 1 to 32 letters, digits or _")
        points = params.count("points", self.points, LEAST_POINTS, MOST_POINTS)
        bottom = self.length("y", 0, PIN_MOST)
        draw_pin(canvas, self.port, self.length("x", 0, PIN_MOST), [bottom + k * M1_PITCH for k in range(points)])


# ----------------------------------------------------------------------------
# Cells
# ----------------------------------------------------------------------------

class ShifterXc(Base):
    fields = (("pull_down_w", f"{Sizes.pull_down_w:g}u", "Pull-down width per finger"),
              ("pull_down_fingers", f"{Sizes.pull_down_fingers}", "Pull-down fingers"),
              ("pull_up_w", f"{Sizes.pull_up_w:g}u", "Pull-up width at the default pull-down"),
              ("pull_up_l", f"{Sizes.pull_up_l:g}u", "Pull-up length"))

    def describe(self, name, text):
        return f"{text}, {xc.span(name, *xc.size_ranges(tech.current(), Sizes())[name])}"

    def draw(self, canvas):
        values = {name: getattr(self, name) for name, _, _ in self.fields}
        xc.draw_xc(canvas, xc_sizes(values, canvas.tech.grid))


def xc_sizes(values, grid):
    """Sizes of pos_lsup_xc_1 from its string parameters; absent ones keep their defaults."""
    text = {name: values.get(name, default) for name, default, _ in ShifterXc.fields}
    return Sizes(pull_down_w=params.length("pull_down_w", text["pull_down_w"], grid),
                 pull_down_fingers=params.count("pull_down_fingers", text["pull_down_fingers"], *xc.FINGERS),
                 pull_up_w=params.length("pull_up_w", text["pull_up_w"], grid),
                 pull_up_l=params.length("pull_up_l", text["pull_up_l"], grid))


class ShifterPu(Base):
    drive = 1

    def draw(self, canvas):
        pu.draw_pu(canvas, self.drive)


class ShifterPu2(ShifterPu):
    drive = 2


class TapDh(Base):
    def draw(self, canvas):
        draw_spare(canvas)


class FillDh(Base):
    fields = (("sites", "2", f"Width in sites, 2 to {MOST_SITES}"),)

    def draw(self, canvas):
        draw_spare(canvas, params.count("sites", self.sites, least_sites(canvas.rule), MOST_SITES))


PCELLS = {
    "pos_mos": Mos,
    "pos_diffusion": Diffusion,
    "pos_tie": Tie,
    "pos_cross_pair": CrossPair,
    "pos_pin": PinStub,
    "pos_lsup_xc_1": ShifterXc,
    "pos_lsup_pu_1": ShifterPu,
    "pos_lsup_pu_2": ShifterPu2,
    "pos_tap_dh": TapDh,
    "pos_fill_dh": FillDh,
}


class Library(db.Library):
    def __init__(self):
        self.description = "poshcells level shifters for sg13g2"
        self.technology = "sg13g2"
        for name, declaration in PCELLS.items():
            self.layout().register_pcell(name, declaration())
        self.register(NAME)


_registered = None


def register():
    # the library lives as long as this module holds it
    global _registered
    if _registered is None:
        _registered = db.Library.library_by_name(NAME) or Library()
    return _registered
