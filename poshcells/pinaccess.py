# ============================================================================
# pinaccess.py  Via1 access points of LEF signal pins
# ============================================================================
import argparse
import math
import re
import sys
from dataclasses import dataclass, field
from decimal import Decimal, InvalidOperation
from fractions import Fraction
from pathlib import Path

import klayout.db as db

from poshcells import tech, template
from poshcells.pcells.pin import LEAST_POINTS

GENERATOR = "python3 -m poshcells.pinaccess"
TARGET = Fraction(9, 10)
TECH_LEF = "libs.ref/sg13g2_stdcell/lef/sg13g2_tech.lef"
KIT_LEF = "libs.ref/sg13g2_stdcell/lef/sg13g2_stdcell.lef"
NANOMETRES = 1000

# LEF statements that carry nothing the count needs
HEADER_STATEMENTS = {"VERSION", "BUSBITCHARS", "DIVIDERCHAR", "NAMESCASESENSITIVE", "MANUFACTURINGGRID"}
HEADER_BLOCKS = {"UNITS", "PROPERTYDEFINITIONS"}
MACRO_STATEMENTS = {"CLASS", "FOREIGN", "SYMMETRY", "SITE", "PROPERTY", "SOURCE", "EEQ", "LEQ"}
PIN_STATEMENTS = {"DIRECTION", "SHAPE", "NETEXPR", "SUPPLYSENSITIVITY", "GROUNDSENSITIVITY", "MUSTJOIN",
                  "PROPERTY", "TAPERRULE"}
SIGNAL_USES = {None, "SIGNAL"}
SUPPLY_USES = {"POWER", "GROUND"}
TOKEN = re.compile(r'"[^"]*"?|;|[^\s;]+')


class PinAccessError(Exception):
    pass


# ----------------------------------------------------------------------------
# Rules and grid
# ----------------------------------------------------------------------------

@dataclass(frozen=True)
class Grid:
    x_layer: str
    x_pitch: int
    x_offset: int
    y_layer: str
    y_pitch: int
    y_offset: int

    def describe(self):
        return (f"{self.x_layer} x pitch {microns(self.x_pitch)} offset {microns(self.x_offset)}, "
                f"{self.y_layer} y pitch {microns(self.y_pitch)} offset {microns(self.y_offset)}")


@dataclass(frozen=True)
class Rules:
    cut: int            # half the Via1 cut
    m1_side: int
    m1_end: int
    m2_side: int
    m2_end: int
    m2_space: int
    via_space: int
    grid: Grid
    sources: tuple = ()


def microns(value):
    return f"{value / NANOMETRES:.3f}".rstrip("0").rstrip(".")


def nanometres(text, where):
    try:
        value = Decimal(text) * NANOMETRES
    except InvalidOperation:
        raise PinAccessError(f"{where}: '{text}' is not a number") from None
    if not value.is_finite() or value != value.to_integral_value():
        raise PinAccessError(f"{where}: {text} is off the 0.001 um grid")
    return int(value)


def rule_nanometres(kit, name):
    value = kit.rule(name) * NANOMETRES
    if abs(value - round(value)) > 1e-6:
        raise PinAccessError(f"kit rule {name} = {kit.rule(name)} is off the 0.001 um grid")
    return int(round(value))


def read_tech_layers(path):
    """Statements of every LAYER block of a technology LEF, by layer name."""
    try:
        text = Path(path).read_text()
    except FileNotFoundError:
        raise PinAccessError(f"technology LEF {path} is missing") from None
    text = re.sub(r"#[^\n]*", "", text)
    layers = {}
    for match in re.finditer(r"^\s*LAYER\s+(\S+)\s*$(.*?)^\s*END\s+\1\s*$", text, re.M | re.S):
        statements = [part.split() for part in match.group(2).split(";")]
        layers[match.group(1)] = [words for words in statements if words]
    if not layers:
        raise PinAccessError(f"technology LEF {path} holds no LAYER blocks")
    return layers


