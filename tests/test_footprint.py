# ============================================================================
# test_footprint.py  area rows on the LEF footprint
# ============================================================================
from pathlib import Path

import pytest

from poshcells.footprint import FootprintError, judge, lef_area

ROOT = Path(__file__).resolve().parent.parent

LIMITS = """
[[spec]]
name   = "big_area"
figure = "cell_big.area_um2"
max    = 75.6

[[spec]]
name   = "small_area"
figure = "cell_small.area_um2"
min    = 7.0
max    = 10.0

[[spec]]
name    = "big_area_stretch"
figure  = "cell_big.area_um2"
max     = 58.1
stretch = true
"""


def lef(width, height=7.56):
    return f"MACRO cell\n  CLASS CORE ;\n  SIZE {width:.3f} BY {height:.3f} ;\nEND cell\n"


@pytest.fixture
def library(tmp_path):
    (tmp_path / "limits.toml").write_text(LIMITS)
    folder = tmp_path / "lef"
    folder.mkdir()
    return tmp_path / "limits.toml", folder


def test_at_the_bound(library):
    limits, folder = library
    (folder / "cell_big.lef").write_text(lef(10.0))
    held, lines = judge(limits, folder, ["cell_big"])
    assert held and lines[0].startswith("PASS  big_area")


def test_one_site_past_the_bound(library):
    limits, folder = library
    (folder / "cell_big.lef").write_text(lef(10.08))
    held, lines = judge(limits, folder, ["cell_big"])
    assert not held and lines[0].startswith("FAIL  big_area")


@pytest.mark.parametrize("width, held", [(0.96, True), (0.90, False), (1.44, False)])
def test_both_bounds(library, width, held):
    limits, folder = library
    (folder / "cell_small.lef").write_text(lef(width))
    assert judge(limits, folder, ["cell_small"])[0] is held


def test_stretch_row_is_not_binding(library):
    limits, folder = library
    (folder / "cell_big.lef").write_text(lef(9.6))
    held, lines = judge(limits, folder, ["cell_big"])
    assert held and len(lines) == 1


def test_missing_lef_fails(library):
    limits, folder = library
    with pytest.raises(FootprintError, match="missing"):
        judge(limits, folder, ["cell_big"])


@pytest.mark.parametrize("text", ["MACRO cell\nEND cell\n", "  SIZE 9.6 7.56 ;\n", lef(9.6) + lef(9.6)])
def test_garbled_size_fails(tmp_path, text):
    path = tmp_path / "cell.lef"
    path.write_text(text)
    with pytest.raises(FootprintError, match="SIZE"):
        lef_area(path)


def test_garbled_limits_fail(tmp_path):
    path = tmp_path / "limits.toml"
    path.write_text("[[spec]\nname =")
    with pytest.raises(FootprintError, match="cannot be read"):
        judge(path, tmp_path, ["cell_big"])


def test_no_row_for_the_cells_fails(library):
    limits, folder = library
    with pytest.raises(FootprintError, match="no area row"):
        judge(limits, folder, ["cell_other"])


def test_library_footprints():
    held, lines = judge(ROOT / "signoff/poshcells.limits.toml", ROOT / "lef", ["pos_lsup_xc_1"])
    assert held, lines
