# ============================================================================
# test_block_pdn.py  the block's PDN and row scripts on several cores
# ============================================================================
import os
import re
import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
SCRIPT = ROOT / "tests" / "cases" / "block_floorplan.tcl"
FLOW_HOME = os.environ.get("FLOW_HOME", "/opt/orfs/flow")


STRAPS = {"POSHCELLS_STRAP_PITCH": "60.0", "POSHCELLS_STRAP_OFFSET": "15.0", "POSHCELLS_STRAP_WIDTH": "2.2"}


def floorplan(tmp_path, core_right, drop=None, shift=None, core_top=71.82, **settings):
    if shutil.which("openroad") is None:
        pytest.fail("openroad is not on PATH")
    straps = dict(STRAPS)
    straps.update({f"POSHCELLS_STRAP_{name.upper()}": value for name, value in settings.items()})
    straps = {name: value for name, value in straps.items() if value is not None}
    environment = {name: value for name, value in os.environ.items() if not name.startswith("POSHCELLS_STRAP_")}
    environment.update(straps, FLOW_HOME=FLOW_HOME, PROJECT_DIR=str(ROOT),
                       DIE_AREA=f"0 0 {core_right + 9.6:.2f} {core_top + 11.34:.2f}",
                       CORE_AREA=f"9.6 11.34 {core_right:.2f} {core_top:.2f}")
    if drop:
        environment["DROP_STRAP"] = drop
    if shift:
        environment["CORE_SHIFT"] = str(shift)
    result = subprocess.run(["openroad", "-exit", "-no_init", "-threads", "1", str(SCRIPT)],
                            cwd=tmp_path, env=environment, capture_output=True, text=True)
    return result.returncode, result.stdout + result.stderr


def straps(output, net, layer):
    return sorted(int(centre) for centre in re.findall(rf"^strap {net} {layer} (\d+)$", output, re.M))


def test_block_core(tmp_path):
    code, output = floorplan(tmp_path, 69.6)
    assert code == 0, output
    assert "dh_rows: 8 double-height rows, 16 pos_tap_dh" in output
    assert straps(output, "VDDH", "Metal4") == [10600, 39600, 68600]
    assert straps(output, "VDD", "TopMetal1") == [24600]
    assert straps(output, "VSS", "TopMetal1") == [54600]
    # 16 of 125 sites left out around the two straps
    pieces = sorted(re.findall(r"^row ROW_16_\d+ (\d+) (\d+)$", output, re.M))
    assert pieces == [("26400", "55"), ("56640", "27"), ("9600", "27")]
    assert "All shapes on net VDDH are connected" in output


def test_wide_core_keeps_every_strap(tmp_path):
    code, output = floorplan(tmp_path, 489.6)
    assert code == 0, output
    assert len(straps(output, "VDD", "TopMetal1")) == 8
    assert len(straps(output, "VSS", "TopMetal1")) == 8
    vddh = straps(output, "VDDH", "Metal4")
    assert max(b - a for a, b in zip(vddh, vddh[1:])) <= 30000


def test_core_edge_next_to_a_strap(tmp_path):
    # 76.8 um: the right-edge VDDH strap at 75.8 meets the VDD strap at 75
    code, output = floorplan(tmp_path, 86.4)
    assert code != 0
    assert "would meet a TopMetal1 strap" in output


def test_core_corner_off_the_grid(tmp_path):
    # initialize_floorplan snaps the corner to the sites, so it is moved after
    code, output = floorplan(tmp_path, 69.6, shift=100)
    assert code != 0
    assert "not x on the 0.48 um Metal2 grid" in output


@pytest.mark.parametrize("drop, gap", [("VDD 84600", "24.6 and 129.6"), ("VDD 24600", "9.6 and 84.6")])
def test_missing_strap(tmp_path, drop, gap):
    code, output = floorplan(tmp_path, 129.6, drop=drop)
    assert code != 0
    assert f"a TopMetal1 strap of VDD is missing between x = {gap} um" in output