def layer_values(layers, layer, keyword, count, path):
    found = [words[1:] for words in layers.get(layer, []) if words[0] == keyword]
    if len(found) != 1 or len(found[0]) != count:
        raise PinAccessError(f"technology LEF {path} gives no single {keyword} of {count} value(s) for {layer}")
    return found[0]


def enclosure(layers, side, path):
    found = [words[2:] for words in layers.get("Via1", []) if words[:2] == ["ENCLOSURE", side]]
    if len(found) != 1 or len(found[0]) != 2:
        raise PinAccessError(f"technology LEF {path} gives no single ENCLOSURE {side} of two values for Via1")
    return [nanometres(value, f"{path} Via1 ENCLOSURE {side}") for value in found[0]]


def read_grid(layers, path):
    axes = {}
    for layer in ("Metal1", "Metal2"):
        direction = layer_values(layers, layer, "DIRECTION", 1, path)[0]
        pitch = nanometres(layer_values(layers, layer, "PITCH", 1, path)[0], f"{path} {layer} PITCH")
        offset = nanometres(layer_values(layers, layer, "OFFSET", 1, path)[0], f"{path} {layer} OFFSET")
        axes[layer] = (direction, pitch, offset)
    if axes["Metal2"][0] != "VERTICAL" or axes["Metal1"][0] != "HORIZONTAL":
        raise PinAccessError(f"technology LEF {path} does not route Metal2 vertical and Metal1 horizontal")
    grid = Grid("Metal2", *axes["Metal2"][1:], "Metal1", *axes["Metal1"][1:])

    # Pins are drawn on the template's grid, so the two must agree.
    x_pitch, y_pitch = (round(pitch * NANOMETRES) for pitch in (template.M2_PITCH, template.M1_PITCH))
    drawn = Grid("Metal2", x_pitch, 0, "Metal1", y_pitch, 0)
    if grid != drawn:
        raise PinAccessError(f"technology LEF {path} sets the grid {grid.describe()}, "
                             f"but the template draws pins on {drawn.describe()}")
    return grid


def load_rules(kit=None):
    kit = kit or tech.current()
    path = kit.kit_root / TECH_LEF
    layers = read_tech_layers(path)
    grid = read_grid(layers, path)
    values = {name: rule_nanometres(kit, name) for name in ("V1_a", "V1_b", "V1_c", "V1_c1", "Mn_b", "Mn_c")}

    # The rule file holds no Metal2 endcap over Via1, so it comes from the tech LEF's Via1 ENCLOSURE ABOVE.
    below, above = enclosure(layers, "BELOW", path), enclosure(layers, "ABOVE", path)
    if below != [values["V1_c"], values["V1_c1"]] or above[0] != values["Mn_c"]:
        raise PinAccessError(f"technology LEF {path} gives Via1 enclosures {below} and {above} nm, "
                             f"which disagree with the rule file's V1_c, V1_c1 and Mn_c")
    if values["V1_a"] % 2:
        raise PinAccessError(f"kit rule V1_a = {values['V1_a']} nm has no whole-nanometre half")

    sources = (
        ("Via1 cut", values["V1_a"], "V1_a"),
        ("Metal1 enclosure of Via1", values["V1_c"], "V1_c"),
        ("Metal1 endcap enclosure of Via1", values["V1_c1"], "V1_c1"),
        ("Metal2 enclosure of Via1", values["Mn_c"], "Mn_c"),
        ("Metal2 endcap enclosure of Via1", above[1], "tech LEF Via1 ENCLOSURE ABOVE"),
        ("Metal2 space", values["Mn_b"], "Mn_b"),
        ("Via1 space", values["V1_b"], "V1_b"),
        ("Metal2 track pitch (x)", grid.x_pitch, "tech LEF Metal2 PITCH"),
        ("Metal1 track pitch (y)", grid.y_pitch, "tech LEF Metal1 PITCH"),
    )
    return Rules(cut=values["V1_a"] // 2, m1_side=values["V1_c"], m1_end=values["V1_c1"],
                 m2_side=values["Mn_c"], m2_end=above[1], m2_space=values["Mn_b"],
                 via_space=values["V1_b"], grid=grid, sources=sources)


