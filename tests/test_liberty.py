# ============================================================================
# test_liberty.py  Liberty reader and writer, Verilog models
# ============================================================================
import shutil
import subprocess
from pathlib import Path

import pytest

from poshcells import liberty, logic, verilog
from poshcells.cells import table
from poshcells.characterize import cell as cells
from poshcells.characterize import corners, measure

ROOT = Path(__file__).resolve().parents[1]
CASE = ROOT / "tests" / "cases" / "xc_small.lib"
TYPICAL = ROOT / "lib" / "poshcells_typ_1p20V_3p30V_25C.lib"
CONFIG = ROOT / "signoff" / "poshcells.toml"
SUPPLIES = {"VDD": 1.2, "VDDH": 3.3, "VSS": 0.0}


def case_text():
    return CASE.read_text()


# ----------------------------------------------------------------------------
# Reader
# ----------------------------------------------------------------------------

def test_reads_case():
    library = liberty.parse(case_text())
    cell = library.one("cell", "pos_case_1")
    assert cell.attributes["area"] == "10"
    arc = cell.one("pin", "Y").one("timing")
    assert liberty.values(arc.one("cell_fall"))[2] == [1.7, 1.8, 1.9]


@pytest.mark.parametrize("old, new", [
    ("area : 10;", "area : 10"),
    ("    }\n  }\n}", "    }\n  }\n"),
    ('"0.7, 0.8, 0.9"', '"0.7, 0.8, x"'),
    ("area : 10;", "area : 10;\n    area : 11;"),
])
def test_garbled_refused(old, new):
    text = case_text()
    assert old in text
    with pytest.raises(liberty.LibertyError):
        library = liberty.parse(text.replace(old, new, 1))
        arc = library.one("cell", "pos_case_1").one("pin", "Y").one("timing")
        liberty.values(arc.one("cell_rise"))


def test_text_after_library_refused():
    with pytest.raises(liberty.LibertyError, match="after the library"):
        liberty.parse(case_text() + "library (two) {\n}\n")


def test_values_of_group_without_values():
    with pytest.raises(liberty.LibertyError):
        liberty.values(liberty.Group("cell_rise", "delay"))


# ----------------------------------------------------------------------------
# Committed libraries
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("path", sorted((ROOT / "lib").glob("poshcells_*.lib")), ids=lambda path: path.stem)
def test_library_domains(path):
    library = liberty.parse(path.read_text())
    maps = {name: float(volts) for name, volts in (entry for entry in library.complex["voltage_map"])}
    assert set(maps) == set(SUPPLIES)
    for cell in library.all("cell"):
        powers = {pin.name: pin.attributes["voltage_name"] for pin in cell.all("pg_pin")}
        assert powers == {name: name for name in SUPPLIES}
        for pin in cell.all("pin"):
            assert pin.attributes["related_power_pin"] == table.DOMAINS[cell.name][pin.name]
            assert pin.attributes["related_ground_pin"] == table.GROUND
        shifter = cell.name in table.SHIFTERS
        assert (cell.attributes.get("is_level_shifter") == "true") is shifter
        if shifter:
            assert cell.attributes["level_shifter_type"] == table.SHIFTERS[cell.name]
            assert [float(v) for v in cell.complex["input_voltage_range"][0]] == [1.08, 1.32]
            assert [float(v) for v in cell.complex["output_voltage_range"][0]] == [3.0, 3.6]


@pytest.mark.parametrize("path", sorted((ROOT / "lib").glob("poshcells_*.lib")), ids=lambda path: path.stem)
def test_library_power_down(path):
    library = liberty.parse(path.read_text())
    for cell in library.all("cell"):
        pg_pins = {pin.name: pin.attributes for pin in cell.all("pg_pin")}
        main = [name for name, attributes in pg_pins.items() if "std_cell_main_rail" in attributes]
        assert main == ["VDD"], f"{cell.name}: main rail {main}"
        assert pg_pins["VDD"]["std_cell_main_rail"] == "true"
        for pin in cell.all("pin"):
            if pin.attributes["direction"] != "output":
                continue
            down = logic.parse(pin.attributes["power_down_function"])
            assert logic.pins(down) <= set(pg_pins)
            domains = table.DOMAINS[cell.name]
            reads = logic.pins(logic.parse(pin.attributes["function"]))
            needed = {domains[pin.name]} | {domains[one] for one in reads}
            # powered down whenever one needed supply is off, and never with all on
            for supply in needed:
                rails = {name: int(name not in (supply, table.GROUND)) for name in pg_pins}
                assert logic.evaluate(down, rails), f"{cell.name} {pin.name} with {supply} off"
            rails = {name: int(name != table.GROUND) for name in pg_pins}
            assert not logic.evaluate(down, rails), f"{cell.name} {pin.name} with all on"


