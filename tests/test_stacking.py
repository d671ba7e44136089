# ============================================================================
# test_stacking.py  stacked double-height cells in a placed DEF
# ============================================================================
import re
from pathlib import Path

import pytest

from poshcells import stacking

CASES = Path(__file__).parent / "cases"
LEF = CASES / "stacking.lef"
DEF = CASES / "stacking.def"


def run(tmp_path, text, *extra):
    path = tmp_path / "block.def"
    path.write_text(text)
    return stacking.main([str(path), str(LEF), *extra])


def moved(old, new, text=None):
    text = text or DEF.read_text()
    assert old in text
    return text.replace(old, new)


def doubled():
    """stacking.def at 2000 database units per micron, every coordinate twice as large."""
    text = moved("UNITS DISTANCE MICRONS 1000 ;", "UNITS DISTANCE MICRONS 2000 ;")
    return re.sub(r"\( (\d+) (\d+) \)", lambda point: f"( {2 * int(point[1])} {2 * int(point[2])} )", text)


def stacked(path):
    return sorted((lower[0], upper[0]) for lower, upper in stacking.vertical_junctions(path, [LEF]))


# ----------------------------------------------------------------------------
# Junctions
# ----------------------------------------------------------------------------

def test_two_shifters_stacked(capsys):
    assert stacking.main([str(DEF), str(LEF)]) == 0
    out = capsys.readouterr().out
    assert "1  pos_lsup_xc_1 under pos_lsup_xc_1" in out
    assert "1  pos_fill_dh under pos_fill_dh" in out
    assert "pos_fill_dh under pos_lsup" not in out


def test_upper_listed_first(tmp_path):
    text = DEF.read_text()
    low = "    - u_low pos_lsup_xc_1 + PLACED ( 9600 11340 ) N ;\n"
    assert run(tmp_path, text.replace(low, "").replace("END COMPONENTS", low + "END COMPONENTS")) == 0


def test_one_row_pair_apart(tmp_path):
    assert run(tmp_path, moved("( 9600 18900 ) FS", "( 9600 26460 ) N")) == 1


def test_one_kit_row_apart(tmp_path):
    assert run(tmp_path, moved("( 9600 18900 ) FS", "( 9600 22680 ) FS")) == 1


def test_corner_touch_is_no_junction(tmp_path):
    # upper starts where lower ends: 9600 + 9120 = 18720, with the tap moved off that place
    text = moved("+ FIRM ( 18720 18900 )", "+ FIRM ( 30000 18900 )")
    assert run(tmp_path, text.replace("( 9600 18900 ) FS", "( 18720 18900 ) FS")) == 1


def test_overlap_of_one_unit(tmp_path):
    # upper to the right of lower, then lower to the right of upper
    assert run(tmp_path, moved("( 9600 18900 ) FS", "( 18719 18900 ) FS")) == 0
    assert run(tmp_path, moved("( 9600 11340 ) N", "( 18719 11340 ) N")) == 0
    assert run(tmp_path, moved("( 9600 11340 ) N", "( 18720 11340 ) N")) == 1


def test_kit_cell_is_not_double_height(tmp_path):
    # the inverter's top edge meets u_low's bottom edge
    path = tmp_path / "block.def"
    path.write_text(moved("( 20160 11340 ) N", "( 9600 7560 ) N"))
    names = {cell[0] for pair in stacking.vertical_junctions(path, [LEF]) for cell in pair}
    assert names == {"u_low", "u_high", "FILLER_DH_0", "TAP_0"}


def test_other_cells_wanted(tmp_path):
    assert run(tmp_path, moved("( 9600 18900 ) FS", "( 9600 26460 ) N"), "--cells", "pos_fill_dh") == 0


# ----------------------------------------------------------------------------
# Database units
# ----------------------------------------------------------------------------

# The DEF is written in the test, because the repository ignores *.def files.
def test_2000_units_stack_as_1000(tmp_path, capsys):
    path = tmp_path / "block.def"
    path.write_text(doubled())
    assert "- u_high pos_lsup_xc_1 + PLACED ( 19200 37800 ) FS ;" in path.read_text()
    assert stacked(path) == stacked(DEF) == [("FILLER_DH_0", "TAP_0"), ("u_low", "u_high")]

    assert stacking.main([str(DEF), str(LEF)]) == 0
    at_1000 = capsys.readouterr().out
    assert stacking.main([str(path), str(LEF)]) == 0
    assert capsys.readouterr().out == at_1000


