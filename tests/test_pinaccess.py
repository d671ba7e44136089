# ============================================================================
# test_pinaccess.py  Via1 access points of LEF signal pins
# ============================================================================
import re
from fractions import Fraction
from pathlib import Path

import pytest

from poshcells import pinaccess, tech, template
from poshcells.pinaccess import PinAccessError

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
KIT_CELLS = ("sg13g2_inv_1", "sg13g2_buf_1", "sg13g2_nand2_1", "sg13g2_dfrbp_1")
GRID = "Metal2 x pitch 0.48 offset 0, Metal1 y pitch 0.42 offset 0"


@pytest.fixture(scope="module")
def rules():
    return pinaccess.load_rules()


def cell(path, name, rules):
    macros = {macro.name: macro for macro in pinaccess.read_lef(path)}
    return pinaccess.CellResult(name, str(path), pinaccess.access_points(macros[name], rules))


def counts(path, name, rules):
    return cell(path, name, rules).counts


def library_lefs():
    return sorted(ROOT.glob("lef/pos_*.lef"))


# ----------------------------------------------------------------------------
# Rules and grid
# ----------------------------------------------------------------------------

def test_rules_come_from_the_kit(rules):
    kit = tech.current()
    assert 2 * rules.cut == round(kit.rule("V1_a") * 1000)
    assert rules.m1_side == round(kit.rule("V1_c") * 1000)
    assert rules.m1_end == round(kit.rule("V1_c1") * 1000)
    assert rules.m2_side == round(kit.rule("Mn_c") * 1000)
    assert rules.m2_space == round(kit.rule("Mn_b") * 1000)
    assert rules.via_space == round(kit.rule("V1_b") * 1000)
    assert rules.m2_end == rules.m1_end


def test_grid_is_the_technology_lef_and_the_template(rules):
    assert rules.grid.describe() == GRID
    assert rules.grid.x_pitch == round(template.M2_PITCH * 1000)
    assert rules.grid.y_pitch == round(template.M1_PITCH * 1000)


def test_grid_disagreeing_with_the_template(monkeypatch):
    monkeypatch.setattr(template, "M1_PITCH", 0.48)
    with pytest.raises(PinAccessError, match="template draws pins on .* Metal1 y pitch 0.48"):
        pinaccess.load_rules()


@pytest.mark.parametrize("first, second, expected", [
    ((0, 0, 100, 100), (130, 0, 200, 100), 30),
    ((0, 0, 100, 100), (0, 140, 100, 200), 40),
    ((0, 0, 100, 100), (130, 140, 200, 200), 50),
    ((0, 0, 100, 100), (100, 0, 200, 100), 0),
    ((0, 0, 100, 100), (50, 50, 200, 200), 0),
])
def test_gap_in_both_orders(first, second, expected):
    assert pinaccess.gap(first, second) == pytest.approx(expected)
    assert pinaccess.gap(second, first) == pytest.approx(expected)


def test_grid_points_include_both_edges(rules):
    points = pinaccess.grid_points((480, 420, 960, 840), rules.grid)
    assert points == [(480, 420), (480, 840), (960, 420), (960, 840)]
    assert pinaccess.grid_points((481, 421, 959, 839), rules.grid) == []


def test_grid_points_with_offset():
    grid = pinaccess.Grid("Metal2", 480, 240, "Metal1", 420, 210)
    assert pinaccess.grid_points((0, 0, 800, 700), grid) == [(240, 210), (240, 630), (720, 210), (720, 630)]


# ----------------------------------------------------------------------------
# One Via1 on a pin
# ----------------------------------------------------------------------------

# The Metal1 around a Via1 is 0.19 + 2 x 0.01 = 0.21 across and 0.19 + 2 x 0.05 = 0.29 along its endcaps.
@pytest.mark.parametrize("pin, expected", [
    ("WIDE", 1),        # 0.21 x 0.29 centred on (0.48, 0.84)
    ("NARROW", 0),      # 0.205 wide
    ("SHORT", 0),       # 0.285 long
    ("ACROSS", 1),      # 0.29 x 0.21, endcaps on x
    ("TWO", 2),         # 0.21 x 0.71 over y 2.10 and 2.52, no USE
    ("ALMOST", 1),      # 0.705 long
    ("SPLIT", 2),       # as TWO, in two rectangles meeting at y 2.10
])
def test_via_fit(rules, pin, expected):
    assert counts(CASES / "pinaccess_fit.lef", "pa_fit", rules)[pin] == expected


def test_exactly_two_points(rules):
    points = cell(CASES / "pinaccess_fit.lef", "pa_fit", rules).points
    assert points["TWO"] == [(480, 2100), (480, 2520)]
    assert points["SPLIT"] == [(2400, 2100), (2400, 2520)]