def test_library_units():
    library = liberty.parse(TYPICAL.read_text())
    units = library.attributes
    assert (units["time_unit"], units["leakage_power_unit"]) == ("1ns", "1pW")
    assert library.complex["capacitive_load_unit"] == [["1", "pf"]]
    pin = library.one("cell", "pos_lsup_xc_1").one("pin", "A")
    # about 9 fF on pin A, so a picofarad figure near 0.009
    assert 0.005 < float(pin.attributes["capacitance"]) < 0.02


# ----------------------------------------------------------------------------
# Verilog
# ----------------------------------------------------------------------------

def test_verilog_case():
    text = verilog.model(liberty.parse(case_text()), "pos_case_1", CASE)
    assert "module pos_case_1 (A, B, Y);" in text
    assert "assign Y = ~(A & B);" in text
    assert "(A => Y) = (0.500, 1.500);" in text
    assert text.splitlines()[1].startswith("// pos_case_1.v  generated by python3 -m poshcells.verilog")


@pytest.mark.parametrize("old, new, message", [
    ('function : "!(A&B)";', "", "no function"),
    ('function : "!(A&B)";', 'function : "!(A&C)";', "reads"),
    ('related_pin : "A";', 'related_pin : "C";', "arc from"),
    ("direction : input;", "direction : inout;", "input or an output"),
])
def test_verilog_refused(old, new, message):
    library = liberty.parse(case_text().replace(old, new, 1))
    with pytest.raises(verilog.VerilogError, match=message):
        verilog.model(library, "pos_case_1", CASE)


def test_verilog_missing_cell():
    with pytest.raises(verilog.VerilogError, match="0 cells"):
        verilog.model(liberty.parse(case_text()), "pos_none", CASE)


def test_verilog_missing_liberty(tmp_path):
    with pytest.raises(SystemExit) as stop:
        verilog.main([str(tmp_path / "none.lib"), "pos_case_1", "-o", str(tmp_path / "out.v")])
    assert "missing" in str(stop.value.code)
    assert not (tmp_path / "out.v").exists()


# ----------------------------------------------------------------------------
# Output load limit
# ----------------------------------------------------------------------------

LOADS = (0.001, 0.01, 0.1)


def test_load_limit_within():
    assert liberty.crossing(LOADS, (0.1, 1.0, 2.5), 2.5, "pos_case_1", "Y") == 0.1


def test_load_limit_just_past():
    got = liberty.crossing(LOADS, (0.1, 1.0, 2.5001), 2.5, "pos_case_1", "Y")
    assert 0.0999 < got < 0.1


def test_load_limit_between():
    assert liberty.crossing(LOADS, (0.5, 2.0, 3.0), 2.5, "pos_case_1", "Y") == pytest.approx(0.055)


def test_load_limit_at_least_load():
    with pytest.raises(liberty.LibertyError, match="least load"):
        liberty.crossing(LOADS, (2.6, 3.0, 4.0), 2.5, "pos_case_1", "Y")


def test_slow_corner_load_limit():
    library = liberty.parse((ROOT / "lib" / "poshcells_slow_1p08V_3p00V_125C.lib").read_text())
    pin = library.one("cell", "pos_lsup_xc_1").one("pin", "X")
    limit = float(pin.attributes["max_capacitance"])
    rise = liberty.values(pin.one("timing").one("rise_transition"))
    assert limit < 0.2 and max(row[-1] for row in rise) > 2.5


