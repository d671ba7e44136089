# ============================================================================
# stacking.py  double-height cells stacked in a placed block
# ============================================================================
import argparse
import fnmatch
import re
import sys
from collections import Counter
from pathlib import Path

from poshcells.pinaccess import PinAccessError, read_macros

DOUBLE_SITE = "PosSiteDH"
COMPONENT = re.compile(r"-\s+(\S+)\s+(\S+)\s+(.*)$")
PLACEMENT = re.compile(r"\+\s+(?:PLACED|FIXED|FIRM|COVER)\s+\(\s*(-?\d+)\s+(-?\d+)\s*\)\s+(\S+)")


class StackingError(Exception):
    pass


def read_text(path, kind):
    try:
        return Path(path).read_text()
    except OSError as error:
        raise StackingError(f"cannot read {kind} {path}: {error.strerror}") from None


# ----------------------------------------------------------------------------
# DEF placement
# ----------------------------------------------------------------------------

def read_components(def_path):
    """(name, master, x, y) of every placed component, in DEF database units."""
    text = read_text(def_path, "DEF")
    units = re.search(r"^UNITS DISTANCE MICRONS (\d+) ;", text, re.M)
    section = re.search(r"^COMPONENTS (\d+) ;\n(.*?)^END COMPONENTS", text, re.M | re.S)
    if not units or not section:
        raise StackingError(f"{def_path} has no UNITS or COMPONENTS section")
    if int(units.group(1)) == 0:
        raise StackingError(f"{def_path} gives 0 database units per micron")

    components = []
    for statement in section.group(2).split(";"):
        statement = " ".join(statement.split())
        if not statement:
            continue
        match = COMPONENT.match(statement)
        if not match:
            raise StackingError(f"{def_path}: cannot read component '{statement}'")
        name, master, rest = match.groups()
        placed = PLACEMENT.search(rest)
        if not placed:
            raise StackingError(f"{def_path}: component {name} is not placed")
        components.append((name, master, int(placed.group(1)), int(placed.group(2))))

    if len(components) != int(section.group(1)):
        raise StackingError(f"{def_path}: COMPONENTS says {section.group(1)}, {len(components)} read")
    return int(units.group(1)), components


# ----------------------------------------------------------------------------
# Junctions
# ----------------------------------------------------------------------------

def vertical_junctions(def_path, lef_paths):
    """Pairs (lower, upper) of double-height cells that share a row edge."""
    try:
        macros = {macro.name: macro for macro in read_macros(lef_paths)}
    except PinAccessError as error:
        raise StackingError(str(error)) from None
    dbu, components = read_components(def_path)

    boxes = []
    for name, master, x, y in components:
        if master not in macros:
            raise StackingError(f"{def_path}: {name} is a {master}, which no LEF given defines")
        macro = macros[master]
        if macro.size is None:
            raise StackingError(f"{macro.path}: MACRO {master} has no SIZE")
        if macro.site != DOUBLE_SITE:
            continue
        width, height = (value * dbu // 1000 for value in macro.size)
        boxes.append((name, master, x, y, x + width, y + height))

    junctions = []
    for lower in boxes:
        for upper in boxes:
            if upper[3] == lower[5] and min(lower[4], upper[4]) > max(lower[2], upper[2]):
                junctions.append((lower, upper))
    return junctions


def main(arguments=None):
    parser = argparse.ArgumentParser(prog="python3 -m poshcells.stacking",
                                     description="Double-height cells stacked in a placed DEF.")
    parser.add_argument("def_path", metavar="DEF")
    parser.add_argument("lef", nargs="+", metavar="LEF")
    parser.add_argument("--cells", default="pos_lsup_*",
                        help="masters of which two must be stacked (default pos_lsup_*)")
    options = parser.parse_args(arguments)

    try:
        junctions = vertical_junctions(options.def_path, options.lef)
    except StackingError as error:
        print(f"stacking: {error}", file=sys.stderr)
        return 2

    pairs = Counter(f"{lower[1]} under {upper[1]}" for lower, upper in junctions)
    for pair, count in sorted(pairs.items()):
        print(f"{count:5d}  {pair}")
    wanted = [(lower, upper) for lower, upper in junctions
              if fnmatch.fnmatch(lower[1], options.cells) and fnmatch.fnmatch(upper[1], options.cells)]
    if not wanted:
        print(f"stacking: no two {options.cells} cells are stacked in {options.def_path}", file=sys.stderr)
        return 1
    print(f"stacking: {len(wanted)} junctions between stacked {options.cells} cells")
    return 0


if __name__ == "__main__":
    sys.exit(main())
