# ============================================================================
# __main__.py  characterise the library into one Liberty file per corner
# ============================================================================
import argparse
import re
import sys
import time
from pathlib import Path

from poshcells import liberty
from poshcells.characterize import cell, corners, measure, ngspice

GENERATOR = "python3 -m poshcells.characterize"
SIZE = re.compile(r"^\s*SIZE\s+([0-9.]+)\s+BY\s+([0-9.]+)\s*;", re.M)


def lef_area(path):
    try:
        text = Path(path).read_text()
    except FileNotFoundError:
        raise cell.CellError(f"LEF {path} is missing") from None
    sizes = SIZE.findall(text)
    if len(sizes) != 1:
        raise cell.CellError(f"LEF {path} gives {len(sizes)} SIZE lines, not one")
    width, height = sizes[0]
    return float(width) * float(height)


def main(argv=None):
    parser = argparse.ArgumentParser(prog=GENERATOR, description=__doc__)
    parser.add_argument("config", help="signoff configuration that names the corners")
    parser.add_argument("cells", nargs="+")
    parser.add_argument("--corner", action="append", help="default: every corner of the configuration")
    parser.add_argument("--schematics", default="cells")
    parser.add_argument("--netlists", default="build/extracted")
    parser.add_argument("--lef", default="build/lef")
    parser.add_argument("--out", default="build/lib")
    parser.add_argument("--work", default="build/characterize")
    parser.add_argument("-j", "--jobs", type=int, default=None)
    args = parser.parse_args(argv)

    try:
        every = corners.read_corners(args.config)
        chosen = every
        if args.corner:
            known = {each.name: each for each in every}
            missing = [name for name in args.corner if name not in known]
            if missing:
                raise corners.CornerError(f"{args.config}: no corner {', '.join(missing)}")
            chosen = [known[name] for name in args.corner]

        cells = [cell.read_cell(name, Path(args.schematics) / f"{name}.spice") for name in args.cells]
        netlists = {name: Path(args.netlists) / f"{name}.spice" for name in args.cells}
        for name, path in netlists.items():
            if not path.is_file():
                raise cell.CellError(f"netlist {path} is missing; run signoff extract first")
        areas = {name: lef_area(Path(args.lef) / f"{name}.lef") for name in args.cells}

        ranges = liberty.Ranges()
        for each in every:
            for one in cells:
                for port in one.supplies:
                    ranges.add(port, one.volts(each, port))

        out = Path(args.out)
        out.mkdir(parents=True, exist_ok=True)
        for each in chosen:
            began = time.monotonic()
            results = measure.characterize(cells, each, netlists, Path(args.work) / each.name,
                                           workers=args.jobs)
            text = liberty.write(results, each, areas, ranges, GENERATOR)
            path = out / f"poshcells_{each.name}.lib"
            path.write_text(text)
            print(f"wrote {path} ({time.monotonic() - began:.0f} s)")
    except (cell.CellError, corners.CornerError, measure.CharacterizeError, ngspice.SpiceRunError,
            liberty.LibertyError) as error:
        sys.exit(f"characterize: {error}")


if __name__ == "__main__":
    main()