# Each DEF read at the other scale: a stack at 1000 units is 3.78 um apart at 2000,
# and a stack at 2000 units is 15.12 um apart at 1000.
@pytest.mark.parametrize("scale", ["1000_read_at_2000", "2000_read_at_1000"])
def test_other_scale_is_no_stack(tmp_path, scale):
    if scale == "1000_read_at_2000":
        text = moved("MICRONS 1000 ;", "MICRONS 2000 ;")
    else:
        text = moved("MICRONS 2000 ;", "MICRONS 1000 ;", doubled())
    path = tmp_path / "block.def"
    path.write_text(text)
    assert stacking.vertical_junctions(path, [LEF]) == []
    assert stacking.main([str(path), str(LEF)]) == 1


def test_one_kit_row_apart_at_2000_units(tmp_path):
    # 3.78 um above u_low, where a kit-height row would start
    assert run(tmp_path, moved("( 19200 37800 ) FS", "( 19200 30240 ) FS", doubled())) == 1


@pytest.mark.parametrize("x, status", [(37439, 0), (37440, 1)])
def test_overlap_of_one_unit_at_2000_units(tmp_path, x, status):
    # u_low spans x 19200 to 19200 + 18240 = 37440, and the tap is moved off u_high's place
    text = moved("+ FIRM ( 37440 37800 )", "+ FIRM ( 60000 37800 )", doubled())
    assert run(tmp_path, text.replace("( 19200 37800 ) FS", f"( {x} 37800 ) FS")) == status


# ----------------------------------------------------------------------------
# Inputs that cannot be read
# ----------------------------------------------------------------------------

def test_missing_def(tmp_path):
    assert stacking.main([str(tmp_path / "none.def"), str(LEF)]) == 2


def test_missing_lef(tmp_path):
    assert stacking.main([str(DEF), str(tmp_path / "none.lef")]) == 2


def test_garbled_component(tmp_path):
    assert run(tmp_path, moved("- u_inv sg13g2_inv_1", "u_inv")) == 2


def test_unplaced_component(tmp_path, capsys):
    assert run(tmp_path, moved("+ PLACED ( 20160 11340 ) N", "+ UNPLACED")) == 2
    assert "component u_inv is not placed" in capsys.readouterr().err


def test_count_disagrees(tmp_path):
    assert run(tmp_path, moved("COMPONENTS 5 ;", "COMPONENTS 6 ;")) == 2


@pytest.mark.parametrize("units", ["", "UNITS DISTANCE MICRONS 1OOO ;\n", "UNITS DISTANCE MICRONS ;\n"])
def test_no_units(tmp_path, capsys, units):
    assert run(tmp_path, moved("UNITS DISTANCE MICRONS 1000 ;\n", units)) == 2
    assert "has no UNITS or COMPONENTS section" in capsys.readouterr().err


def test_zero_units(tmp_path, capsys):
    assert run(tmp_path, moved("UNITS DISTANCE MICRONS 1000 ;\n", "UNITS DISTANCE MICRONS 0 ;\n")) == 2
    assert "gives 0 database units per micron" in capsys.readouterr().err


def test_no_components_section(tmp_path):
    assert run(tmp_path, moved("END COMPONENTS", "")) == 2


def test_unknown_master(tmp_path):
    assert run(tmp_path, moved("sg13g2_inv_1 +", "sg13g2_inv_2 +")) == 2


def test_garbled_size(tmp_path):
    lef = tmp_path / "garbled.lef"
    lef.write_text(LEF.read_text().replace("SIZE 0.960 BY 7.560 ;", "SIZE 0.960 7.560 ;"))
    assert stacking.main([str(DEF), str(lef)]) == 2


def test_macro_without_size(tmp_path):
    lef = tmp_path / "nosize.lef"
    lef.write_text(LEF.read_text().replace("  SIZE 1.440 BY 3.780 ;\n", ""))
    assert stacking.main([str(DEF), str(lef)]) == 2
