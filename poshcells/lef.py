# ============================================================================
# lef.py  abstract LEF from a cell's GDS and schematic
# ============================================================================
import argparse
import sys
from pathlib import Path

import klayout.db as db

from poshcells import tech

METALS = ("Metal1", "Metal2", "Metal3")
SITE_WIDTH = 480
SITES = {7560: None, 3780: "CoreSite"}
DIRECTIONS = {"I": "INPUT", "O": "OUTPUT", "B": "INOUT"}
USES = {"VDD": "POWER", "VDDH": "POWER", "VSS": "GROUND"}
RAILS = ("VDD", "VSS")
GDS_HEADER = b"\x00\x06\x00\x02"


class LefError(Exception):
    pass


# ----------------------------------------------------------------------------
# Schematic
# ----------------------------------------------------------------------------

def read_schematic(spice_path, name):
    try:
        text = Path(spice_path).read_text()
    except FileNotFoundError:
        raise LefError(f"schematic {spice_path} is missing") from None
    except (OSError, UnicodeDecodeError) as error:
        raise LefError(f"schematic {spice_path} cannot be read: {error}") from None

    lines = []
    for line in text.splitlines():
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
        else:
            lines.append(line)

    ports, pininfo, inside = None, None, False
    for line in lines:
        words = line.split()
        if not words:
            continue
        keyword = words[0].lower()
        if keyword == ".subckt" and len(words) > 1 and words[1] == name:
            ports = [word for word in words[2:] if "=" not in word]
            pininfo, inside = {}, True
        elif keyword == ".ends" and inside:
            break
        elif inside and keyword == "*.pininfo":
            for entry in words[1:]:
                port, _, code = entry.rpartition(":")
                if not port or code.upper() not in DIRECTIONS:
                    raise LefError(f"schematic {spice_path} has an unreadable PININFO entry '{entry}'")
                pininfo[port] = DIRECTIONS[code.upper()]

    if ports is None:
        raise LefError(f"schematic {spice_path} has no .subckt {name}")
    if not ports:
        raise LefError(f"schematic {spice_path} gives .subckt {name} no ports")
    if not pininfo:
        raise LefError(f"schematic {spice_path} has no *.PININFO line for {name}")
    missing = [port for port in ports if port not in pininfo]
    if missing:
        raise LefError(f"schematic {spice_path} gives no PININFO direction for {', '.join(missing)}")
    extra = [port for port in pininfo if port not in ports]
    if extra:
        raise LefError(f"schematic {spice_path} has PININFO for {', '.join(extra)}, not ports of {name}")
    return ports, pininfo


# ----------------------------------------------------------------------------
# Layout
# ----------------------------------------------------------------------------

def read_layout(gds_path, name):
    path = Path(gds_path)
    try:
        with path.open("rb") as stream:
            header = stream.read(len(GDS_HEADER))
    except FileNotFoundError:
        raise LefError(f"layout {gds_path} is missing") from None
    except OSError as error:
        raise LefError(f"layout {gds_path} cannot be read: {error}") from None
    if header != GDS_HEADER:
        raise LefError(f"layout {gds_path} is not a GDS stream")

    layout = db.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as error:
        raise LefError(f"layout {gds_path} is garbled: {error}") from None

    cell = layout.cell(name)
    if cell is None or cell.cell_index() not in [top.cell_index() for top in layout.top_cells()]:
        raise LefError(f"layout {gds_path} has no top cell {name}")
    return layout, cell


def layer_region(layout, cell, layer):
    index = layout.find_layer(*layer)
    if index is None:
        return db.Region()
    region = db.Region(cell.begin_shapes_rec(index))
    region.merged_semantics = True
    return region


def layer_texts(layout, cell, layer):
    index = layout.find_layer(*layer)
    if index is None:
        return []
    texts = []
    iterator = cell.begin_shapes_rec(index)
    iterator.shape_flags = db.Shapes.STexts
    while not iterator.at_end():
        text = iterator.shape().text.transformed(iterator.trans())
        texts.append((text.string.strip(), text.x, text.y))
        iterator.next()
    return sorted(texts)


def read_size(layout, cell, gds_path, kit):
    boundary = layer_region(layout, cell, kit.layer("prBoundary", "boundary")).merged()
    if boundary.is_empty():
        raise LefError(f"layout {gds_path} has no prBoundary")
    if boundary.count() != 1 or not boundary.is_box():
        raise LefError(f"layout {gds_path} has a prBoundary that is not one box")
    box = boundary.bbox()
    if box.left != 0 or box.bottom != 0:
        raise LefError(f"layout {gds_path} has a prBoundary that does not start at 0 0")

    width, height = (nanometres(layout, value, gds_path) for value in (box.right, box.top))
    if width % SITE_WIDTH:
        raise LefError(f"layout {gds_path} is {width / 1000:.3f} wide, not a multiple of {SITE_WIDTH / 1000:.2f}")
    if height not in SITES:
        heights = " or ".join(f"{value / 1000:.2f}" for value in SITES)
        raise LefError(f"layout {gds_path} is {height / 1000:.3f} high, not {heights}")
    return width, height


def nanometres(layout, value, gds_path):
    # The tech LEF has DATABASE MICRONS 1000, so every coordinate must be whole nanometres.
    scaled = value * layout.dbu * 1000
    if abs(scaled - round(scaled)) > 1e-6:
        raise LefError(f"layout {gds_path} has a coordinate {value * layout.dbu} off the 0.001 um grid")
    return int(round(scaled))


# ----------------------------------------------------------------------------
# Pins and obstructions
# ----------------------------------------------------------------------------

