# ============================================================================
# build.py  one flat GDS per cell, run by klayout -zz -r
# ============================================================================
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

import klayout.db as db  # noqa: E402

from poshcells import library  # noqa: E402


def fail(message):
    # KLayout drops the text of a SystemExit, so it is written here
    sys.stderr.write(f"build: {message}\n")
    raise SystemExit(1)


def build(cell_name, out_path, values=None, top_name=None):
    library.register()
    layout = db.Layout()
    layout.dbu = 0.001
    layout.technology_name = "sg13g2"
    variant = layout.create_cell(cell_name, library.NAME, values or {})
    if variant is None:
        fail(f"{cell_name} is not a cell of the {library.NAME} library")
    if library.ERRORS:
        fail(f"{cell_name} failed: {library.ERRORS[0]}")
    top = layout.create_cell(cell_name)
    top.insert(db.CellInstArray(variant.cell_index(), db.Trans()))
    top.flatten(True)
    for cell in list(layout.each_cell()):
        if cell.cell_index() != top.cell_index():
            layout.delete_cell(cell.cell_index())
    top.name = top_name or cell_name
    Path(out_path).parent.mkdir(parents=True, exist_ok=True)
    layout.write(str(out_path))


if __name__ == "__main__":
    namespace = globals()
    cell_name, out_path = namespace.get("cell"), namespace.get("out")
    if not cell_name or not out_path:
        fail("give -rd cell=NAME -rd out=PATH")
    try:
        build(cell_name, out_path)
    except SystemExit:
        raise
    except Exception as error:
        fail(f"{cell_name}: {error}")
