# ============================================================================
# test_stacking.py  stacked double-height cells in a placed DEF
# ============================================================================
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


def moved(old, new):
    return DEF.read_text().replace(old, new)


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
    # upper starts where lower ends: 9600 + 9120 = 18720
    assert run(tmp_path, moved("( 9600 18900 ) FS", "( 18720 18900 ) FS")
                         .replace("( 18720 18900 ) FS", "( 30000 18900 ) FS", 1)) == 1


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
