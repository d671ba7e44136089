# ============================================================================
# test_characterize.py  characteriser: figures, grid, worst state, corners
# ============================================================================
from pathlib import Path

import pytest

from poshcells import liberty, logic
from poshcells.cells import table
from poshcells.characterize import __main__ as cli
from poshcells.characterize import cell, corners, measure, ngspice

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
CONFIG = ROOT / "signoff" / "poshcells.toml"
TYPICAL = "typ_1p20V_3p30V_25C"
NAND = "pos_test_nand2"

PRINTED = """Circuit: * arc A to X
d_a                 =  2.369714e-10 targ=  1.268221e-09 trig=  1.031250e-09
t_a                 =  1.924969e-10 targ=  1.376867e-09 trig=  1.184370e-09
"""


def near(value):
    """pytest.approx's default abs of 1e-12 passes any femto or pico figure, so it is set to 0."""
    return pytest.approx(value, rel=1e-9, abs=0)


@pytest.fixture
def typical():
    return corners.corner(CONFIG, TYPICAL, ROOT)


@pytest.fixture
def nand(monkeypatch):
    monkeypatch.setitem(table.DOMAINS, NAND, {"A": "VDD", "B": "VDD", "Y": "VDD"})
    monkeypatch.setitem(table.FUNCTIONS, NAND, {"Y": "!(A&B)"})
    return cell.read_cell(NAND, CASES / f"{NAND}.spice")


# ----------------------------------------------------------------------------
# Printed figures
# ----------------------------------------------------------------------------

def test_figures_read():
    assert ngspice.figures(PRINTED, ["d_a", "t_a"]) == {"d_a": 2.369714e-10, "t_a": 1.924969e-10}


@pytest.mark.parametrize("line", ["d_b = nan", "d_b = 1.2e-10x", "d_b =", "d_b failed"])
def test_figures_unparsed_line(line):
    with pytest.raises(ngspice.SpiceRunError):
        ngspice.figures(PRINTED + line + "\n", ["d_a", "t_a", "d_b"])


def test_figures_missing():
    with pytest.raises(ngspice.SpiceRunError, match="printed no d_b"):
        ngspice.figures(PRINTED, ["d_a", "t_a", "d_b"])


def test_figures_error_line():
    text = PRINTED + "Error: measure  d_b  trig(TARG) : out of interval\n"
    with pytest.raises(ngspice.SpiceRunError, match="out of interval"):
        ngspice.figures(text, ["d_a", "t_a"])


def test_figures_twice():
    with pytest.raises(ngspice.SpiceRunError, match="twice"):
        ngspice.figures(PRINTED + "d_a = 1e-10\n", ["d_a", "t_a"])


def test_run_missing_netlist(tmp_path, typical):
    deck = f"* missing\n{ngspice.header(typical)}\n.include \"{tmp_path}/none.spice\"\n.end\n"
    with pytest.raises(ngspice.SpiceRunError):
        ngspice.run(deck, tmp_path / "run", ["d_a"])


def test_characterize_missing_netlist(tmp_path, typical, nand):
    with pytest.raises(cell.CellError, match="missing"):
        measure.characterize([nand], typical, {NAND: tmp_path / "none.spice"}, tmp_path / "work")


def test_command_missing_netlist(tmp_path, capsys):
    with pytest.raises(SystemExit) as stop:
        cli.main([str(CONFIG), "pos_lsup_xc_1", "--corner", TYPICAL, "--netlists", str(tmp_path),
                  "--out", str(tmp_path / "lib"), "--work", str(tmp_path / "work")])
    assert "missing" in str(stop.value.code)
    assert not (tmp_path / "lib").exists() or not any((tmp_path / "lib").iterdir())


# ----------------------------------------------------------------------------
# Table points
# ----------------------------------------------------------------------------

def test_grid_ends_accepted():
    measure.Grid(slews=measure.SLEW_RANGE, loads=measure.LOAD_RANGE)


