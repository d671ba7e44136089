# ============================================================================
# test_liberty_figures.py  Liberty figures against a second simulation
# ============================================================================
import subprocess
from pathlib import Path

import numpy as np
import pytest

from poshcells import liberty, logic, spice
from poshcells.cells import table
from poshcells.characterize import corners, measure, ngspice
from poshcells.characterize.cell import read_cell

ROOT = Path(__file__).resolve().parents[1]
CELL = "pos_lsup_xc_1"
CORNER = "typ_1p20V_3p30V_25C"
LIBERTY = ROOT / "lib" / f"poshcells_{CORNER}.lib"
NETLIST = ROOT / "build" / "extracted" / f"{CELL}.spice"
SCHEMATIC = ROOT / "cells" / f"{CELL}.spice"
CONFIG = ROOT / "signoff" / "poshcells.toml"

# table point and stimulus, ns and pF
SLEW      = 0.1
LOAD      = 0.008
RAMP      = SLEW / 0.6
RISE_AT   = 1.0
FALL_AT   = 11.0
STOP_AT   = 21.0
STEP      = 0.005

# grid of the characteriser's own run, whose middle point is the one above
FRESH_SLEWS = (0.02, SLEW, 2.5)
FRESH_LOADS = (0.001, LOAD, 0.2)

# power-down run: A and VDD fall at DOWN_AT, and X is read at HOLD_TO
DOWN_AT   = 10.0
HOLD_TO   = 40.0
LOAD_DOWN = 0.025

# tolerances
LEAKAGE     = 0.02
ENERGY      = 0.03
CAPACITANCE = 0.03
HAND        = 1.5

# Oxide thickness in nm is TOXO of sg13g2_moslv_parm.lib and sg13g2_moshv_parm.lib (its tt
# multiplier is 1), with EPSROXO 3.9. Overlap and fringe capacitance are left out.
PERMITTIVITY = 3.9 * 8.854e-12
OXIDE = {
    "sg13_lv_nmos": 2.2404,
    "sg13_lv_pmos": 1.9704,
    "sg13_hv_nmos": 7.4256,
    "sg13_hv_pmos": 6.945,
}


# ----------------------------------------------------------------------------
# Liberty and decks
# ----------------------------------------------------------------------------

@pytest.fixture(scope="module")
def corner():
    return corners.corner(CONFIG, CORNER, root=ROOT)


def fresh_liberty(corner, folder):
    """Liberty text of the characteriser run now on the extracted netlist, on a small grid."""
    shifter = read_cell(CELL, SCHEMATIC)
    grid = measure.Grid(slews=FRESH_SLEWS, loads=FRESH_LOADS)
    assert (grid.slews[grid.middle[0]], grid.loads[grid.middle[1]]) == (SLEW, LOAD)
    [result] = measure.characterize([shifter], corner, {CELL: extracted()}, folder, grid, workers=2)
    ranges = liberty.Ranges()
    for port in shifter.supplies:
        ranges.add(port, shifter.volts(corner, port))
    return liberty.write([result], corner, {CELL: 1.0}, ranges, "test")


# The committed Liberty shows what the views hold, and a fresh run shows what
# the characteriser's code gives now.
@pytest.fixture(scope="module", params=["committed", "fresh"])
def cell(request, corner, tmp_path_factory):
    if request.param == "committed":
        assert LIBERTY.is_file(), f"{LIBERTY} is missing; run make views"
        text = LIBERTY.read_text()
    else:
        text = fresh_liberty(corner, tmp_path_factory.mktemp("fresh"))
    return liberty.parse(text).one("cell", CELL)


def at_point(group):
    slews = [float(item) for item in group.complex["index_1"][0][0].split(",")]
    loads = [float(item) for item in group.complex["index_2"][0][0].split(",")]
    assert SLEW in slews and LOAD in loads, f"{group.kind} has no point at {SLEW} ns, {LOAD} pF"
    return liberty.values(group)[slews.index(SLEW)][loads.index(LOAD)]


def extracted():
    assert NETLIST.is_file(), f"{NETLIST} is missing; run make build/extracted/{CELL}.spice"
    return NETLIST


def deck(corner, source, lines, vdd=None):
    """vdd: VDD's source value, by default the corner's level."""
    vdd = vdd or f"{corner.vdd:g}"
    return "\n".join([
        f"* {CELL} second simulation at {corner.name}",
        ngspice.header(corner),
        f'.include "{extracted()}"',
        f"xdut a x vdd vddh 0 {CELL}",
        f"v_vdd vdd 0 {vdd}",
        f"v_vddh vddh 0 {corner.supply('vddh'):g}",
        source,
        *lines,
        ".end",
        "",
    ])


