# ============================================================================
# ranges.py  pos_lsup_xc_1 size variants, run by klayout -zz -r
# ============================================================================
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from poshcells import lef, library, tech  # noqa: E402
from poshcells.build import build, fail  # noqa: E402
from poshcells.cells import table, xc  # noqa: E402

CELL = "pos_lsup_xc_1"

# variant          parameters
VARIANTS = {
    "default":              {},
    "pdw_least":            {"pull_down_w": "0.3u"},
    "pdw_most":             {"pull_down_w": "1.035u"},
    "fingers_least":        {"pull_down_fingers": "1"},
    "fingers_2":            {"pull_down_fingers": "2"},
    "puw_most":             {"pull_up_w": "0.37u"},
    "pul_least":            {"pull_up_l": "0.4u"},
    "pul_most":             {"pull_up_l": "2u"},

    # failing values of the repair issue
    "pul_0p56":             {"pull_up_l": "0.56u"},
    "pul_0p805":            {"pull_up_l": "0.805u"},
    "pdw_0p5":              {"pull_down_w": "0.5u"},
    "puw_0p335":            {"pull_up_w": "0.335u"},

    # odd grid steps
    "pdw_0p305":            {"pull_down_w": "0.305u"},
    "puw_0p305":            {"pull_up_w": "0.305u"},
    "pul_0p455":            {"pull_up_l": "0.455u"},

    # corners of the ranges
    "pdw_least_puw_most":   {"pull_down_w": "0.3u", "pull_up_w": "0.39u"},
    "pdw_most_fingers_1":   {"pull_down_w": "1.035u", "pull_down_fingers": "1"},
    "pdw_most_pul_most":    {"pull_down_w": "1.035u", "pull_up_l": "2u"},
    "least_all":            {"pull_down_w": "0.3u", "pull_down_fingers": "1", "pull_up_l": "0.4u"},
    "puw_most_pul_most":    {"pull_up_w": "0.37u", "pull_up_l": "2u"},
    "puw_most_fingers_1":   {"pull_up_w": "0.37u", "pull_down_fingers": "1", "pull_up_l": "0.4u"},
}


def main(out):
    kit = tech.current()
    folder = Path(out)
    folder.mkdir(parents=True, exist_ok=True)
    for variant, values in VARIANTS.items():
        name = f"{CELL}_{variant}"
        build(CELL, folder / f"{name}.gds", values, top_name=name)
        sizes = library.xc_sizes(values, kit.grid)
        (folder / f"{name}.spice").write_text(xc.schematic(kit, name, sizes))

        # a size variant keeps the cell's pin domains
        table.DOMAINS[name] = table.DOMAINS[CELL]
        lef.write_lef(folder / f"{name}.gds", folder / f"{name}.spice", folder / f"{name}.lef")
    (folder / "cells.txt").write_text("\n".join(f"{CELL}_{variant}" for variant in VARIANTS) + "\n")


if __name__ == "__main__":
    out = globals().get("out")
    if not out:
        fail("give -rd out=FOLDER")
    try:
        main(out)
    except SystemExit:
        raise
    except Exception as error:
        fail(f"{type(error).__name__}: {error}")