@pytest.mark.parametrize("slews, loads", [
    ((0.0099, 0.1), (0.001, 0.01)),
    ((0.1, 2.5001), (0.001, 0.01)),
    ((0.1, 1.0), (0.00049, 0.01)),
    ((0.1, 1.0), (0.001, 0.2001)),
])
def test_grid_past_range_refused(slews, loads):
    with pytest.raises(measure.CharacterizeError, match="outside the characterised range"):
        measure.Grid(slews=slews, loads=loads)


@pytest.mark.parametrize("slews", [(0.1,), (0.2, 0.1), (0.1, 0.1)])
def test_grid_shape_refused(slews):
    with pytest.raises(measure.CharacterizeError):
        measure.Grid(slews=slews)


# ----------------------------------------------------------------------------
# Slowest side state
# ----------------------------------------------------------------------------

def test_slowest_both_orders():
    assert measure.slowest([(1e-10, "fast"), (2e-10, "slow")])[1] == "slow"
    assert measure.slowest([(2e-10, "slow"), (1e-10, "fast")])[1] == "slow"


def test_slowest_empty():
    with pytest.raises(measure.CharacterizeError):
        measure.slowest([])


def point(rise, fall):
    return measure.Point({"rise": rise, "fall": fall}, {"rise": rise / 2, "fall": fall / 2},
                         {"rise": {"VDD": rise}, "fall": {"VDD": fall}}, {"rise": 1e-15, "fall": 1e-15})


@pytest.mark.parametrize("first, second", [((1e-10, 4e-10), (3e-10, 2e-10)),
                                            ((3e-10, 2e-10), (1e-10, 4e-10))])
def test_pick_slowest_per_edge(first, second):
    arcs = [measure.Arc("A", "Y", {"B": 0}, "positive"), measure.Arc("A", "Y", {"B": 1}, "positive")]
    result = measure.Result(None, None, measure.Grid(slews=(0.1, 1.0), loads=(0.001, 0.01)))
    measured = [(arcs[0], point(*first)), (arcs[1], point(*second))]
    result.tables[("A", "Y")] = {(row, column): list(measured) for row in range(2) for column in range(2)}
    measure.pick_slowest(result)
    picked = result.tables[("A", "Y")][(0, 0)]
    assert picked["rise"][1].delay["rise"] == 3e-10
    assert picked["fall"][1].delay["fall"] == 4e-10
    assert picked["fall"][1].energy["fall"]["VDD"] == 4e-10


@pytest.mark.parametrize("charges", [(1e-15, 2e-15), (2e-15, 1e-15)])
def test_pin_capacitance_largest_state(charges):
    arcs = [measure.Arc("A", "Y", {"B": 0}, "positive"), measure.Arc("A", "Y", {"B": 1}, "positive")]
    result = measure.Result(None, None, measure.Grid(slews=(0.1, 1.0), loads=(0.001, 0.01)))
    measured = []
    for arc, charge in zip(arcs, charges):
        each = point(1e-10, 1e-10)
        each.charge = {"rise": charge, "fall": charge / 2}
        measured.append((arc, each))
    result.tables[("A", "Y")] = {(row, column): list(measured) for row in range(2) for column in range(2)}
    measure.pick_slowest(result)
    assert result.capacitance["A"] == (2e-15, 1e-15)


# ----------------------------------------------------------------------------
# One arc's figures
# ----------------------------------------------------------------------------

def arc_figures(**changes):
    figures = {"d_a": 2e-10, "t_a": 1e-10, "q_a_a": -12e-15, "v_a": 1.2, "q_a_vdd": -100e-15,
               "q_a_vss": 0.0, "d_b": 3e-10, "t_b": 1.5e-10, "q_b_a": 6e-15, "v_b": 0.0,
               "q_b_vdd": -50e-15, "q_b_vss": 0.0, "window_a": 5e-9, "window_b": 5e-9}
    figures.update(changes)
    return figures


@pytest.fixture
def buffer(monkeypatch):
    monkeypatch.setitem(table.DOMAINS, "pos_case_1", {"A": "VDD", "X": "VDD"})
    return cell.Cell("pos_case_1", ["A", "X", "VDD", "VSS"], ["A"], {"X": "A"}, {"A": "VDD", "X": "VDD"})


