#!/usr/bin/env python3
# ============================================================================
# levelup_kit.py  shifter bench on xc and the kit's LevelUp
# ============================================================================
import os
import re
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
if str(ROOT) not in sys.path:
    sys.path.insert(0, str(ROOT))

from poshcells.characterize import corners, ngspice  # noqa: E402

LIMITS = ROOT / "signoff" / "poshcells.limits.toml"
BENCH = ROOT / "benches" / "xc_tran.sp"
BUILD = ROOT / "build" / "levelup"
KIT_NETLIST = "ihp-sg13g2/libs.ref/sg13g2_io/spice/sg13g2_io.spi"
KIT_LAYOUT = "ihp-sg13g2/libs.ref/sg13g2_io/gds/sg13g2_io.gds"
KIT_CELL = "sg13g2_LevelUp"

# layer     GDS number
DEVICE_LAYERS = {
    "Activ":    (1, 0),
    "GatPoly":  (5, 0),
    "Metal1":   (8, 0),
}
INSTANCE = re.compile(r"^Xdut\s+a\s+x\s+vdd\s+vddh\s+0\s+pos_lsup_xc_1[ \t]*$", re.MULTILINE | re.IGNORECASE)
FIGURES = ["tplh_ps", "tphl_ps", "tp_ps", "trise_ps", "tfall_ps", "voh_v", "vol_v", "swing_pct",
           "pavg_uw", "pdp_fj", "ecycle_fj", "istat_a0_na", "istat_a1_na", "istat_na"]
WORKERS = min(4, os.cpu_count() or 1)

# cell              netlist                                         instance
CELLS = {
    "pos_lsup_xc_1":  ("build/extracted/pos_lsup_xc_1.spice",       "Xdut a x vdd vddh 0 pos_lsup_xc_1"),
    "sg13g2_LevelUp": (None,                                        "Xdut vdd vddh 0 a x sg13g2_LevelUp"),
}

# column        figure        heading
COLUMNS = [
    ("tplh_ps",   "tplh (ps)"),
    ("tphl_ps",   "tphl (ps)"),
    ("tp_ps",     "tp (ps)"),
    ("trise_ps",  "Rise (ps)"),
    ("tfall_ps",  "Fall (ps)"),
    ("pavg_uw",   "Pavg (uW)"),
    ("pdp_fj",    "PDP (fJ)"),
    ("ecycle_fj", "Ecycle (fJ)"),
    ("istat_na",  "Istat (nA)"),
]


class BenchError(Exception):
    pass


def netlist(cell):
    path = CELLS[cell][0]
    if path is None:
        return ngspice.pdk_root() / KIT_NETLIST
    return ROOT / path


def deck(corner, cell, bench):
    """The bench with its cell swapped, under the corner's models as signoff loads them."""
    title, _, body = bench.partition("\n")
    if len(INSTANCE.findall(body)) != 1:
        raise BenchError("the bench must instantiate pos_lsup_xc_1 exactly once as Xdut a x vdd vddh 0")
    path = netlist(cell)
    if not path.is_file():
        raise BenchError(f"no netlist {path} for {cell}")
    body = INSTANCE.sub(CELLS[cell][1], body)
    return "\n".join([
        title,
        ngspice.header(corner, options=None),
        f".param vdd = {corner.vdd:g}",
        f".param vddh = {corner.supply('vddh'):g}",
        f'.include "{path}"',
        body,
    ])


def kit_area():
    """Width and height in um of the kit cell's Activ, GatPoly and Metal1, which sit inside the IO pad."""
    import klayout.db as db

    layout = db.Layout()
    path = ngspice.pdk_root() / KIT_LAYOUT
    if not path.is_file():
        raise BenchError(f"no kit layout {path}")
    layout.read(str(path))
    cell = layout.cell(KIT_CELL)
    if cell is None:
        raise BenchError(f"{path} holds no {KIT_CELL}")
    box = db.Box()
    for name, (number, datatype) in DEVICE_LAYERS.items():
        index = layout.find_layer(number, datatype)
        if index is None:
            raise BenchError(f"{path} has no {name} layer")
        box += cell.bbox_per_layer(index)
    if box.empty():
        raise BenchError(f"{KIT_CELL} has no shapes on {', '.join(DEVICE_LAYERS)}")
    return box.width() * layout.dbu, box.height() * layout.dbu


def run(job):
    corner, cell, bench = job
    folder = BUILD / corner.name / cell
    return ngspice.run(deck(corner, cell, bench), folder, FIGURES)


def table(results):
    heading = ["Corner", "Cell"] + [title for _, title in COLUMNS]
    rows = [[corner, cell] + [f"{figures[name]:.3g}" if name == "istat_na" else f"{figures[name]:.0f}"
                              for name, _ in COLUMNS]
            for (corner, cell), figures in results.items()]
    widths = [max(len(row[index]) for row in rows + [heading]) for index in range(len(heading))]
    rule = "  ".join("=" * width for width in widths)
    lines = [rule, line(heading, widths), rule] + [line(row, widths) for row in rows] + [rule]
    return "\n".join(lines)


def line(texts, widths):
    return "  ".join(text.ljust(width) for text, width in zip(texts, widths)).rstrip()


def main():
    try:
        chosen = corners.read_corners(LIMITS, ROOT)
        bench = BENCH.read_text()
        jobs = [(corner, cell, bench) for corner in chosen for cell in CELLS]
        with ThreadPoolExecutor(WORKERS) as pool:
            found = list(pool.map(run, jobs))
        width, height = kit_area()
    except (BenchError, corners.CornerError, ngspice.SpiceRunError) as error:
        sys.exit(f"levelup_kit: {error}")
    print(table({(corner.name, cell): figures for (corner, cell, _), figures in zip(jobs, found)}))
    print(f"{KIT_CELL}: Activ, GatPoly and Metal1 span {width:.2f} um x {height:.2f} um"
          f" ({width * height:.1f} um2)")


if __name__ == "__main__":
    main()
