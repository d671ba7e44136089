# ============================================================================
# lef.py  abstract LEF from a cell's GDS and schematic
# ============================================================================
import argparse
import sys
from decimal import ROUND_HALF_UP, Decimal
from pathlib import Path

import klayout.db as db

from poshcells import spice, tech
from poshcells.cells import table

GENERATOR = "python3 -m poshcells.lef"
METALS = ("Metal1", "Metal2", "Metal3")
SITE_WIDTH = 480
SITES = {7560: None, 3780: "CoreSite"}
USES = {"VDD": "POWER", "VDDH": "POWER", "VSS": "GROUND"}
RAILS = ("VDD", "VSS")
GDS_HEADER = b"\x00\x06\x00\x02"
WIRING = ("Cont", "Metal1", "Via1", "Metal2", "Via2", "Metal3")
AREA_STEP = Decimal("0.0001")


class LefError(Exception):
    pass


# ----------------------------------------------------------------------------
# Schematic
# ----------------------------------------------------------------------------

def read_schematic(spice_path, name):
    try:
        subckt = spice.read_subckt(spice_path, name)
    except spice.SpiceError as error:
        raise LefError(str(error)) from None
    ports, pininfo = subckt.ports, subckt.pininfo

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
# Supply domains
# ----------------------------------------------------------------------------

def read_domains(name, ports, spice_path):
    source = Path(table.__file__).name
    signals = [port for port in ports if USES.get(port, "SIGNAL") == "SIGNAL"]
    if name not in table.DOMAINS:
        raise LefError(f"cell {name} of {spice_path} is missing from the domain table {source}")
    domains = table.DOMAINS[name]

    for port in signals:
        if port not in domains:
            raise LefError(f"cell {name} pin {port} of {spice_path} has no supply domain in {source}")
    for port, supply in domains.items():
        if port not in signals:
            raise LefError(f"{source} gives cell {name} a domain for {port}, not a signal pin of {spice_path}")
        if supply not in ports:
            raise LefError(f"{source} puts cell {name} pin {port} on {supply}, not a port of {spice_path}")
        if USES.get(supply) != "POWER":
            raise LefError(f"{source} puts cell {name} pin {port} on {supply}, not a power port of {spice_path}")
    if signals and (table.GROUND not in ports or USES.get(table.GROUND) != "GROUND"):
        raise LefError(f"cell {name} pin {signals[0]} of {spice_path} has no ground port {table.GROUND}")

    return {port: (domains[port], table.GROUND) for port in signals}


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
# Antenna areas
# ----------------------------------------------------------------------------

def extract_nets(layout, cell, kit):
    nets = db.LayoutToNetlist(db.RecursiveShapeIterator(layout, cell, []))
    layers = {}
    for name in ("Activ", "GatPoly") + WIRING:
        layers[name] = nets.make_polygon_layer(layout.layer(*kit.layer(name)), name)

    # Source and drain pieces only, so a gate never joins the nets on either side.
    diffusion = layers["Activ"] - layers["GatPoly"]
    nets.register(diffusion, "diffusion")

    for region in [layers["GatPoly"], diffusion] + [layers[name] for name in WIRING]:
        nets.connect(region)
    nets.connect(layers["GatPoly"], layers["Cont"])
    nets.connect(diffusion, layers["Cont"])
    for lower, upper in zip(WIRING, WIRING[1:]):
        nets.connect(layers[lower], layers[upper])
    nets.extract_netlist()
    return nets, layers, diffusion


def square_microns(layout, area):
    scale = Decimal(str(layout.dbu)) ** 2
    return (Decimal(int(area)) * scale).quantize(AREA_STEP, rounding=ROUND_HALF_UP)


def antenna_areas(name, layout, cell, pininfo, signals, gds_path, kit):
    nets, layers, diffusion = extract_nets(layout, cell, kit)
    activ = layer_region(layout, cell, kit.layer("Activ"))

    # label probes
    reached = {port: {} for port in signals}
    for metal in METALS:
        for label, x, y in layer_texts(layout, cell, kit.layer(metal, "text")):
            if label not in reached:
                continue
            net = nets.probe_net(layers[metal], db.Point(x, y))
            if net is None:
                at = f"{x * layout.dbu:.3f} {y * layout.dbu:.3f}"
                raise LefError(f"layout {gds_path} cell {name} pin {label} has no net under its label at {at}")
            reached[label][net.cluster_id] = net

    # gate and diffusion sums
    areas = {}
    for port in signals:
        gate = drain = 0
        for net in reached[port].values():
            gate += (nets.shapes_of_net(net, layers["GatPoly"], True) & activ).area()
            drain += nets.shapes_of_net(net, diffusion, True).area()
        areas[port] = (square_microns(layout, gate), square_microns(layout, drain))

        if pininfo[port] == "INPUT" and not areas[port][0]:
            raise LefError(f"layout {gds_path} cell {name} input pin {port} reaches no gate through Cont")
        if pininfo[port] == "OUTPUT" and not areas[port][1]:
            raise LefError(f"layout {gds_path} cell {name} output pin {port} reaches no diffusion through Cont")
    return areas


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


def signal_lines(direction, supplies, areas, metals):
    power, ground = supplies
    gate, drain = areas
    lines = [f"    SUPPLYSENSITIVITY {power} ;", f"    GROUNDSENSITIVITY {ground} ;"]
    if drain:
        lines += [f"    ANTENNADIFFAREA {drain} LAYER {metal} ;" for metal in metals]

    # Outputs get no gate area, as in the kit's own LEF, since their drains discharge the wire.
    if gate and direction != "OUTPUT":
        lines.append("    ANTENNAMODEL OXIDE1 ;")
        lines += [f"      ANTENNAGATEAREA {gate} LAYER {metal} ;" for metal in metals]
    return lines


def lef_text(name, width, height, site, ports, pininfo, pins, obstructions, supplies, areas, layout, gds_path):
    lines = [
        f"# {name}.lef: generated by {GENERATOR} from the cell's GDS and schematic",
        "",
        "VERSION 5.8 ;",
        'BUSBITCHARS "[]" ;',
        'DIVIDERCHAR "/" ;',
        "",
        f"MACRO {name}",
        f"  CLASS {table.CLASSES.get(name, 'CORE')} ;",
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
        if port in supplies:
            metals = [metal for metal in METALS if metal in pins[port]]
            lines += signal_lines(pininfo[port], supplies[port], areas[port], metals)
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
    supplies = read_domains(name, ports, spice_path)
    width, height = read_size(layout, cell, gds_path, kit)
    pins, obstructions = find_shapes(layout, cell, ports, gds_path, kit)
    areas = antenna_areas(name, layout, cell, pininfo, list(supplies), gds_path, kit)
    text = lef_text(name, width, height, site, ports, pininfo, pins, obstructions, supplies, areas, layout, gds_path)

    lef_path = Path(lef_path)
    lef_path.parent.mkdir(parents=True, exist_ok=True)
    lef_path.write_text(text)
    return lef_path


# ----------------------------------------------------------------------------
# Command line
# ----------------------------------------------------------------------------

def main(arguments=None):
    parser = argparse.ArgumentParser(prog=GENERATOR, description="Write a cell's LEF abstract.")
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