def test_no_strap_at_all(tmp_path):
    code, output = floorplan(tmp_path, 69.6, drop="VSS 54600")
    assert code != 0
    assert "no TopMetal1 strap of VSS found" in output


# ----------------------------------------------------------------------------
# Strap settings
# ----------------------------------------------------------------------------

def test_other_straps(tmp_path):
    # 48 um pitch, 2.4 um straps from 12 um: VDD at 12, 60 and 108, VSS at 36
    # and 84, VDDH at the core edges and every 24 um
    code, output = floorplan(tmp_path, 129.6, pitch="48.0", offset="12.0", width="2.4")
    assert code == 0, output
    assert straps(output, "VDD", "TopMetal1") == [21600, 69600, 117600]
    assert straps(output, "VSS", "TopMetal1") == [45600, 93600]
    assert straps(output, "VDDH", "Metal4") == [10600, 33600, 57600, 81600, 105600, 128600]


@pytest.mark.parametrize("name, value, message", [
    ("pitch", None, "POSHCELLS_STRAP_PITCH must be a length in um, not nothing"),
    ("width", "2.2um", "POSHCELLS_STRAP_WIDTH must be a length in um, not '2.2um'"),
    ("offset", "", "POSHCELLS_STRAP_OFFSET must be a length in um, not ''"),
    ("width", "1.99", "POSHCELLS_STRAP_WIDTH = 1.99 um is under the TopMetal2 width of 2.0 um"),
    ("width", "2.205", "POSHCELLS_STRAP_WIDTH = 2.205 um is not a multiple of 0.01 um"),
    ("offset", "15.002", "POSHCELLS_STRAP_OFFSET = 15.002 um is not a multiple of 0.005 um"),
    # the room for VDDH straps binds before the space between straps
    ("pitch", "8.39", "leaves 1.995 um between VDD and VSS straps of 2.2 um, under the TopMetal2 space of 2.0 um"),
    ("pitch", "20.39", "leaves no room for VDDH straps between TopMetal1 straps of 2.2 um; it must be 20.40 um"),
    ("pitch", "200.02", "would put the VDDH straps, at half the pitch, more than 100.0 um apart"),
    ("offset", "5.595", "puts a TopMetal1 strap next to a VDDH strap; with this pitch and width it must lie from "
                        "5.600 to 25.400 um"),
    ("offset", "25.405", "must lie from 5.600 to 25.400 um"),
])
def test_strap_setting_refused(tmp_path, name, value, message):
    code, output = floorplan(tmp_path, 69.6, **{name: value})
    assert code != 0
    assert message in output


@pytest.mark.parametrize("core_right, core_top, settings", [
    (69.6, 71.82, {"width": "2.0"}),
    (72.0, 71.82, {"pitch": "20.4", "offset": "5.6"}),
    (134.4, 132.3, {"pitch": "200.0"}),
    (69.6, 71.82, {"offset": "5.6"}),
    (72.0, 71.82, {"offset": "25.4"}),
])
def test_strap_setting_at_its_limit(tmp_path, core_right, core_top, settings):
    code, output = floorplan(tmp_path, core_right, core_top=core_top, **settings)
    assert code == 0, output
    assert "All shapes on net VDDH are connected" in output


@pytest.mark.parametrize("core_right, core_top", [(56.16, 71.82), (69.6, 56.70)])
def test_core_too_small_for_the_straps(tmp_path, core_right, core_top):
    # 15 + 30 + 2.2 um is needed each way with the default straps
    code, output = floorplan(tmp_path, core_right, core_top=core_top)
    assert code != 0
    assert "too small for a VDD and a VSS strap" in output
    assert "it must be 47.20 um or more each way" in output


def test_core_just_large_enough_for_the_straps(tmp_path):
    # 13 kit rows, 49.14 um
    code, output = floorplan(tmp_path, 69.6, core_top=60.48)
    assert code == 0, output
