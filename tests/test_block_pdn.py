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


def floorplan(tmp_path, core_right, drop=None, shift=None):
    if shutil.which("openroad") is None:
        pytest.fail("openroad is not on PATH")
    environment = dict(os.environ, FLOW_HOME=FLOW_HOME, PROJECT_DIR=str(ROOT),
                       DIE_AREA=f"0 0 {core_right + 9.6:.2f} 83.16",
                       CORE_AREA=f"9.6 11.34 {core_right:.2f} 71.82")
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