@pytest.mark.parametrize("path", sorted((ROOT / "lib").glob("poshcells_*.lib")), ids=lambda path: path.stem)
def test_load_limit_from_tables(path):
    """max_capacitance taken again from the file's own slew tables, both edges."""
    library = liberty.parse(path.read_text())
    limit = float(library.attributes["default_max_transition"])
    pin = library.one("cell", "pos_lsup_xc_1").one("pin", "X")
    least = None
    for kind in ("rise_transition", "fall_transition"):
        group = pin.one("timing").one(kind)
        loads = [float(item) for item in group.complex["index_2"][0][0].split(",")]
        for slews in liberty.values(group):
            found = loads[-1]
            for index in range(1, len(loads)):
                if slews[index] > limit:
                    found = loads[index - 1] + (loads[index] - loads[index - 1]) * \
                        (limit - slews[index - 1]) / (slews[index] - slews[index - 1])
                    break
            least = found if least is None else min(least, found)
    assert float(pin.attributes["max_capacitance"]) == pytest.approx(least, rel=1e-4)


# ----------------------------------------------------------------------------
# Writer on hand figures
# ----------------------------------------------------------------------------
# Every figure below is set by hand and differs from its neighbours by edge,
# supply, state and table point, so that a swap or a factor of 2 shows.

GRID = measure.Grid(slews=(0.1, 1.0), loads=(0.01, 0.1))
SHIFTER = "pos_lsup_xc_1"
# typical-corner leakage of state A, 40.6 pW from VDD and 1.64 pW from VDDH
LEAKAGE = [({"A": 0}, {"VDD": 16.7e-12, "VDDH": 1.86e-12, "VSS": 0.0}),
           ({"A": 1}, {"VDD": 40.6e-12, "VDDH": 1.64e-12, "VSS": 0.0})]
# Output slews in ns by slew row and load column. The 1 ns limit is passed at
# 0.055 pF in SLOW and LEADING, at 0.0775 pF in SLOWER and never in FAST.
SLOW    = ((0.2, 0.8), (0.5, 1.5))
SLOWER  = ((0.2, 0.6), (0.4, 1.2))
FAST    = ((0.2, 0.6), (0.4, 0.9))
LEADING = ((0.5, 1.5), (0.2, 0.8))


@pytest.fixture(scope="module")
def typical():
    return corners.corner(CONFIG, "typ_1p20V_3p30V_25C", ROOT)


def hand_delay(toward, row, column):
    return (0.2 if toward == "rise" else 0.5) + 0.1 * row + 0.3 * column


def hand_energy(toward, supply, row, column):
    """Femtojoules."""
    base = {("rise", "VDD"): 1, ("rise", "VDDH"): 10, ("fall", "VDD"): 3, ("fall", "VDDH"): 30}
    return base[(toward, supply)] + row + 2 * column


def shifter_result(corner, leakage=LEAKAGE, capacitance=(9.4e-15, 4.7e-15), rise=FAST, fall=FAST):
    shifter = cells.read_cell(SHIFTER, ROOT / "cells" / f"{SHIFTER}.spice")
    result = measure.Result(shifter, corner, GRID, list(leakage))
    result.capacitance["A"] = capacitance
    arc = measure.Arc("A", "X", {}, "positive")
    slews = {"rise": rise, "fall": fall}
    picked = {}
    for row in range(len(GRID.slews)):
        for column in range(len(GRID.loads)):
            point = measure.Point(
                {toward: hand_delay(toward, row, column) * 1e-9 for toward in slews},
                {toward: slews[toward][row][column] * 1e-9 for toward in slews},
                {toward: {"VDD": hand_energy(toward, "VDD", row, column) * 1e-15,
                          "VDDH": hand_energy(toward, "VDDH", row, column) * 1e-15, "VSS": 0.0}
                 for toward in slews},
                {"rise": capacitance[0], "fall": capacitance[1]})
            picked[(row, column)] = {"rise": (arc, point), "fall": (arc, point)}
    result.tables[("A", "X")] = picked
    return result


def frame_result(corner, name):
    frame = cells.read_cell(name, ROOT / "cells" / f"{name}.spice")
    return measure.Result(frame, corner, GRID, [({}, {"VDD": 0.0, "VDDH": 0.0, "VSS": 0.0})])


def written(*results):
    ranges = liberty.Ranges()
    for result in results:
        for port in result.cell.supplies:
            ranges.add(port, result.cell.volts(result.corner, port))
    areas = {result.cell.name: 10.0 for result in results}
    return liberty.write(list(results), results[0].corner, areas, ranges, "test")


def written_cell(*results):
    return liberty.parse(written(*results)).one("cell", results[0].cell.name)


def flat(rows):
    return [value for row in rows for value in row]