def simulate(folder, text, outputs):
    """Runs a deck on one thread and reads each wrdata file as columns by name."""
    (folder / ".spiceinit").write_text(ngspice.spiceinit())
    (folder / "deck.sp").write_text(text)
    done = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=folder, capture_output=True, text=True)
    log = done.stdout + done.stderr
    assert done.returncode == 0, f"ngspice exited {done.returncode} in {folder}:\n{log[-2000:]}"
    tables = {}
    for name in outputs:
        path = folder / name
        assert path.is_file(), f"ngspice wrote no {name} in {folder}:\n{log[-2000:]}"
        names = path.read_text().split("\n", 1)[0].split()
        tables[name] = dict(zip(names, np.loadtxt(path, skiprows=1, ndmin=2).T))
    return tables


def drawn(volts, current):
    return -volts * current


# ----------------------------------------------------------------------------
# Simulations
# ----------------------------------------------------------------------------

@pytest.fixture(scope="module")
def leakage(corner, tmp_path_factory):
    """Watts drawn from VDD, VDDH and the A source, by state."""
    vddh = corner.supply("vddh")
    probes = "i(v_vdd) i(v_vddh) i(v_a)"
    lines = [".control", "set wr_singlescale", "set wr_vecnames",
             "op", f"wrdata low.txt {probes}",
             f"alter v_a dc={corner.vdd:g}",
             "op", f"wrdata high.txt {probes}",
             ".endc"]
    text = deck(corner, "v_a a 0 0", lines)
    tables = simulate(tmp_path_factory.mktemp("leakage"), text, ["low.txt", "high.txt"])

    found = {}
    for when, name, level in (("!A", "low.txt", 0.0), ("A", "high.txt", corner.vdd)):
        columns = tables[name]
        found[when] = {"VDD": drawn(corner.vdd, columns["i(v_vdd)"][0]),
                       "VDDH": drawn(vddh, columns["i(v_vddh)"][0]),
                       "A": drawn(level, columns["i(v_a)"][0])}
    return found


@pytest.fixture(scope="module")
def transient(corner, tmp_path_factory):
    """A rises at RISE_AT and falls at FALL_AT, each edge left 10 ns to settle."""
    vdd = corner.vdd
    source = (f"v_a a 0 pwl(0 0 {RISE_AT}n 0 {RISE_AT + RAMP:.6g}n {vdd:g} "
              f"{FALL_AT}n {vdd:g} {FALL_AT + RAMP:.6g}n 0)")
    lines = [f"c_x x 0 {LOAD}p",
             f".tran {STEP}n {STOP_AT}n",
             ".control", "set wr_singlescale", "set wr_vecnames", "run",
             "wrdata tran.txt v(x) i(v_vdd) i(v_vddh) i(v_a)",
             ".endc"]
    text = deck(corner, source, lines)
    columns = simulate(tmp_path_factory.mktemp("transient"), text, ["tran.txt"])["tran.txt"]

    high = corner.supply("vddh")
    for at, level in ((FALL_AT, high), (STOP_AT, 0.0)):
        settled = np.interp(at * 1e-9, columns["time"], columns["v(x)"])
        assert abs(settled - level) < 0.01 * high, f"X is {settled:.4g} V at {at} ns, not {level} V"
    return columns


def integral(columns, name, start, end):
    """Trapezoid integral of a column from start to end, in ns."""
    time = columns["time"]
    start, end = start * 1e-9, end * 1e-9
    inside = (time > start) & (time < end)
    edges = np.interp([start, end], time, columns[name])
    times = np.concatenate([[start], time[inside], [end]])
    values = np.concatenate([[edges[0]], columns[name][inside], [edges[1]]])
    return np.trapezoid(values, times)


# X follows A, so the output rises in the first window and falls in the second.
WINDOWS = {"rise": (RISE_AT, FALL_AT, "A"), "fall": (FALL_AT, STOP_AT, "!A")}


