# ============================================================================
# test_bench_sizes.py  ratio-study variants against generator and bench
# ============================================================================
import sys
import tomllib
from dataclasses import fields
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))

import xc_ratio_eq1 as eq1
import xc_ratio_sweep as sweep
from xc_ratio_eq1 import BenchError

from poshcells import library, tech
from poshcells.cells import xc
from poshcells.cells.xc import Sizes
from poshcells.characterize.corners import read_corners, read_toml
from poshcells.spice import read_subckt

CELL = "pos_lsup_xc_1"
SCHEMATIC = ROOT / "cells" / f"{CELL}.spice"
KIT = tech.current()

# generator field        schematic devices     parameter
GENERATOR = [
    ("lv_nmos_w",         ["XMN0"],             "w"),
    ("lv_pmos_w",         ["XMP0"],             "w"),
    ("pull_down_w",       ["XMN1", "XMN2"],     "finger w"),
    ("pull_down_fingers", ["XMN1", "XMN2"],     "ng"),
    ("pull_up_w",         ["XMP1", "XMP2"],     "w"),
    ("pull_up_l",         ["XMP1", "XMP2"],     "l"),
    ("out_nmos_w",        ["XMN3"],             "w"),
    ("out_pmos_w",        ["XMP3"],             "w"),
]


# ----------------------------------------------------------------------------
# Helpers
# ----------------------------------------------------------------------------

def settings(device):
    return dict(device.params, ng=device.params.get("ng", 1), m=device.params.get("m", 1))


def schematic_value(device, parameter):
    if parameter == "finger w":
        return device.width / settings(device)["ng"]
    return settings(device)[parameter]


def variant_devices(point, folder):
    """Devices of the schematic that the generator writes for a sweep point."""
    path = folder / f"{point.name}.spice"
    path.write_text(xc.schematic(KIT, point.name, library.xc_sizes(point.values(), KIT.grid)))
    return {device.name.upper(): device for device in read_subckt(path, point.name).devices}


def aspect(device):
    return device.width / device.length


# ----------------------------------------------------------------------------
# Schematic and generator agree
# ----------------------------------------------------------------------------

def test_every_generator_size_compared():
    assert sorted(row[0] for row in GENERATOR) == sorted(field.name for field in fields(Sizes))


@pytest.mark.parametrize("field, names, parameter", GENERATOR)
def test_schematic_sizes_are_generator_defaults(field, names, parameter):
    devices = {device.name.upper(): device for device in read_subckt(SCHEMATIC, CELL).devices}
    expected = getattr(Sizes(), field)
    for name in names:
        assert schematic_value(devices[name], parameter) == pytest.approx(expected, rel=1e-9), name


# ----------------------------------------------------------------------------
# Sweep points
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("point", sweep.POINTS, ids=lambda point: point.name)
def test_point_inside_pcell_ranges(point):
    sizes = library.xc_sizes(point.values(), KIT.grid)
    xc.check_sizes(KIT, sizes)
    assert (sizes.pull_down_w, sizes.pull_down_fingers, sizes.pull_up_w, sizes.pull_up_l) == pytest.approx(
        (point.pull_down_w, point.fingers, point.pull_up_w, point.pull_up_l), rel=1e-9)


@pytest.mark.parametrize("point", sweep.POINTS, ids=lambda point: point.name)
def test_point_ratio_is_the_variant_schematic(point, tmp_path):
    devices = variant_devices(point, tmp_path)
    assert aspect(devices["XMN1"]) / aspect(devices["XMP1"]) == pytest.approx(point.ratio, rel=1e-9)


def test_ratio_by_hand():
    # (3.00 / 0.45) / (0.30 / 0.45) = 10.0 and (1.0 / 0.45) / (0.30 / 0.90) = 6.67
    assert sweep.CHOSEN.ratio == pytest.approx(10.0, rel=1e-9)
    assert sweep.Point(1.0, 1, 0.30, 0.90).ratio == pytest.approx(6.667, rel=1e-3)


def test_pull_down_length_is_the_hv_gate():
    assert sweep.PULL_DOWN_L == KIT.rule("Gat_a3")


