# ============================================================================
# pcell_probe.py  PCell shapes as JSON, run by klayout -zz -r
# ============================================================================
import json
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

import klayout.db as db  # noqa: E402

from poshcells import library  # noqa: E402

USAGE = ("give -rd cell=NAME -rd params=JSON -rd out=PATH, "
         "or -rd cases=PATH -rd out=PATH")


def fail(message):
    # KLayout drops the text of SystemExit and exits 0, so the message goes to stderr
    sys.stderr.write(f"pcell_probe: {message}\n")
    sys.stderr.flush()
    raise SystemExit(2)


def read_params(text, where):
    try:
        values = json.loads(text)
    except json.JSONDecodeError as error:
        fail(f"{where} is not JSON: {error}")
    if not isinstance(values, dict):
        fail(f"{where} must be a JSON object of parameter names and strings")
    for name, value in values.items():
        if not isinstance(value, str):
            fail(f"{where}: parameter {name} = {value!r} must be a string")
    return values


def boxes(region, dbu):
    return sorted([round(edge * dbu, 6) for edge in (box.left, box.bottom, box.right, box.top)]
                  for box in (polygon.bbox() for polygon in region.each()))


def probe(cell_name, values):
    """Draw one variant and report its merged shapes in microns."""
    library.register()
    before = len(library.ERRORS)
    layout = db.Layout()
    layout.dbu = 0.001
    layout.technology_name = "sg13g2"
    report = {"cell": cell_name, "params": values, "exception": None, "layers": {}, "texts": {}, "gates": []}
    try:
        cell = layout.create_cell(cell_name, library.NAME, values)
    except Exception as error:
        cell = None
        report["exception"] = str(error).splitlines()[0]
    report["found"] = cell is not None
    report["errors"] = library.ERRORS[before:]
    if cell is None:
        return report

    # shapes per layer
    regions = {}
    for index in layout.layer_indexes():
        info = layout.get_info(index)
        key = f"{info.layer}/{info.datatype}"
        region = db.Region(cell.begin_shapes_rec(index)).merged()
        if not region.is_empty():
            regions[key] = region
            report["layers"][key] = boxes(region, layout.dbu)
        texts = [[shape.text_string, round(shape.text_pos.x * layout.dbu, 6), round(shape.text_pos.y * layout.dbu, 6)]
                 for shape in cell.shapes(index).each() if shape.is_text()]
        if texts:
            report["texts"][key] = sorted(texts)

    # gates
    if "1/0" in regions and "5/0" in regions:
        report["gates"] = boxes(regions["1/0"] & regions["5/0"], layout.dbu)
    report["pin_contacts"] = pin_contacts(layout, cell, regions)
    return report


def pin_contacts(layout, cell, regions):
    """Contacts on P+ and N+ diffusion under the Metal1 piece of each Metal1 label."""
    metal, cont = regions.get("8/0", db.Region()), regions.get("6/0", db.Region())
    diffusion = regions.get("1/0", db.Region()) - regions.get("5/0", db.Region())
    plus_p = diffusion & regions.get("14/0", db.Region())
    plus_n = diffusion - regions.get("14/0", db.Region())
    found = {}
    index = layout.find_layer(8, 25)
    if index is None:
        return found
    for shape in cell.shapes(index).each():
        if not shape.is_text():
            continue
        point = db.Point(shape.text_pos.x, shape.text_pos.y)
        pieces = [piece for piece in metal.each() if piece.inside(point)]
        under = cont.interacting(db.Region(pieces)) if pieces else db.Region()
        found[shape.text_string] = {"p": under.interacting(plus_p).count(), "n": under.interacting(plus_n).count()}
    return found


def main(namespace):
    out = namespace.get("out")
    if not out:
        fail(USAGE)
    if namespace.get("cases"):
        path = Path(namespace["cases"])
        if not path.is_file():
            fail(f"case file {path} is missing")
        try:
            cases = json.loads(path.read_text())
        except json.JSONDecodeError as error:
            fail(f"case file {path} is not JSON: {error}")
        if not isinstance(cases, dict):
            fail(f"case file {path} must map case names to {{\"cell\": ..., \"params\": ...}}")
        reports = {}
        for name, case in cases.items():
            if not isinstance(case, dict) or "cell" not in case:
                fail(f"case {name} in {path} gives no cell")
            values = read_params(json.dumps(case.get("params", {})), f"params of case {name}")
            reports[name] = probe(case["cell"], values)
        Path(out).write_text(json.dumps(reports, indent=1))
        return
    if not namespace.get("cell"):
        fail(USAGE)
    values = read_params(namespace.get("params") or "{}", "params")
    Path(out).write_text(json.dumps(probe(namespace["cell"], values), indent=1))


if __name__ == "__main__":
    main(globals())