def supply_energy(corner, transient, leakage, edge, supply):
    """Joules drawn from one supply over an edge's window, less leakage and the load."""
    start, end, when = WINDOWS[edge]
    vddh = corner.supply("vddh")
    volts = {"VDD": corner.vdd, "VDDH": vddh}[supply]
    energy = drawn(volts, integral(transient, f"i(v_{supply.lower()})", start, end))
    energy -= leakage[when][supply] * (end - start) * 1e-9
    if edge == "rise" and supply == "VDDH":
        energy -= LOAD * 1e-12 * vddh * vddh
    return energy


def internal_energy(corner, transient, leakage, edge):
    return sum(supply_energy(corner, transient, leakage, edge, supply) for supply in ("VDD", "VDDH"))


def input_charge(corner, transient, edge):
    """Farads seen by the A source over an edge's window."""
    start, end, _ = WINDOWS[edge]
    charge = -integral(transient, "i(v_a)", start, end)
    return (charge if edge == "rise" else -charge) / corner.vdd


# ----------------------------------------------------------------------------
# Leakage
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("when", ["!A", "A"])
def test_leakage(cell, leakage, when):
    groups = [group for group in cell.all("leakage_power") if group.attributes.get("when") == when]
    assert sorted(group.attributes["related_pg_pin"] for group in groups) == ["VDD", "VDDH"]
    listed = sum(float(group.attributes["value"]) for group in groups)
    simulated = sum(leakage[when].values()) * 1e12
    assert listed == pytest.approx(simulated, rel=LEAKAGE), \
        f'when "{when}": Liberty {listed:.5g} pW, simulated {simulated:.5g} pW'


# A's own source is fed from A's domain, so its power is booked there
@pytest.mark.parametrize("when", ["!A", "A"])
@pytest.mark.parametrize("supply", ["VDD", "VDDH"])
def test_leakage_by_supply(cell, leakage, when, supply):
    groups = [group for group in cell.all("leakage_power")
              if group.attributes.get("when") == when and group.attributes["related_pg_pin"] == supply]
    assert len(groups) == 1, f'{len(groups)} leakage_power groups for "{when}" and {supply}'
    listed = float(groups[0].attributes["value"])
    simulated = leakage[when][supply]
    if table.DOMAINS[CELL]["A"] == supply:
        simulated += leakage[when]["A"]
    simulated *= 1e12
    assert listed == pytest.approx(simulated, rel=LEAKAGE), \
        f'when "{when}", {supply}: Liberty {listed:.5g} pW, simulated {simulated:.5g} pW'


@pytest.mark.parametrize("when", ["!A", "A"])
def test_leakage_supplies_differ(leakage, when):
    vdd = (leakage[when]["VDD"] + leakage[when]["A"]) * 1e12
    vddh = leakage[when]["VDDH"] * 1e12
    assert abs(vdd - vddh) > LEAKAGE * max(vdd, vddh), \
        f'when "{when}": VDD {vdd:.5g} pW and VDDH {vddh:.5g} pW are too close to catch a swap'


def test_cell_leakage(cell, leakage):
    listed = float(cell.attributes["cell_leakage_power"])
    simulated = sum(sum(watts.values()) for watts in leakage.values()) / len(leakage) * 1e12
    assert listed == pytest.approx(simulated, rel=LEAKAGE), \
        f"cell_leakage_power: Liberty {listed:.5g} pW, mean of the simulated states {simulated:.5g} pW"


def test_leakage_states_differ(leakage):
    low, high = (sum(leakage[when].values()) * 1e12 for when in ("!A", "A"))
    assert abs(high - low) > LEAKAGE * max(low, high), \
        f"A low {low:.5g} pW and A high {high:.5g} pW are too close to catch a swapped when"


# ----------------------------------------------------------------------------
# Internal energy
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("edge", ["rise", "fall"])
def test_internal_energy(cell, corner, transient, leakage, edge):
    groups = cell.one("pin", "X").all("internal_power")
    assert sorted(group.attributes["related_pg_pin"] for group in groups) == ["VDD", "VDDH"]
    listed = sum(at_point(group.one(f"{edge}_power")) for group in groups)
    simulated = internal_energy(corner, transient, leakage, edge) * 1e12
    assert listed == pytest.approx(simulated, rel=ENERGY), \
        f"{edge}_power: Liberty {listed:.5g} pJ, simulated {simulated:.5g} pJ"


