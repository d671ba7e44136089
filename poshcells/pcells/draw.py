# ============================================================================
# draw.py  boxes, cuts and labels on a KLayout cell
# ============================================================================
import math

import klayout.db as db

from poshcells import tech as kit

LAYERS = {
    "activ": ("Activ", "drawing"),
    "poly": ("GatPoly", "drawing"),
    "cont": ("Cont", "drawing"),
    "nsd": ("nSD", "drawing"),
    "psd": ("pSD", "drawing"),
    "nwell": ("NWell", "drawing"),
    "tgo": ("ThickGateOx", "drawing"),
    "m1": ("Metal1", "drawing"),
    "m1pin": ("Metal1", "pin"),
    "m1text": ("Metal1", "text"),
    "via1": ("Via1", "drawing"),
    "m2": ("Metal2", "drawing"),
    "via2": ("Via2", "drawing"),
    "m3": ("Metal3", "drawing"),
    "m3pin": ("Metal3", "pin"),
    "m3text": ("Metal3", "text"),
    "boundary": ("prBoundary", "boundary"),
}


class Canvas:
    """A cell being drawn, in microns."""

    def __init__(self, layout, cell, tech=None):
        self.layout = layout
        self.cell = cell
        self.tech = tech or kit.current()
        self.rule = self.tech.rule
        self._index = {}

    def layer(self, key):
        if key not in self._index:
            number, datatype = self.tech.layer(*LAYERS[key])
            self._index[key] = self.layout.layer(number, datatype)
        return self._index[key]

    def box(self, key, x0, y0, x1, y1):
        left, right = sorted((x0, x1))
        bottom, top = sorted((y0, y1))
        box = db.DBox(self.tech.snap(left), self.tech.snap(bottom), self.tech.snap(right), self.tech.snap(top))
        if box.width() <= 0 or box.height() <= 0:
            raise ValueError(f"empty {key} box at ({x0}, {y0}, {x1}, {y1})")
        self.cell.shapes(self.layer(key)).insert(box)
        return box

    def label(self, key, text, x, y):
        self.cell.shapes(self.layer(key)).insert(db.DText(text, self.tech.snap(x), self.tech.snap(y)))

    def cuts(self, key, x0, y0, x1, y1, size, space, crowded=None):
        """Centred array of square cuts filling a box.

        crowded gives (count, space): an array of more than count rows and
        columns takes that wider space.
        """
        def count(span, pitch):
            return max(1, int(math.floor((span - size) / pitch + 1e-9)) + 1)

        pitch = size + space
        columns, rows = count(x1 - x0, pitch), count(y1 - y0, pitch)
        if crowded and columns > crowded[0] and rows > crowded[0]:
            pitch = size + crowded[1]
            columns, rows = count(x1 - x0, pitch), count(y1 - y0, pitch)

        # The array moves onto the grid as a whole, half a step low where its
        # slack is odd, so every pair of neighbours keeps exactly one pitch.
        left = self.tech.floor(x0 + (x1 - x0 - (columns - 1) * pitch - size) / 2)
        bottom = self.tech.floor(y0 + (y1 - y0 - (rows - 1) * pitch - size) / 2)
        placed = []
        for column in range(columns):
            for row in range(rows):
                x, y = left + column * pitch, bottom + row * pitch
                placed.append(self.box(key, x, y, x + size, y + size))
        return placed

    def cut(self, key, x, y, size):
        """Square cut centred on (x, y), moved onto the grid whole so it keeps its size."""
        left, bottom = self.tech.snap(x - size / 2), self.tech.snap(y - size / 2)
        return self.box(key, left, bottom, left + size, bottom + size)

    def contacts(self, x0, y0, x1, y1):
        crowded = (int(self.rule("Cnt_b1_nr")), self.rule("Cnt_b1"))
        return self.cuts("cont", x0, y0, x1, y1, self.rule("Cnt_a"), self.rule("Cnt_b"), crowded)

    def via1(self, x, y):
        """Via1 centred on (x, y) with Metal1 and Metal2 landings."""
        self.cut("via1", x, y, self.rule("V1_a"))
        return self.rule("V1_a") / 2

    def via2(self, x, y):
        self.cut("via2", x, y, self.rule("Vn_a"))
        return self.rule("Vn_a") / 2


class Swapped:
    """A canvas seen with x and y exchanged, for stacks whose gates run along x."""

    def __init__(self, canvas):
        self.base = canvas
        self.tech = canvas.tech
        self.rule = canvas.rule

    def box(self, key, x0, y0, x1, y1):
        drawn = self.base.box(key, y0, x0, y1, x1)
        return db.DBox(drawn.bottom, drawn.left, drawn.top, drawn.right)

    def contacts(self, x0, y0, x1, y1):
        return [db.DBox(cut.bottom, cut.left, cut.top, cut.right) for cut in self.base.contacts(y0, x0, y1, x1)]

    def cut(self, key, x, y, size):
        drawn = self.base.cut(key, y, x, size)
        return db.DBox(drawn.bottom, drawn.left, drawn.top, drawn.right)