LEAK = {"a": {"VDD": 1e-9, "VSS": 0.0}, "b": {"VDD": 2e-9, "VSS": 0.0}}
# a 0.1 ns input ramp, so no delay may reach -0.05 ns
SLEW = 0.06


def test_read_leakage_by_hand(buffer, typical):
    figures = {"i_vdd": -20e-12, "i_vss": 30e-12, "i_a": -10e-12, "level_A": 1.2}
    drawn, total = measure.read_leakage(buffer, typical, figures)
    assert drawn["VDD"] == near(24e-12)
    assert total["VDD"] == near(36e-12)
    assert drawn["VSS"] == total["VSS"] == 0.0


# VDD and VDDH currents of unequal size, each the larger in turn
@pytest.mark.parametrize("low, high", [(-20e-12, -2e-12), (-2e-12, -20e-12)],
                         ids=["vdd_larger", "vddh_larger"])
def test_read_leakage_per_supply(typical, low, high):
    shifter = cell.Cell("pos_lsup_xc_1", ["A", "X", "VDD", "VDDH", "VSS"], ["A"], {"X": "A"},
                        {"A": "VDD", "X": "VDDH"})
    figures = {"i_vdd": low, "i_vddh": high, "i_vss": -(low + high), "i_a": -5e-12, "level_A": 1.2}
    drawn, total = measure.read_leakage(shifter, typical, figures)
    assert drawn["VDD"] == near(-low * 1.2)
    assert drawn["VDDH"] == near(-high * 3.3)
    # A's 6 pW of gate current goes to VDD, the supply of its driver
    assert total["VDD"] == near(-low * 1.2 + 6e-12)
    assert total["VDDH"] == near(-high * 3.3)
    assert drawn["VSS"] == total["VSS"] == 0.0


def test_read_arc_energy_by_hand(buffer, typical):
    arc = measure.Arc("A", "X", {}, "positive")
    got = measure.read_arc(buffer, typical, arc, SLEW, 0.01, arc_figures(), LEAK)
    # rise: 100 fC at 1.2 V, less 1 nW for 5 ns and 10 fF at 1.2 V squared
    assert got.energy["rise"]["VDD"] == near(120e-15 - 5e-18 - 14.4e-15)
    assert got.energy["fall"]["VDD"] == near(60e-15 - 10e-18)
    assert got.charge["rise"] == near(10e-15)
    assert got.charge["fall"] == near(5e-15)
    assert got.delay == {"rise": 2e-10, "fall": 3e-10}
    assert got.transition == {"rise": 1e-10, "fall": 1.5e-10}


@pytest.mark.parametrize("rise, fall", [(12e-15, 6e-15), (6e-15, 12e-15)], ids=["rise_larger", "fall_larger"])
def test_read_arc_charge_by_edge(buffer, typical, rise, fall):
    arc = measure.Arc("A", "X", {}, "positive")
    got = measure.read_arc(buffer, typical, arc, SLEW, 0.01, arc_figures(q_a_a=-rise, q_b_a=fall), LEAK)
    assert got.charge["rise"] == near(rise / 1.2)
    assert got.charge["fall"] == near(fall / 1.2)


def test_read_arc_negative_sense_swaps_edges(buffer, typical):
    arc = measure.Arc("A", "X", {}, "negative")
    got = measure.read_arc(buffer, typical, arc, SLEW, 0.01, arc_figures(v_a=0.0, v_b=1.2), LEAK)
    assert got.delay == {"fall": 2e-10, "rise": 3e-10}
    assert got.transition == {"fall": 1e-10, "rise": 1.5e-10}


@pytest.mark.parametrize("changes", [{"v_a": 1.2 * 0.979}, {"v_b": 1.2 * 0.021}])
def test_read_arc_not_settled(buffer, typical, changes):
    arc = measure.Arc("A", "X", {}, "positive")
    with pytest.raises(measure.CharacterizeError, match="did not settle"):
        measure.read_arc(buffer, typical, arc, SLEW, 0.01, arc_figures(**changes), LEAK)