def test_written_tables_by_hand(typical):
    cell = written_cell(shifter_result(typical, rise=SLOW, fall=FAST))
    pin = cell.one("pin", "X")
    arc = pin.one("timing")
    assert arc.attributes["timing_sense"] == "positive_unate"
    rows, columns = range(len(GRID.slews)), range(len(GRID.loads))
    for kind, toward in (("cell_rise", "rise"), ("cell_fall", "fall")):
        expected = [[hand_delay(toward, row, column) for column in columns] for row in rows]
        assert flat(liberty.values(arc.one(kind))) == pytest.approx(flat(expected), rel=1e-6), kind
    assert flat(liberty.values(arc.one("rise_transition"))) == pytest.approx(flat(SLOW), rel=1e-6)
    assert flat(liberty.values(arc.one("fall_transition"))) == pytest.approx(flat(FAST), rel=1e-6)
    groups = {group.attributes["related_pg_pin"]: group for group in pin.all("internal_power")}
    assert sorted(groups) == ["VDD", "VDDH"]
    for supply, group in groups.items():
        for toward in ("rise", "fall"):
            expected = [hand_energy(toward, supply, row, column) * 1e-3 for row in rows for column in columns]
            listed = flat(liberty.values(group.one(f"{toward}_power")))
            assert listed == pytest.approx(expected, rel=1e-6), f"{toward}_power of {supply}"


@pytest.mark.parametrize("rise, fall", [(9.4e-15, 4.7e-15), (4.7e-15, 9.4e-15)],
                         ids=["rise_larger", "fall_larger"])
def test_written_capacitance_by_edge(typical, rise, fall):
    pin = written_cell(shifter_result(typical, capacitance=(rise, fall))).one("pin", "A")
    assert float(pin.attributes["rise_capacitance"]) == pytest.approx(rise * 1e12, rel=1e-6)
    assert float(pin.attributes["fall_capacitance"]) == pytest.approx(fall * 1e12, rel=1e-6)
    assert float(pin.attributes["capacitance"]) == pytest.approx((rise + fall) / 2 * 1e12, rel=1e-6)


RAILS_SWAPPED = [(state, {"VDD": watts["VDDH"], "VDDH": watts["VDD"], "VSS": 0.0}) for state, watts in LEAKAGE]
STATES_SWAPPED = [(state, watts) for (state, _), (_, watts) in zip(LEAKAGE, LEAKAGE[::-1])]


@pytest.mark.parametrize("leakage", [LEAKAGE, RAILS_SWAPPED], ids=["vdd_larger", "vddh_larger"])
def test_written_leakage_per_supply(typical, leakage):
    cell = written_cell(shifter_result(typical, leakage=leakage))
    groups = cell.all("leakage_power")
    assert len(groups) == 4
    for state, watts in leakage:
        for supply in ("VDD", "VDDH"):
            [group] = [group for group in groups if group.attributes["when"] == logic.when(state)
                       and group.attributes["related_pg_pin"] == supply]
            assert float(group.attributes["value"]) == pytest.approx(watts[supply] * 1e12, rel=1e-6)


@pytest.mark.parametrize("leakage", [LEAKAGE, STATES_SWAPPED], ids=["high_larger", "low_larger"])
def test_written_cell_leakage_is_mean(typical, leakage):
    cell = written_cell(shifter_result(typical, leakage=leakage))
    # 18.56 pW in one state and 42.24 pW in the other
    assert float(cell.attributes["cell_leakage_power"]) == pytest.approx(30.4, rel=1e-6)


@pytest.mark.parametrize("rise, fall, expected", [
    (SLOW, FAST, 0.055),
    (FAST, SLOW, 0.055),
    (SLOW, SLOWER, 0.055),
    (SLOWER, SLOW, 0.055),
    (SLOWER, FAST, 0.0775),
    (FAST, SLOWER, 0.0775),
    (LEADING, FAST, 0.055),
    (FAST, FAST, 0.1),
], ids=["rise", "fall", "rise_first", "fall_first", "rise_later", "fall_later", "first_row", "none"])
def test_written_load_limit(typical, rise, fall, expected):
    cell = written_cell(shifter_result(typical, rise=rise, fall=fall))
    assert float(cell.one("pin", "X").attributes["max_capacitance"]) == pytest.approx(expected, rel=1e-6)


# ----------------------------------------------------------------------------
# Power-aware attributes
# ----------------------------------------------------------------------------