def test_supply_pins_are_not_counted(rules):
    assert "VDD" not in counts(CASES / "pinaccess_fit.lef", "pa_fit", rules)
    assert "VSS" not in counts(CASES / "pinaccess_fit.lef", "pa_fit", rules)


# ----------------------------------------------------------------------------
# Metal2 landings of two pins
# ----------------------------------------------------------------------------

def test_clash_drops_both_pins(rules):
    # P on y 0.84 at x 0.48, 0.96 and 1.44; Q on y 1.26 at x 0.48 and 0.96. Landings on
    # one track are 0.42 - 0.29 = 0.13 apart, under 0.21, so only P at x 1.44 is left.
    result = cell(CASES / "pinaccess_clash.lef", "pa_clash", rules)
    assert result.points == {"P": [(1440, 840)], "Q": []}
    assert result.misses == [("P", 1), ("Q", 0)]


def test_clash_one_track_further(rules):
    # Q on y 1.68 is the nearest place on this grid: the landings are 0.84 - 0.29 = 0.55 apart.
    assert counts(CASES / "pinaccess_clash.lef", "pa_apart", rules) == {"P": 3, "Q": 2}


def test_landings_on_neighbouring_tracks(rules):
    # Landings along the vertical Metal2 tracks are 0.48 - 0.20 = 0.28 apart.
    assert counts(CASES / "pinaccess_clash.lef", "pa_side_by_side", rules) == {"R": 2, "S": 2}


# ----------------------------------------------------------------------------
# Obstructions
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("pin, expected", [
    ("A", 2),       # OBS Metal2 0.21 right of the landings
    ("B", 0),       # OBS Metal2 0.205 right of the landings
    ("C", 1),       # OBS Metal2 over the upper landing only
    ("D", 2),       # OBS Via1 0.22 right of the lower cut
    ("E", 1),       # OBS Via1 0.215 right of the lower cut
    ("F", 1),       # Metal2 of pin G 0.205 right of the upper landing
    ("G", 2),       # its own Metal2 over its upper landing
])
def test_obstructions(rules, pin, expected):
    assert counts(CASES / "pinaccess_obstruction.lef", "pa_obstruction", rules)[pin] == expected


# A, B and OWN each span y 0.695 to 1.405 on one track, so y = 0.84 and 1.26 fit. The
# Via1 of N and M lies beside the lower cut only, as the upper cut is 0.23 higher still.
# N and M sit between tracks (x 0.885 and 2.33) and have no points of their own.
@pytest.mark.parametrize("pin, expected", [
    ("A",   [(480, 1260)]),                 # Via1 of pin N 0.215 right of the lower cut
    ("B",   [(1920, 840), (1920, 1260)]),   # Via1 of pin M 0.22 right of the lower cut
    ("OWN", [(3360, 840), (3360, 1260)]),   # its own Via1 over the lower cut
    ("N",   []),
    ("M",   []),
], ids=["A", "B", "OWN", "N", "M"])
def test_via1_of_other_pins(rules, pin, expected):
    assert cell(CASES / "pinaccess_neighbour_via.lef", "pa_neighbour_via", rules).points[pin] == expected


# ----------------------------------------------------------------------------
# Target
# ----------------------------------------------------------------------------

def test_at_target(rules):
    result = cell(CASES / "pinaccess_target.lef", "pa_at_target", rules)
    assert result.share == Fraction(18, 20)
    assert result.misses == [("P19", 1), ("P20", 1)]
    assert result.verdict == "met"


def test_just_under_target(rules):
    result = cell(CASES / "pinaccess_target.lef", "pa_under_target", rules)
    assert result.share == Fraction(17, 19)
    assert result.misses == [("P18", 1), ("P19", 1)]
    assert result.verdict == "missed"
    assert pinaccess.row(result)[3] == "17 of 19, 89.4%"


def test_no_signal_pins(rules):
    result = cell(CASES / "pinaccess_target.lef", "pa_supply_only", rules)
    assert result.share is None
    assert result.verdict == "no signal pins"
    assert pinaccess.row(result) == ["pa_supply_only", "0", "none", "none", "none", "no signal pins"]


@pytest.mark.parametrize("name", ["pa_counts", "pa_counts_reversed"])
def test_counts_in_both_orders(rules, name):
    result = cell(CASES / "pinaccess_target.lef", name, rules)
    assert result.counts == {"ONE": 1, "TWO": 2, "THREE": 3}
    assert sorted(result.good) == ["THREE", "TWO"]
    assert result.misses == [("ONE", 1)]