def test_chosen_point_is_the_cell(tmp_path):
    assert sweep.CHOSEN in sweep.POINTS
    assert library.xc_sizes(sweep.CHOSEN.values(), KIT.grid) == Sizes()
    cell = {device.name.upper(): device for device in read_subckt(SCHEMATIC, CELL).devices}
    chosen = variant_devices(sweep.CHOSEN, tmp_path)
    assert aspect(cell["XMN1"]) / aspect(cell["XMP1"]) == pytest.approx(aspect(chosen["XMN1"]) / aspect(chosen["XMP1"]))


def test_point_names_differ():
    assert len({point.name for point in sweep.POINTS}) == len(sweep.POINTS)
    assert len({point.bench for point in sweep.POINTS}) == len(sweep.POINTS)
    assert all(point.name.isidentifier() and point.bench.isidentifier() for point in sweep.POINTS)


# ----------------------------------------------------------------------------
# Bench copies
# ----------------------------------------------------------------------------

def test_variant_deck_renames_only_the_instance():
    text = sweep.BENCH.read_text()
    copy = sweep.variant_deck(text, "pos_lsup_xc_1_w1x1_p0p3_l0p6")
    assert len(copy.splitlines()) == len(text.splitlines())
    changed = [(old, new) for old, new in zip(text.splitlines(), copy.splitlines()) if old != new]
    assert changed == [("Xdut   a  x  vdd  vddh  0  pos_lsup_xc_1", "Xdut   a  x  vdd  vddh  0  pos_lsup_xc_1_w1x1_p0p3_l0p6")]


@pytest.mark.parametrize("edit, count", [
    (lambda text: text.replace("0  pos_lsup_xc_1\n", "0  sg13g2_LevelUp\n"),                          0),
    (lambda text: text.replace("Cload", "Xtwo   a  y  vdd  vddh  0  pos_lsup_xc_1\nCload"),               2),
])
def test_variant_deck_needs_one_instance(edit, count):
    with pytest.raises(BenchError, match=f"{count} times"):
        sweep.variant_deck(edit(sweep.BENCH.read_text()), "pos_lsup_xc_1_w1x1_p0p3_l0p6")


# ----------------------------------------------------------------------------
# Study configuration and corners
# ----------------------------------------------------------------------------

def test_config_copies_the_project():
    corners, project_library = sweep.project()
    points = sweep.POINTS[:2]
    config = tomllib.loads(sweep.config_text(points, corners, project_library, sweep.STUDY))
    assert config["kind"] == "cells"
    assert config["library"]["cells"] == [point.name for point in points]
    assert config["library"]["joined"] == read_toml(sweep.CONFIG)["library"]["joined"]
    assert config["library"]["bias"] == read_toml(sweep.CONFIG)["library"]["bias"]
    assert [entry["deck"] for entry in config["bench"]] == [
        f"build/ratio/variants/benches/{point.bench}.sp" for point in points]

    # every corner of the project, every key but the Liberty files
    expected = [dict(name=corner.name, process=corner.process, vdd=corner.vdd, temp=corner.temp, res=corner.res,
                     cap=corner.cap, params=corner.params) for corner in read_corners(sweep.CONFIG, ROOT)]
    assert config["corner"] == expected


def test_study_corners_are_project_corners():
    names = [corner.name for corner in read_corners(sweep.CONFIG, ROOT)]
    assert sorted(sweep.CORNERS) == sorted(names)
    assert set(sweep.SWEEP_CORNERS) <= set(names)


@pytest.mark.parametrize("name", [name for name, short in sweep.CORNERS.items() if short in eq1.CORNERS])
def test_equation_one_corner_is_the_project_corner(name):
    corner = next(each for each in read_corners(sweep.CONFIG, ROOT) if each.name == name)
    section, vdd, vddh, temp = eq1.CORNERS[sweep.CORNERS[name]]
    assert (section, vdd, vddh, temp) == (f"mos_{corner.process}", corner.vdd, corner.params["vddh"], corner.temp)


def test_every_equation_one_corner_named():
    assert set(eq1.DC_CORNERS) == set(eq1.CORNERS)
    assert set(eq1.CORNERS) <= set(sweep.CORNERS.values())
    assert {sweep.CORNERS[name] for name in sweep.SWEEP_CORNERS} <= set(eq1.CORNERS)