def one_output(inputs, function, output):
    """A cell named pos_case_1 with the given input domains and one output Y."""
    ports = list(inputs) + ["Y", "VDD", "VDDH", "VSS"]
    return cells.Cell("pos_case_1", ports, list(inputs), {"Y": function}, dict(inputs, Y=output))


@pytest.mark.parametrize("inputs, function, output, expected", [
    ({"A": "VDD"}, "A", "VDDH", "!VDD + !VDDH + VSS"),
    ({"A": "VDDH"}, "A", "VDD", "!VDD + !VDDH + VSS"),
    ({"A": "VDD"}, "!A", "VDD", "!VDD + VSS"),
    ({"A": "VDDH"}, "!A", "VDDH", "!VDDH + VSS"),
    ({"A": "VDD", "B": "VDDH"}, "!A", "VDD", "!VDD + VSS"),
    ({"A": "VDD", "B": "VDDH"}, "A&B", "VDD", "!VDD + !VDDH + VSS"),
])
def test_power_down_from_domains(inputs, function, output, expected):
    assert liberty.power_down(one_output(inputs, function, output), "Y") == expected


def test_power_down_unknown_supply():
    with pytest.raises(liberty.LibertyError, match="no supplies"):
        liberty.power_down(one_output({"A": "VDDX"}, "A", "VDD"), "Y")


def test_written_power_down_and_main_rail(typical):
    library = liberty.parse(written(shifter_result(typical), frame_result(typical, "pos_tap_dh"),
                                    frame_result(typical, "pos_fill_dh")))
    shifter = library.one("cell", SHIFTER)
    assert shifter.one("pin", "X").attributes["power_down_function"] == "!VDD + !VDDH + VSS"
    for cell in library.all("cell"):
        rails = {pin.name: pin.attributes.get("std_cell_main_rail") for pin in cell.all("pg_pin")}
        assert rails == {"VDD": "true", "VDDH": None, "VSS": None}, cell.name


def test_single_rail_has_no_main_rail(typical):
    single = cells.Cell("pos_case_1", ["A", "Y", "VDD", "VSS"], ["A"], {"Y": "!A"}, {"A": "VDD", "Y": "VDD"})
    result = measure.Result(single, typical, GRID, [({"A": 0}, {"VDD": 1e-12, "VSS": 0.0}),
                                                    ({"A": 1}, {"VDD": 2e-12, "VSS": 0.0})])
    result.capacitance["A"] = (1e-15, 1e-15)
    cell = written_cell(result)
    assert [pin.attributes.get("std_cell_main_rail") for pin in cell.all("pg_pin")] == [None, None]
    assert cell.one("pin", "Y").attributes["power_down_function"] == "!VDD + VSS"


# ----------------------------------------------------------------------------
# OpenSTA
# ----------------------------------------------------------------------------
# OpenSTA 3.1.0 passes a main rail of "maybe" and a power_down_function that
# names no pin without a word, so the tests above hold those attributes and
# this one shows only that OpenSTA reads the file whole.

def read_with_sta(text, folder):
    sta = shutil.which("sta")
    if sta is None:
        pytest.fail("sta (OpenSTA) is not on PATH")
    (folder / "written.lib").write_text(text)
    (folder / "read.tcl").write_text(f"read_liberty written.lib\nreport_lib_cell {SHIFTER}\n")
    done = subprocess.run([sta, "-no_init", "-no_splash", "-exit", "read.tcl"], cwd=folder,
                          capture_output=True, text=True)
    return done.returncode, done.stdout + done.stderr


def test_sta_reads_written(tmp_path, typical):
    text = written(shifter_result(typical), frame_result(typical, "pos_tap_dh"),
                   frame_result(typical, "pos_fill_dh"))
    assert 'power_down_function : "!VDD + !VDDH + VSS";' in text
    assert "std_cell_main_rail : true;" in text
    code, output = read_with_sta(text, tmp_path)
    assert code == 0, output
    problems = [line for line in output.splitlines() if "warning" in line.lower() or "error" in line.lower()]
    assert not problems, output
    assert f"Cell {SHIFTER}" in output and "X output function=A" in output, output


def test_sta_reports_garbled(tmp_path, typical):
    text = written(shifter_result(typical)).replace('function : "A";', 'function : "A + (";', 1)
    code, output = read_with_sta(text, tmp_path)
    assert code != 0 and "error" in output.lower(), output