def test_command_fails_under_target(capsys):
    assert pinaccess.main([str(CASES / "pinaccess_target.lef")]) == 1
    captured = capsys.readouterr()
    message = captured.err.strip().splitlines()[-1]
    assert message == "pinaccess: under 90.0% of pins with 2 or more points: pa_under_target, pa_counts, " \
                      "pa_counts_reversed"
    assert re.search(r"^pa_at_target .* met$", captured.out, re.M)
    assert re.search(r"^pa_supply_only .* no signal pins$", captured.out, re.M)


# ----------------------------------------------------------------------------
# Unreadable input
# ----------------------------------------------------------------------------

def test_missing_lef(capsys):
    path = CASES / "pinaccess_absent.lef"
    assert pinaccess.main([str(path)]) == 2
    assert capsys.readouterr().err == f"pinaccess: LEF {path} is missing\n"


def test_garbled_lef(capsys):
    path = CASES / "pinaccess_garbled.lef"
    assert pinaccess.main([str(path)]) == 2
    assert capsys.readouterr().err == f"pinaccess: {path}:19: 'WIRE' inside PIN A of pa_garbled is not read\n"


def edited(tmp_path, old, new, count=1):
    text = (CASES / "pinaccess_fit.lef").read_text()
    assert text.count(old) >= count
    path = tmp_path / "edited.lef"
    path.write_text(text.replace(old, new, count))
    return path


@pytest.mark.parametrize("old, new, message", [
    ("RECT 0.375 0.695 0.585 0.985 ;", "RECT 0.375 0.695 0.585 ;", r":21: RECT of PIN WIDE of pa_fit has 3 numbers"),
    ("RECT 0.375 0.695 0.585 0.985 ;", "RECT 0.375 0.695 0.585 0.985 1.0 ;", r":21: RECT of .* has 5 numbers"),
    ("RECT 0.375 0.695 0.585 0.985 ;", "RECT 0.375 0.695 0.585 0.98x ;", r":21: '0.98x' is not a number"),
    ("RECT 0.375 0.695 0.585 0.985 ;", "RECT 0.375 0.695 0.585 0.9855 ;", r":21: 0.9855 is off the 0.001 um grid"),
    ("RECT 0.375 0.695 0.585 0.985 ;", "RECT 0.375 0.695 0.375 0.985 ;", r":21: RECT of .* has no area"),
    ("      LAYER Metal1 ;\n        RECT 0.375 0.695", "        RECT 0.375 0.695", r"RECT of .* before any LAYER"),
    ("END pa_fit", "", r":9: MACRO pa_fit has no END pa_fit"),
    ("END pa_fit", "END pa_other", r"MACRO pa_fit ends with END pa_other"),
    ("  END WIDE", "", r":16: PIN WIDE of pa_fit has no END WIDE"),
    ("    DIRECTION INPUT ;", "    DIRECTION INPUT", r":17: statement 'DIRECTION INPUT' has no closing ';'"),
    ("  SYMMETRY X Y ;", "  SYMMETRY X Y ;\n  DENSITY 1 ;", r":15: 'DENSITY' inside MACRO pa_fit is not read"),
    ("  ORIGIN 0 0 ;", "  ORIGIN 0.1 0 ;", r"ORIGIN of pa_fit other than 0 0 is not read"),
    ("    USE SIGNAL ;", "    USE CLOCK ;", r"PIN WIDE of pa_fit has USE CLOCK"),
    ("      LAYER Metal1 ;\n        RECT 0.375 0.695", "      LAYER Metal2 ;\n        RECT 0.375 0.695",
     r":16: signal PIN WIDE of pa_fit has no Metal1"),
    ("MACRO pa_fit", "LAYER Metal1 ;\nMACRO pa_fit", r":9: 'LAYER' outside a MACRO is not read"),
    ("END pa_fit", "  OBS\n    LAYER Metal2 ;\n      POLYGON 3.0 3.0 3.2 3.0 3.2 3.2 ;\n  END\nEND pa_fit",
     r"MACRO pa_fit has a shape that is not Manhattan"),
    ("      LAYER Metal1 ;\n        RECT 0.375 0.695", "      PATH 0.1 0.1 0.2 0.1 ;\n      LAYER Metal1 ;\n"
     "        RECT 0.375 0.695", r":20: 'PATH' in PIN WIDE of pa_fit is not read"),
])
def test_broken_lef(tmp_path, old, new, message):
    path = edited(tmp_path, old, new)
    with pytest.raises(PinAccessError, match=message):
        pinaccess.run([path])


def test_lef_without_macro():
    with pytest.raises(PinAccessError, match="poshcells_site.lef holds no MACRO"):
        pinaccess.read_lef(ROOT / "lef" / "poshcells_site.lef")


def test_macro_in_two_files(tmp_path):
    path = edited(tmp_path, "# pinaccess_fit.lef", "# copy")
    with pytest.raises(PinAccessError, match="MACRO pa_fit is also in .*pinaccess_fit.lef"):
        pinaccess.read_macros([CASES / "pinaccess_fit.lef", path])


