# ============================================================================
# footprint.py  cell area rows judged on the LEF footprint
# ============================================================================
import argparse
import re
import sys
import tomllib
from pathlib import Path

SIZE = re.compile(r"^\s*SIZE\s+([0-9.]+)\s+BY\s+([0-9.]+)\s*;\s*$", re.M)


class FootprintError(Exception):
    pass


def lef_area(path):
    try:
        text = Path(path).read_text()
    except FileNotFoundError:
        raise FootprintError(f"{path} is missing") from None
    sizes = SIZE.findall(text)
    if len(sizes) != 1:
        raise FootprintError(f"{path} has {len(sizes)} SIZE lines, not one")
    width, height = (float(value) for value in sizes[0])
    return width * height


def area_rows(limits_path):
    try:
        limits = tomllib.loads(Path(limits_path).read_text())
    except FileNotFoundError:
        raise FootprintError(f"{limits_path} is missing") from None
    except tomllib.TOMLDecodeError as error:
        raise FootprintError(f"{limits_path} cannot be read: {error}") from None
    rows = []
    for row in limits.get("spec", []):
        figure = row.get("figure", "")
        if figure.endswith(".area_um2") and not row.get("stretch"):
            rows.append((row["name"], figure.rsplit(".", 1)[0], row.get("min"), row.get("max")))
    if not rows:
        raise FootprintError(f"{limits_path} has no binding area row")
    return rows


def judge(limits_path, lef_folder, cells):
    """One line per area row of a listed cell; True when every one holds."""
    results, held = [], True
    for name, cell, least, most in area_rows(limits_path):
        if cell not in cells:
            continue
        area = lef_area(Path(lef_folder) / f"{cell}.lef")
        ok = (least is None or area >= least - 1e-9) and (most is None or area <= most + 1e-9)
        held &= ok
        bound = " ".join(part for part in (f"min {least}" if least is not None else "",
                                           f"max {most}" if most is not None else "") if part)
        results.append(f"{'PASS' if ok else 'FAIL'}  {name}  {cell}  {area:.4f} um2 ({bound})")
    if not results:
        raise FootprintError("no area row names a listed cell")
    return held, results


def main(argv=None):
    parser = argparse.ArgumentParser(prog="footprint")
    parser.add_argument("limits")
    parser.add_argument("lef_folder")
    parser.add_argument("cells", nargs="+")
    args = parser.parse_args(argv)
    try:
        held, results = judge(args.limits, args.lef_folder, args.cells)
    except FootprintError as error:
        print(f"footprint: {error}", file=sys.stderr)
        return 1
    print("\n".join(results))
    return 0 if held else 1


if __name__ == "__main__":
    sys.exit(main())
