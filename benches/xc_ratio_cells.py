# ============================================================================
# xc_ratio_cells.py  ratio-study variants of pos_lsup_xc_1, run by klayout -zz -r
# ============================================================================
import json
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from poshcells import lef, library, tech  # noqa: E402
from poshcells.build import build, fail  # noqa: E402
from poshcells.cells import table, xc  # noqa: E402

CELL = "pos_lsup_xc_1"


def main(out, variants):
    kit = tech.current()
    folder = Path(out)
    folder.mkdir(parents=True, exist_ok=True)
    try:
        listing = json.loads(Path(variants).read_text())
    except (OSError, ValueError) as error:
        fail(f"cannot read the variant list {variants}: {error}")

    # layout, schematic and LEF of each variant
    for name, values in listing.items():
        build(CELL, folder / f"{name}.gds", values, top_name=name)
        sizes = library.xc_sizes(values, kit.grid)
        (folder / f"{name}.spice").write_text(xc.schematic(kit, name, sizes))

        # a size variant keeps the cell's pin domains
        table.DOMAINS[name] = table.DOMAINS[CELL]
        lef.write_lef(folder / f"{name}.gds", folder / f"{name}.spice", folder / f"{name}.lef")


if __name__ == "__main__":
    out, variants = globals().get("out"), globals().get("variants")
    if not out or not variants:
        fail("give -rd out=FOLDER -rd variants=JSON")
    try:
        main(out, variants)
    except SystemExit:
        raise
    except Exception as error:
        fail(f"{type(error).__name__}: {error}")