def test_no_input(capsys):
    with pytest.raises(SystemExit):
        pinaccess.main([])
    assert "give at least one LEF file or --kit cell" in capsys.readouterr().err


# ----------------------------------------------------------------------------
# Library and kit cells
# ----------------------------------------------------------------------------

def test_shifter_pins_by_hand(rules):
    # Pin A is RECT 0.855 1.115 1.065 1.825. Across, 0.96 +/- 0.105 just fits, and along,
    # y +/- 0.145 must lie in 1.115 to 1.825, so y = 1.26 and 1.68. Pin X is RECT 6.135 4.270
    # 6.355 6.670, so x = 6.24 and y from 4.415 to 6.525: 4.62, 5.04, 5.46, 5.88 and 6.30.
    # The nearest OBS Metal2 (x 5.32 to 5.52) is 0.62 from the landings at x 6.14.
    result = cell(ROOT / "lef" / "pos_lsup_xc_1.lef", "pos_lsup_xc_1", rules)
    assert result.points == {
        "A": [(960, 1260), (960, 1680)],
        "X": [(6240, 4620), (6240, 5040), (6240, 5460), (6240, 5880), (6240, 6300)],
    }


def test_library_meets_target(capsys):
    assert library_lefs()
    assert pinaccess.main([str(path) for path in library_lefs()]) == 0
    output = capsys.readouterr().out
    assert output.startswith(f"Access points on the grid {GRID} (technology LEF)\n")
    for path in library_lefs():
        assert re.search(rf"^{path.stem} .* (met|no signal pins)$", output, re.M)


def test_kit_lef_reads_whole():
    kit = tech.current()
    macros = pinaccess.read_lef(kit.kit_root / pinaccess.KIT_LEF)
    assert len(macros) > 50
    assert set(KIT_CELLS) <= {macro.name for macro in macros}


def test_kit_inverter_by_hand(rules):
    # A is RECT 0.31 1.52 0.625 1.85: x = 0.48 and only y = 1.68 fit. Y is RECT 0.855 0.61
    # 1.085 3.175: x = 0.96 and y from 0.755 to 3.03, six points from 0.84 to 2.94.
    kit = tech.current()
    macro = pinaccess.pick(pinaccess.read_lef(kit.kit_root / pinaccess.KIT_LEF), ["sg13g2_inv_1"], "kit")[0]
    assert pinaccess.access_points(macro, rules) == {
        "Y": [(960, 840), (960, 1260), (960, 1680), (960, 2100), (960, 2520), (960, 2940)],
        "A": [(480, 1680)],
    }


def test_kit_cells_are_not_judged(capsys):
    assert pinaccess.main([f"--kit={name}" for name in KIT_CELLS]) == 0
    assert re.search(r"^sg13g2_inv_1 .* missed$", capsys.readouterr().out, re.M)


def test_unknown_kit_cell(capsys):
    assert pinaccess.main(["--kit", "sg13g2_nothing_1"]) == 2
    assert "has no MACRO sg13g2_nothing_1" in capsys.readouterr().err


# ----------------------------------------------------------------------------
# RST tables
# ----------------------------------------------------------------------------

def tables(text):
    return re.findall(r"^\.\. table::.*?\n\n(?:   .*\n)+", text, re.M)


def test_rst_tables_name_the_grid(tmp_path):
    output = tmp_path / "pin_access.rst"
    assert pinaccess.main([str(CASES / "pinaccess_fit.lef"), "--kit", "sg13g2_inv_1", "-o", str(output)]) == 1
    text = output.read_text()
    assert text.startswith(f".. generated by python3 -m poshcells.pinaccess {CASES / 'pinaccess_fit.lef'} "
                           f"--kit sg13g2_inv_1 -o {output}\n")
    found = tables(text)
    assert len(found) == 3
    assert found[1].startswith(f".. table:: Access points of the library cells ({GRID})\n")
    assert found[2].startswith(f".. table:: Access points of kit cells ({GRID})\n")
    assert "   pa_fit  7            WIDE 1, NARROW 0, SHORT 0, ACROSS 1, TWO 2, ALMOST 1, SPLIT 2" in found[1]


def test_document_tables_are_current(tmp_path, monkeypatch):
    monkeypatch.chdir(ROOT)
    output = tmp_path / "pin_access.rst"
    lefs = [str(path.relative_to(ROOT)) for path in library_lefs()]
    assert pinaccess.main(lefs + [f"--kit={name}" for name in KIT_CELLS] + ["-o", str(output)]) == 0
    document = (ROOT / "doc" / "pin_access.rst").read_text()
    found = tables(output.read_text())
    assert len(found) == 3
    for table in found:
        assert table in document
