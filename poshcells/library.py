# ============================================================================
# library.py  the poshcells KLayout PCell library
# ============================================================================
import klayout.db as db

from poshcells import params
from poshcells.template import M1_PITCH
from poshcells.cells.spare import draw_spare
from poshcells.cells.xc import Sizes, draw_xc
from poshcells.pcells.draw import Canvas
from poshcells.pcells.mos import DEVICES, draw_stack
from poshcells.pcells.pin import draw_pin
from poshcells.pcells.primitives import draw_cross_pair, draw_diffusion, draw_tie

NAME = "poshcells"

# KLayout reports a failing PCell only on the console, so failures are kept here
ERRORS = []


class Base(db.PCellDeclarationHelper):
    """String parameters, parsed and checked before anything is drawn."""

    fields = ()

    def __init__(self):
        super().__init__()
        for name, default, text in self.fields:
            self.param(name, self.TypeString, text, default=default)

    def canvas(self):
        return Canvas(self.layout, self.cell)

    def length(self, name):
        return params.length(name, getattr(self, name), self.canvas().tech.grid)

    def produce_impl(self):
        try:
            self.draw(self.canvas())
        except Exception as error:
            ERRORS.append(f"{type(self).__name__}: {error}")
            raise


class Mos(Base):
    fields = (("device", "sg13_lv_nmos", "Device"), ("w", "1u", "Width"), ("l", "0.13u", "Length"),
              ("fingers", "1", "Fingers"), ("gate", "top", "Gate contact side"))

    def draw(self, canvas):
        device = params.choice("device", self.device, tuple(DEVICES))
        gate = params.choice("gate", self.gate, ("top", "bottom", "none"))
        draw_stack(canvas, device, self.length("w"), self.length("l"), params.count("fingers", self.fingers),
                   0, 0, gate=gate)


class Diffusion(Base):
    fields = (("polarity", "n", "n or p"), ("oxide", "lv", "lv or hv"), ("w", "0.3u", "Width"),
              ("l", "1u", "Length"))

    def draw(self, canvas):
        draw_diffusion(canvas, self.polarity, self.oxide, 0, 0, self.length("w"), self.length("l"))


class Tie(Base):
    fields = (("kind", "substrate", "substrate or well"), ("oxide", "lv", "lv or hv"), ("l", "2u", "Length"))

    def draw(self, canvas):
        draw_tie(canvas, self.kind, self.oxide, 0, 0, self.length("l"))


class CrossPair(Base):
    fields = (("device", "sg13_hv_pmos", "Device"), ("w", "0.3u", "Width"), ("l", "0.45u", "Length"),
              ("rise", "1.24u", "Upper row offset"))

    def draw(self, canvas):
        device = params.choice("device", self.device, tuple(DEVICES))
        draw_cross_pair(canvas, device, self.length("w"), self.length("l"), 0, 0, self.length("rise"))


class PinStub(Base):
    # 'name' would hide the declaration's own name()
    fields = (("port", "A", "Port"), ("x", "0.48u", "Track x"), ("y", "1.26u", "Lowest access point"),
              ("points", "2", "Access points"))

    def draw(self, canvas):
        points = params.count("points", self.points)
        bottom = self.length("y")
        draw_pin(canvas, self.port, self.length("x"), [bottom + k * M1_PITCH for k in range(points)])


class ShifterXc(Base):
    fields = (("pull_down_w", f"{Sizes.pull_down_w:g}u", "Pull-down width per finger"),
              ("pull_down_fingers", f"{Sizes.pull_down_fingers}", "Pull-down fingers"),
              ("pull_up_w", f"{Sizes.pull_up_w:g}u", "Pull-up width"),
              ("pull_up_l", f"{Sizes.pull_up_l:g}u", "Pull-up length"))

    def draw(self, canvas):
        sizes = Sizes(pull_down_w=self.length("pull_down_w"),
                      pull_down_fingers=params.count("pull_down_fingers", self.pull_down_fingers, 1, 3),
                      pull_up_w=self.length("pull_up_w"), pull_up_l=self.length("pull_up_l"))
        draw_xc(canvas, sizes)


class TapDh(Base):
    def draw(self, canvas):
        draw_spare(canvas)


class FillDh(Base):
    fields = (("sites", "2", "Width in sites"),)

    def draw(self, canvas):
        draw_spare(canvas, params.count("sites", self.sites, 1, 16))


PCELLS = {
    "pos_mos": Mos,
    "pos_diffusion": Diffusion,
    "pos_tie": Tie,
    "pos_cross_pair": CrossPair,
    "pos_pin": PinStub,
    "pos_lsup_xc_1": ShifterXc,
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