def polygon_key(polygon):
    box = polygon.bbox()
    return (box.bottom, box.left, box.top, box.right, str(polygon))


def find_shapes(layout, cell, ports, gds_path, kit):
    pins = {port: {} for port in ports}
    obstructions = {}
    for metal in METALS:
        drawn = layer_region(layout, cell, kit.layer(metal))
        pieces = sorted(drawn.each_merged(), key=polygon_key)
        owners = {}

        for label, x, y in layer_texts(layout, cell, kit.layer(metal, "text")):
            point = db.Point(x, y)
            at = f"{x * layout.dbu:.3f} {y * layout.dbu:.3f}"
            if label not in pins:
                raise LefError(f"layout {gds_path} has a {metal} label '{label}' at {at} that is not a port")
            hits = [index for index, piece in enumerate(pieces) if piece.inside(point)]
            if not hits:
                raise LefError(f"layout {gds_path} has label {label} at {at} off {metal}")
            for index in hits:
                if owners.setdefault(index, label) != label:
                    raise LefError(f"layout {gds_path} shorts {owners[index]} and {label} on {metal} at {at}")

        pin_metal = db.Region()
        for index, label in sorted(owners.items()):
            pins[label].setdefault(metal, []).append(pieces[index])
            pin_metal.insert(pieces[index])
        rest = sorted((drawn - pin_metal).each_merged(), key=polygon_key)
        if rest:
            obstructions[metal] = rest

    for port in ports:
        if not pins[port]:
            raise LefError(f"layout {gds_path} has no label for port {port}")
    for port, layers in pins.items():
        for metal in layers:
            layers[metal].sort(key=polygon_key)
    return pins, obstructions


# ----------------------------------------------------------------------------
# Writing
# ----------------------------------------------------------------------------

def shape_lines(layout, polygon, indent, gds_path):
    def microns(value):
        return f"{nanometres(layout, value, gds_path) / 1000:.3f}"

    if polygon.is_box():
        box = polygon.bbox()
        corners = (box.left, box.bottom, box.right, box.top)
        return [f"{indent}RECT {' '.join(microns(value) for value in corners)} ;"]

    # LEF polygons cannot hold holes, so a ring is written as trapezoids.
    if polygon.holes():
        parts = polygon.decompose_trapezoids(db.Polygon.TD_htrapezoids)
        lines = []
        for part in sorted((db.Polygon(part) for part in parts), key=polygon_key):
            lines += shape_lines(layout, part, indent, gds_path)
        return lines

    points = " ".join(f"{microns(point.x)} {microns(point.y)}" for point in polygon.each_point_hull())
    return [f"{indent}POLYGON {points} ;"]


def lef_text(name, width, height, site, ports, pininfo, pins, obstructions, layout, gds_path):
    lines = [
        "VERSION 5.8 ;",
        'BUSBITCHARS "[]" ;',
        'DIVIDERCHAR "/" ;',
        "",
        f"MACRO {name}",
        "  CLASS CORE ;",
        f"  FOREIGN {name} 0 0 ;",
        "  ORIGIN 0 0 ;",
        f"  SIZE {width / 1000:.3f} BY {height / 1000:.3f} ;",
        "  SYMMETRY X Y ;",
        f"  SITE {SITES[height] or site} ;",
    ]

    for port in ports:
        lines += [
            f"  PIN {port}",
            f"    DIRECTION {pininfo[port]} ;",
            f"    USE {USES.get(port, 'SIGNAL')} ;",
        ]
        if port in RAILS:
            lines.append("    SHAPE ABUTMENT ;")
        lines.append("    PORT")
        for metal in METALS:
            if metal in pins[port]:
                lines.append(f"      LAYER {metal} ;")
                for polygon in pins[port][metal]:
                    lines += shape_lines(layout, polygon, "        ", gds_path)
        lines += ["    END", f"  END {port}"]

    if obstructions:
        lines.append("  OBS")
        for metal in METALS:
            if metal in obstructions:
                lines.append(f"    LAYER {metal} ;")
                for polygon in obstructions[metal]:
                    lines += shape_lines(layout, polygon, "      ", gds_path)
        lines.append("  END")

    lines += [f"END {name}", "", "END LIBRARY", ""]
    return "\n".join(lines)


def write_lef(gds_path, spice_path, lef_path, site="PosSiteDH"):
    kit = tech.current()
    name = Path(gds_path).stem
    layout, cell = read_layout(gds_path, name)
    ports, pininfo = read_schematic(spice_path, name)
    width, height = read_size(layout, cell, gds_path, kit)
    pins, obstructions = find_shapes(layout, cell, ports, gds_path, kit)
    text = lef_text(name, width, height, site, ports, pininfo, pins, obstructions, layout, gds_path)

    lef_path = Path(lef_path)
    lef_path.parent.mkdir(parents=True, exist_ok=True)
    lef_path.write_text(text)
    return lef_path


# ----------------------------------------------------------------------------
# Command line
# ----------------------------------------------------------------------------

def main(arguments=None):
    parser = argparse.ArgumentParser(prog="python3 -m poshcells.lef", description="Write a cell's LEF abstract.")
    parser.add_argument("gds", help="cell layout, build/gds/CELL.gds")
    parser.add_argument("spice", help="cell schematic with PININFO")
    parser.add_argument("-o", "--output", required=True, help="LEF file to write")
    parser.add_argument("--site", default="PosSiteDH", help="site of double-height cells")
    options = parser.parse_args(arguments)
    try:
        write_lef(options.gds, options.spice, options.output, site=options.site)
    except (LefError, tech.TechError) as error:
        print(f"lef: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