def test_read_arc_settled_at_limit(buffer, typical):
    arc = measure.Arc("A", "X", {}, "positive")
    measure.read_arc(buffer, typical, arc, SLEW, 0.01, arc_figures(v_a=1.2 * 0.981), LEAK)


def test_read_arc_negative_delay(buffer, typical):
    arc = measure.Arc("A", "X", {}, "positive")
    got = measure.read_arc(buffer, typical, arc, SLEW, 0.01, arc_figures(d_b=-4.99e-11), LEAK)
    assert got.delay["fall"] == -4.99e-11
    with pytest.raises(measure.CharacterizeError, match="before the input moves"):
        measure.read_arc(buffer, typical, arc, SLEW, 0.01, arc_figures(d_b=-5.01e-11), LEAK)


def test_read_arc_other_output_load(buffer, typical):
    both = cell.Cell("pos_case_1", ["A", "X", "Y", "VDD", "VSS"], ["A"], {"X": "A", "Y": "!A"},
                     {"A": "VDD", "X": "VDD", "Y": "VDD"})
    arc = measure.Arc("A", "X", {}, "positive")
    alone = measure.read_arc(buffer, typical, arc, SLEW, 0.01, arc_figures(), LEAK)
    got = measure.read_arc(both, typical, arc, SLEW, 0.01, arc_figures(), LEAK)
    # Y rises while X falls, so its own 1 fF at 1.2 V comes off the fall
    assert got.energy["rise"]["VDD"] == near(alone.energy["rise"]["VDD"])
    assert got.energy["fall"]["VDD"] == near(alone.energy["fall"]["VDD"] - 1.44e-15)


# ----------------------------------------------------------------------------
# A cell with side inputs, simulated
# ----------------------------------------------------------------------------

def test_nand_side_states(tmp_path, typical, nand):
    grid = measure.Grid(slews=(0.05, 0.2), loads=(0.002, 0.01))
    netlist = CASES / f"{NAND}.spice"
    [result] = measure.characterize([nand], typical, {NAND: netlist}, tmp_path, grid, workers=2)
    arcs = measure.arcs_of(nand)
    assert [(arc.pin, arc.state, arc.sense) for arc in arcs] == [
        ("A", {"B": 1}, "negative"), ("B", {"A": 1}, "negative")]
    assert [when for when, watts in ((logic.when(state), watts) for state, watts in result.leakage)] == [
        "!A&!B", "!A&B", "A&!B", "A&B"]
    for key in (("A", "Y"), ("B", "Y")):
        table_ = result.tables[key]
        assert table_[(0, 1)]["rise"][1].delay["rise"] > table_[(0, 0)]["rise"][1].delay["rise"]
        assert table_[(1, 0)]["fall"][1].delay["fall"] > table_[(0, 0)]["fall"][1].delay["fall"]
    text = liberty.write([result], typical, {NAND: 3.0}, liberty.Ranges(), "test")
    library = liberty.parse(text)
    pin = library.one("cell", NAND).one("pin", "Y")
    assert pin.attributes["function"] == "!(A&B)"
    assert [arc.attributes["timing_sense"] for arc in pin.all("timing")] == ["negative_unate"] * 2


# ----------------------------------------------------------------------------
# Cell table and schematic
# ----------------------------------------------------------------------------

def test_cell_not_in_table():
    with pytest.raises(cell.CellError, match="not in the cell table"):
        cell.read_cell(NAND, CASES / f"{NAND}.spice")


def test_cell_function_reads_no_input(monkeypatch):
    monkeypatch.setitem(table.DOMAINS, NAND, {"A": "VDD", "B": "VDD", "Y": "VDD"})
    monkeypatch.setitem(table.FUNCTIONS, NAND, {"Y": "!(A&C)"})
    with pytest.raises(cell.CellError, match="reads"):
        cell.read_cell(NAND, CASES / f"{NAND}.spice")