# ----------------------------------------------------------------------------
# LEF reader
# ----------------------------------------------------------------------------

@dataclass
class Pin:
    name: str
    line: int
    use: str = None
    shapes: dict = field(default_factory=dict)


@dataclass
class Macro:
    name: str
    path: str
    line: int
    pins: dict = field(default_factory=dict)
    obstructions: dict = field(default_factory=dict)
    size: tuple = None      # width, height in nm
    site: str = None


class Tokens:
    def __init__(self, path, text):
        self.path = path
        self.words = []
        for number, line in enumerate(text.splitlines(), 1):
            for word in TOKEN.findall(line):
                if word.startswith("#"):
                    break
                if word.startswith('"') and (len(word) < 2 or not word.endswith('"')):
                    raise PinAccessError(f"{path}:{number}: unterminated string {word}")
                self.words.append((word, number))
        self.position = 0

    def line(self):
        if self.position < len(self.words):
            return self.words[self.position][1]
        return self.words[-1][1] if self.words else 0

    def where(self, line=None):
        return f"{self.path}:{line or self.line()}"

    def peek(self):
        return self.words[self.position][0] if self.position < len(self.words) else None

    def take(self, what):
        if self.position >= len(self.words):
            raise PinAccessError(f"{self.where()}: file ends where {what} is expected")
        word = self.words[self.position][0]
        self.position += 1
        return word

    def statement(self):
        """Words of one statement up to its semicolon, and its line."""
        # Both the project's writer and the kit keep a statement on one line, so a
        # statement running on is taken as a lost semicolon.
        line, words = self.line(), []
        while self.peek() is not None and self.line() == line:
            word = self.take("a statement")
            if word == ";":
                return words, line
            words.append(word)
        raise PinAccessError(f"{self.where(line)}: statement '{' '.join(words)}' has no closing ';'")

    def skip_block(self, kind, name):
        line = self.line()
        while self.peek() is not None:
            if self.take("END") == "END" and self.peek() == name:
                self.take(name)
                return
        raise PinAccessError(f"{self.where(line)}: {kind} {name} has no END {name}")


def read_lef(path):
    path = Path(path)
    try:
        text = path.read_text()
    except FileNotFoundError:
        raise PinAccessError(f"LEF {path} is missing") from None
    except (OSError, UnicodeDecodeError) as error:
        raise PinAccessError(f"LEF {path} cannot be read: {error}") from None

    tokens = Tokens(path, text)
    macros = []
    while tokens.peek() is not None:
        word, line = tokens.peek(), tokens.line()
        if word in HEADER_STATEMENTS:
            tokens.statement()
        elif word in HEADER_BLOCKS:
            tokens.take(word)
            tokens.skip_block(word, word)
        elif word == "SITE":
            tokens.take(word)
            tokens.skip_block("SITE", tokens.take("a site name"))
        elif word == "MACRO":
            macros.append(read_macro(tokens))
        elif word == "END":
            tokens.take(word)
            if tokens.take("LIBRARY") != "LIBRARY":
                raise PinAccessError(f"{tokens.where(line)}: END outside a MACRO is not END LIBRARY")
            if tokens.peek() is not None:
                raise PinAccessError(f"{tokens.where()}: '{tokens.peek()}' follows END LIBRARY")
        else:
            raise PinAccessError(f"{tokens.where(line)}: '{word}' outside a MACRO is not read")
    if not macros:
        raise PinAccessError(f"LEF {path} holds no MACRO")
    return macros


