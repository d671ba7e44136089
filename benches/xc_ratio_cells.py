# ============================================================================
# xc_ratio_cells.py  ratio-study variants of pos_lsup_xc_1, run by klayout -zz -r
# ============================================================================
import json
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from poshcells import tech  # noqa: E402
from poshcells.build import fail  # noqa: E402
from poshcells.ranges import draw_xc_variant  # noqa: E402


def main(out, variants):
    kit = tech.current()
    folder = Path(out)
    folder.mkdir(parents=True, exist_ok=True)
    try:
        listing = json.loads(Path(variants).read_text())
    except (OSError, ValueError) as error:
        fail(f"cannot read the variant list {variants}: {error}")

    for name, values in listing.items():
        draw_xc_variant(kit, folder, name, values)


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