def test_cell_pin_without_domain(monkeypatch):
    monkeypatch.setitem(table.DOMAINS, NAND, {"A": "VDD", "Y": "VDD"})
    monkeypatch.setitem(table.FUNCTIONS, NAND, {"Y": "!A"})
    with pytest.raises(cell.CellError, match="no supply domain"):
        cell.read_cell(NAND, CASES / f"{NAND}.spice")


# ----------------------------------------------------------------------------
# Functions
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("text, values, expected", [
    ("A&!B | C", {"A": 1, "B": 0, "C": 0}, True),
    ("A&!B | C", {"A": 1, "B": 1, "C": 0}, False),
    ("A | B & C", {"A": 0, "B": 1, "C": 0}, False),
    ("A ^ B", {"A": 1, "B": 1}, False),
    ("(A B)'", {"A": 1, "B": 1}, False),
    ("A + B*C", {"A": 0, "B": 1, "C": 1}, True),
])
def test_function_values(text, values, expected):
    assert logic.evaluate(logic.parse(text), values) is expected


@pytest.mark.parametrize("text", ["", "A &", "(A | B", "A $ B", "& A"])
def test_function_garbled(text):
    with pytest.raises(logic.FunctionError):
        logic.parse(text)


def test_xor_is_non_unate():
    senses = {sense for state, sense in logic.sensitising(logic.parse("A^B"), "A", ["A", "B"])}
    assert senses == {"positive", "negative"}


# ----------------------------------------------------------------------------
# Corners
# ----------------------------------------------------------------------------

def write(path, text):
    path.write_text(text)
    return path


def test_corners_add_up(tmp_path):
    write(tmp_path / "limits.toml", '[[corner]]\nname = "c1"\nprocess = "ss"\nvdd = 1.08\ntemp = 125\n'
                                    'params = {vddh = 3.0}\n')
    config = write(tmp_path / "project.toml", 'include = "limits.toml"\n'
                                              '[[corner]]\nname = "c1"\nlib = ["x.lib"]\n')
    [found] = corners.read_corners(config, tmp_path)
    assert (found.process, found.vdd, found.supply("vddh"), found.supply(None)) == ("ss", 1.08, 3.0, 0.0)


def test_corners_never_override(tmp_path):
    write(tmp_path / "limits.toml", '[[corner]]\nname = "c1"\nprocess = "ss"\nvdd = 1.08\ntemp = 125\n')
    config = write(tmp_path / "project.toml", 'include = "limits.toml"\n'
                                              '[[corner]]\nname = "c1"\nvdd = 1.2\n')
    with pytest.raises(corners.CornerError, match="twice"):
        corners.read_corners(config, tmp_path)


@pytest.mark.parametrize("text, message", [
    ('[[corner]]\nname = "c1"\nvdd = 1.2\ntemp = 25\n', "no process"),
    ('[[corner]]\nname = "c1"\nprocess = "xx"\nvdd = 1.2\ntemp = 25\n', "process"),
    ('[[corner]]\nname = "c1"\nprocess = "tt"\nvdd = 1.2\ntemp = 25\nvddh = 3.3\n', "unknown"),
    ('[[corner]\nname = "c1"\n', "project.toml"),
    ('kind = "cells"\n', "no corners"),
])
def test_corners_refused(tmp_path, text, message):
    with pytest.raises(corners.CornerError, match=message):
        corners.read_corners(write(tmp_path / "project.toml", text), tmp_path)


def test_corners_missing_file(tmp_path):
    with pytest.raises(corners.CornerError, match="no such file"):
        corners.read_corners(tmp_path / "none.toml", tmp_path)


def test_corner_without_supply(typical):
    with pytest.raises(corners.CornerError, match="no vddx"):
        typical.supply("vddx")


def test_configuration_corners():
    names = [each.name for each in corners.read_corners(CONFIG, ROOT)]
    assert names[:4] == ["typ_1p20V_3p30V_25C", "slow_1p08V_3p00V_125C", "fast_1p32V_3p60V_m40C",
                         "skew_1p08V_3p60V_125C"]