def read_macro(tokens):
    line = tokens.line()
    tokens.take("MACRO")
    name = tokens.take("a macro name")
    macro = Macro(name, str(tokens.path), line)
    while True:
        word, at = tokens.peek(), tokens.line()
        if word is None or word == "MACRO":
            raise PinAccessError(f"{tokens.where(line)}: MACRO {name} has no END {name}")
        if word == "END":
            tokens.take(word)
            end = tokens.take(f"END {name}")
            if end == "LIBRARY":
                raise PinAccessError(f"{tokens.where(line)}: MACRO {name} has no END {name}")
            if end != name:
                raise PinAccessError(f"{tokens.where(at)}: MACRO {name} ends with END {end}")
            return macro
        if word == "PIN":
            pin = read_pin(tokens, name)
            if pin.name in macro.pins:
                raise PinAccessError(f"{tokens.where(pin.line)}: MACRO {name} has a second PIN {pin.name}")
            macro.pins[pin.name] = pin
        elif word == "OBS":
            tokens.take(word)
            read_geometry(tokens, macro.obstructions, f"OBS of {name}")
        elif word == "SIZE":
            words, _ = tokens.statement()
            if len(words) != 4 or words[2] != "BY":
                raise PinAccessError(f"{tokens.where(at)}: SIZE of {name} is not 'SIZE w BY h'")
            macro.size = tuple(nanometres(value, tokens.where(at)) for value in (words[1], words[3]))
        elif word == "SITE":
            words, _ = tokens.statement()
            macro.site = words[1] if len(words) > 1 else None
        elif word == "ORIGIN":
            words, _ = tokens.statement()
            if len(words) != 3 or any(nanometres(value, tokens.where(at)) for value in words[1:]):
                raise PinAccessError(f"{tokens.where(at)}: ORIGIN of {name} other than 0 0 is not read")
        elif word in MACRO_STATEMENTS:
            tokens.statement()
        else:
            raise PinAccessError(f"{tokens.where(at)}: '{word}' inside MACRO {name} is not read")


def read_pin(tokens, macro):
    line = tokens.line()
    tokens.take("PIN")
    pin = Pin(tokens.take("a pin name"), line)
    while True:
        word, at = tokens.peek(), tokens.line()
        if word is None or word in ("PIN", "MACRO", "OBS"):
            raise PinAccessError(f"{tokens.where(line)}: PIN {pin.name} of {macro} has no END {pin.name}")
        if word == "END":
            tokens.take(word)
            end = tokens.take(f"END {pin.name}")
            if end != pin.name:
                raise PinAccessError(f"{tokens.where(at)}: PIN {pin.name} of {macro} ends with END {end}")
            return pin
        if word == "PORT":
            tokens.take(word)
            read_geometry(tokens, pin.shapes, f"PIN {pin.name} of {macro}")
        elif word == "USE":
            words, _ = tokens.statement()
            if len(words) != 2:
                raise PinAccessError(f"{tokens.where(at)}: USE of pin {pin.name} of {macro} is not one word")
            pin.use = words[1]
        elif word in PIN_STATEMENTS or word.startswith("ANTENNA"):
            tokens.statement()
        else:
            raise PinAccessError(f"{tokens.where(at)}: '{word}' inside PIN {pin.name} of {macro} is not read")