@pytest.mark.parametrize("edge", ["rise", "fall"])
@pytest.mark.parametrize("supply", ["VDD", "VDDH"])
def test_internal_energy_by_supply(cell, corner, transient, leakage, edge, supply):
    groups = [group for group in cell.one("pin", "X").all("internal_power")
              if group.attributes["related_pg_pin"] == supply]
    assert len(groups) == 1, f"{len(groups)} internal_power groups for {supply}"
    listed = at_point(groups[0].one(f"{edge}_power"))
    simulated = supply_energy(corner, transient, leakage, edge, supply) * 1e12
    assert listed == pytest.approx(simulated, rel=ENERGY), \
        f"{edge}_power of {supply}: Liberty {listed:.5g} pJ, simulated {simulated:.5g} pJ"


def test_internal_energy_edges_differ(corner, transient, leakage):
    rise, fall = (internal_energy(corner, transient, leakage, edge) * 1e12 for edge in ("rise", "fall"))
    assert abs(rise - fall) > ENERGY * max(rise, fall), \
        f"rise {rise:.5g} pJ and fall {fall:.5g} pJ are too close to catch a swapped edge"


# ----------------------------------------------------------------------------
# Pin capacitance
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("edge", ["rise", "fall"])
def test_pin_capacitance(cell, corner, transient, edge):
    listed = float(cell.one("pin", "A").attributes[f"{edge}_capacitance"])
    simulated = input_charge(corner, transient, edge) * 1e12
    assert listed == pytest.approx(simulated, rel=CAPACITANCE), \
        f"{edge}_capacitance: Liberty {listed:.5g} pF, simulated {simulated:.5g} pF"


def test_pin_capacitance_by_hand(cell):
    gates = 0.0
    for device in spice.read_subckt(SCHEMATIC, CELL).devices:
        if device.nets[1] == "A":
            area = device.width * device.length * device.params.get("m", 1)
            gates += area * 1e-12 * PERMITTIVITY / (OXIDE[device.model] * 1e-9)

    wires = 0.0
    for line in extracted().read_text().splitlines():
        words = line.split()
        if words and words[0][0] in "Cc" and "A" in words[1:3]:
            wires += float(words[3])

    hand = (gates + wires) * 1e12
    listed = float(cell.one("pin", "A").attributes["capacitance"])
    assert hand / HAND < listed < hand * HAND, \
        f"Liberty {listed:.5g} pF, by hand {hand:.5g} pF (gates {gates * 1e12:.5g}, wires {wires * 1e12:.5g})"


# ----------------------------------------------------------------------------
# Power down
# ----------------------------------------------------------------------------

@pytest.fixture(scope="module")
def powered_down(corner, tmp_path_factory):
    """X after A and VDD fall together from high, with VDDH held."""
    vdd = corner.vdd
    ramp = f"{DOWN_AT}n {vdd:g} {DOWN_AT + 1}n 0"
    source = f"v_a a 0 pwl(0 0 {RISE_AT}n 0 {RISE_AT + RAMP:.6g}n {vdd:g} {ramp})"
    lines = [f"c_x x 0 {LOAD_DOWN}p",
             f".tran {STEP * 4}n {HOLD_TO}n",
             ".control", "set wr_singlescale", "set wr_vecnames", "run",
             "wrdata down.txt v(x) v(a) v(vdd)",
             ".endc"]
    text = deck(corner, source, lines, vdd=f"pwl(0 {vdd:g} {ramp})")
    columns = simulate(tmp_path_factory.mktemp("down"), text, ["down.txt"])["down.txt"]
    return {name: np.interp([DOWN_AT * 1e-9 - 1e-9, HOLD_TO * 1e-9], columns["time"], columns[name])
            for name in ("v(x)", "v(a)", "v(vdd)")}


def test_power_down_with_input_supply(cell, corner, powered_down):
    high = corner.supply("vddh")
    before, after = powered_down["v(x)"]
    assert before > 0.99 * high and powered_down["v(vdd)"][1] < 0.01 and powered_down["v(a)"][1] < 0.01
    # X high outlasts this short hold at the typical corner, but with VDD off nothing holds N1 low,
    # so X no longer follows A and VDD off must count as powered down
    assert after > 0.9 * high, f"X fell to {after:.4g} V with VDD off"
    pin = cell.one("pin", "X")
    assert not logic.evaluate(logic.parse(pin.attributes["function"]), {"A": 0})
    down = logic.parse(pin.attributes["power_down_function"])
    assert logic.evaluate(down, {"VDD": 0, "VDDH": 1, "VSS": 0}), \
        f'power_down_function "{pin.attributes["power_down_function"]}" is false with VDD off'
    assert not logic.evaluate(down, {"VDD": 1, "VDDH": 1, "VSS": 0})