def read_geometry(tokens, shapes, owner):
    """LAYER, RECT and POLYGON statements up to END, into shapes by layer."""
    layer = None
    while True:
        word, at = tokens.peek(), tokens.line()
        if word is None or word in ("PIN", "MACRO", "OBS", "PORT"):
            raise PinAccessError(f"{tokens.where(at)}: {owner} has no END")
        if word == "END":
            tokens.take(word)
            return
        words, _ = tokens.statement()
        where = tokens.where(at)
        if word == "LAYER":
            if len(words) != 2:
                raise PinAccessError(f"{where}: LAYER of {owner} other than 'LAYER name ;' is not read")
            layer = words[1]
        elif word == "CLASS":
            continue
        elif word in ("RECT", "POLYGON"):
            if layer is None:
                raise PinAccessError(f"{where}: {word} of {owner} comes before any LAYER")
            numbers = words[1:]
            if numbers[:1] == ["MASK"]:
                numbers = numbers[2:]
            if word == "RECT" and len(numbers) != 4:
                raise PinAccessError(f"{where}: RECT of {owner} has {len(numbers)} numbers, not 4")
            if word == "POLYGON" and (len(numbers) < 6 or len(numbers) % 2):
                raise PinAccessError(f"{where}: POLYGON of {owner} has {len(numbers)} numbers, "
                                     "not an even count of 6 or more")
            values = [nanometres(number, where) for number in numbers]
            if word == "RECT":
                left, bottom, right, top = values
                if left >= right or bottom >= top:
                    raise PinAccessError(f"{where}: RECT of {owner} has no area")
                polygon = db.Polygon(db.Box(left, bottom, right, top))
            else:
                polygon = db.Polygon([db.Point(x, y) for x, y in zip(values[::2], values[1::2])])
                if polygon.area() == 0:
                    raise PinAccessError(f"{where}: POLYGON of {owner} has no area")
            shapes.setdefault(layer, []).append(polygon)
        else:
            raise PinAccessError(f"{where}: '{word}' in {owner} is not read")


def read_macros(paths):
    macros = {}
    for path in paths:
        for macro in read_lef(path):
            if macro.name in macros:
                first = macros[macro.name]
                raise PinAccessError(f"{macro.path}:{macro.line}: MACRO {macro.name} is also in {first.path}")
            macros[macro.name] = macro
    return list(macros.values())


# ----------------------------------------------------------------------------
# Access points
# ----------------------------------------------------------------------------

def gap(first, second):
    """Euclidean distance between two boxes (left, bottom, right, top); 0 when they touch."""
    dx = max(0, first[0] - second[2], second[0] - first[2])
    dy = max(0, first[1] - second[3], second[1] - first[3])
    return math.hypot(dx, dy)


def around(point, half_x, half_y):
    x, y = point
    return (x - half_x, y - half_y, x + half_x, y + half_y)


def cut_box(point, rules):
    return around(point, rules.cut, rules.cut)


def metal1_boxes(point, rules):
    """Via1's Metal1 enclosure with the endcaps on y, then on x."""
    side, end = rules.cut + rules.m1_side, rules.cut + rules.m1_end
    return around(point, side, end), around(point, end, side)


def landing(point, rules):
    """Via1's Metal2 enclosure, endcaps along the vertical Metal2 tracks."""
    return around(point, rules.cut + rules.m2_side, rules.cut + rules.m2_end)


def boxes(polygons, owner):
    """Polygons split into boxes, for distances."""
    found = []
    for polygon in polygons:
        for part in polygon.decompose_trapezoids(db.Polygon.TD_htrapezoids):
            if not part.is_box():
                raise PinAccessError(f"{owner} has a shape that is not Manhattan: {polygon}")
            box = part.bbox()
            found.append((box.left, box.bottom, box.right, box.top))
    return found


def grid_points(bounds, grid):
    left, bottom, right, top = bounds
    first_x = -((grid.x_offset - left) // grid.x_pitch)
    last_x = (right - grid.x_offset) // grid.x_pitch
    first_y = -((grid.y_offset - bottom) // grid.y_pitch)
    last_y = (top - grid.y_offset) // grid.y_pitch
    return [(grid.x_offset + k * grid.x_pitch, grid.y_offset + j * grid.y_pitch)
            for k in range(first_x, last_x + 1) for j in range(first_y, last_y + 1)]


def covered(box, metal):
    return (db.Region(db.Box(*box)) - metal).is_empty()


def candidates(macro, pin, rules):
    """Points whose Via1 fits the pin's Metal1 and clears the obstructions."""
    owner = f"{macro.path}: MACRO {macro.name}"
    polygons = pin.shapes.get("Metal1")
    if not polygons:
        raise PinAccessError(f"{macro.path}:{pin.line}: signal PIN {pin.name} of {macro.name} has no Metal1")
    metal = db.Region()
    for polygon in polygons:
        metal.insert(polygon)
    metal.merge()

    metal2 = list(macro.obstructions.get("Metal2", []))
    via1 = list(macro.obstructions.get("Via1", []))
    for other in macro.pins.values():
        if other is not pin:
            metal2 += other.shapes.get("Metal2", [])
            via1 += other.shapes.get("Via1", [])
    metal2, via1 = boxes(metal2, owner), boxes(via1, owner)

    box = metal.bbox()
    found = []
    for point in grid_points((box.left, box.bottom, box.right, box.top), rules.grid):
        if not any(covered(enclosure, metal) for enclosure in metal1_boxes(point, rules)):
            continue
        if any(gap(landing(point, rules), other) < rules.m2_space for other in metal2):
            continue
        if any(gap(cut_box(point, rules), other) < rules.via_space for other in via1):
            continue
        found.append(point)
    return found


def access_points(macro, rules):
    """Access points of every signal pin, in LEF order, after Metal2 clashes between pins."""
    signals = {}
    for pin in macro.pins.values():
        if pin.use in SIGNAL_USES:
            signals[pin.name] = candidates(macro, pin, rules)
        elif pin.use not in SUPPLY_USES:
            raise PinAccessError(f"{macro.path}:{pin.line}: PIN {pin.name} of {macro.name} has USE {pin.use}, "
                                 "which is neither a signal nor a supply")

    # A clash drops the point of both pins, because the router can serve only one of them
    # and the count must not depend on pin order.
    kept = {}
    for name, points in signals.items():
        others = [landing(point, rules) for other, found in signals.items() if other != name for point in found]
        kept[name] = [point for point in points
                      if all(gap(landing(point, rules), other) >= rules.m2_space for other in others)]
    return kept


# ----------------------------------------------------------------------------
# Results
# ----------------------------------------------------------------------------

@dataclass
class CellResult:
    name: str
    path: str
    points: dict

    @property
    def counts(self):
        return {pin: len(found) for pin, found in self.points.items()}

    @property
    def good(self):
        return [pin for pin, count in self.counts.items() if count >= LEAST_POINTS]

    @property
    def misses(self):
        return [(pin, count) for pin, count in self.counts.items() if count < LEAST_POINTS]

    @property
    def share(self):
        return Fraction(len(self.good), len(self.points)) if self.points else None

    @property
    def verdict(self):
        if self.share is None:
            return "no signal pins"
        return "met" if self.share >= TARGET else "missed"


def evaluate(macros, rules):
    return [CellResult(macro.name, macro.path, access_points(macro, rules)) for macro in macros]


def pick(macros, names, path):
    found = {macro.name: macro for macro in macros}
    missing = [name for name in names if name not in found]
    if missing:
        raise PinAccessError(f"LEF {path} has no MACRO {', '.join(missing)}")
    return [found[name] for name in names]


def percent(share):
    # Rounded down, so a share under the target never prints as the target.
    return f"{math.floor(share * 1000) / 10:.1f}%"


def row(result):
    counts = result.counts
    points = ", ".join(f"{pin} {count}" for pin, count in counts.items()) or "none"
    if result.share is None:
        share = "none"
    else:
        share = f"{len(result.good)} of {len(counts)}, {percent(result.share)}"
    misses = ", ".join(f"{pin} ({count})" for pin, count in result.misses) or "none"
    return [result.name, str(len(counts)), points, share, misses, result.verdict]


HEADINGS = ["Cell", "Signal pins", "Points per pin", "Two or more", "Misses", "Target"]


def text_table(results):
    rows = [HEADINGS] + [row(result) for result in results]
    widths = [max(len(line[column]) for line in rows) for column in range(len(HEADINGS))]
    lines = ["  ".join(value.ljust(width) for value, width in zip(line, widths)).rstrip() for line in rows]
    lines.insert(1, "  ".join("-" * width for width in widths))
    return lines


def rst_table(caption, rows):
    widths = [max(len(line[column]) for line in rows) for column in range(len(rows[0]))]
    rule = "   " + "  ".join("=" * width for width in widths)
    body = ["   " + "  ".join(value.ljust(width) for value, width in zip(line, widths)).rstrip()
            for line in rows]
    return [f".. table:: {caption}", "", rule, body[0], rule] + body[1:] + [rule]


def rule_rows(rules):
    rows = [["Item", "Value (um)", "Source"]]
    rows += [[item, microns(value), source] for item, value, source in rules.sources]
    return rows


def rst_text(command, rules, judged, compared):
    grid = rules.grid.describe()
    lines = [f".. generated by {command}", ""]
    lines += ["The rule values below are read from the installed kit when the table is made.", ""]
    lines += rst_table("Rule values of an access point", rule_rows(rules)) + [""]
    if judged:
        lines += [f"The library cells are listed below, on the grid {grid}.", ""]
        lines += rst_table(f"Access points of the library cells ({grid})",
                           [HEADINGS] + [row(result) for result in judged]) + [""]
    if compared:
        lines += ["The kit cells are listed below for comparison, on the same grid. They are not judged.", ""]
        lines += rst_table(f"Access points of kit cells ({grid})",
                           [HEADINGS] + [row(result) for result in compared]) + [""]
    return "\n".join(lines)


# ----------------------------------------------------------------------------
# Command line
# ----------------------------------------------------------------------------

def run(lefs, kit_cells=(), rules=None):
    kit = tech.current()
    rules = rules or load_rules(kit)
    judged = evaluate(read_macros(lefs), rules) if lefs else []
    compared = []
    if kit_cells:
        path = kit.kit_root / KIT_LEF
        compared = evaluate(pick(read_lef(path), list(kit_cells), path), rules)
    return rules, judged, compared


def main(arguments=None):
    parser = argparse.ArgumentParser(prog=GENERATOR, description="Count Via1 access points of LEF signal pins.")
    parser.add_argument("lef", nargs="*", help="cell LEF files, judged against the target")
    parser.add_argument("--kit", action="append", default=[], metavar="CELL",
                        help="a cell of the kit's sg13g2_stdcell.lef, listed for comparison and not judged")
    parser.add_argument("-o", "--output", help="RST file to write the tables to")
    options = parser.parse_args(arguments)
    if not options.lef and not options.kit:
        parser.error("give at least one LEF file or --kit cell")

    try:
        rules, judged, compared = run(options.lef, options.kit)
    except (PinAccessError, tech.TechError) as error:
        print(f"pinaccess: {error}", file=sys.stderr)
        return 2

    print(f"Access points on the grid {rules.grid.describe()} (technology LEF)")
    for title, results in (("Library cells", judged), ("Kit cells, not judged", compared)):
        if results:
            print(f"\n{title}")
            print("\n".join(text_table(results)))

    if options.output:
        words = list(options.lef) + [f"--kit {name}" for name in options.kit] + ["-o", options.output]
        text = rst_text(" ".join([GENERATOR] + words), rules, judged, compared)
        output = Path(options.output)
        output.parent.mkdir(parents=True, exist_ok=True)
        output.write_text(text)

    missed = [result.name for result in judged if result.verdict == "missed"]
    if missed:
        print(f"\npinaccess: under {percent(TARGET)} of pins with {LEAST_POINTS} or more points: "
              f"{', '.join(missed)}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
