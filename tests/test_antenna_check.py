# ============================================================================
# test_antenna_check.py  antenna verdict of the finished block
# ============================================================================
import os
import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
SCRIPT = ROOT / "flow" / "antenna_check.tcl"

# database and antenna count stand in for a routed block
HARNESS = """
rename read_db {}
proc read_db {path} {}
rename check_antennas {}
proc check_antennas {args} { return $::env(STAND_IN_NETS) }
proc ord::get_db_block {} { return stand_in_block }
proc stand_in_block {method} { return {clk rst_n code_hv} }
source {%s}
"""


def run(tmp_path, nets, database=True):
    if shutil.which("openroad") is None:
        pytest.fail("openroad is not on PATH")
    harness = tmp_path / "harness.tcl"
    harness.write_text(HARNESS % SCRIPT)
    odb = tmp_path / "6_final.odb"
    if database:
        odb.write_text("stand-in\n")
    environment = dict(os.environ, POSHCELLS_ODB=str(odb), STAND_IN_NETS=nets)
    result = subprocess.run(["openroad", "-exit", "-no_init", "-no_splash", str(harness)],
                            env=environment, capture_output=True, text=True)
    return result.returncode, result.stdout + result.stderr


def test_no_violation_passes(tmp_path):
    code, output = run(tmp_path, "0")
    assert code == 0, output
    assert "antenna_check: no antenna violation on 3 nets" in output


def test_one_violating_net_fails(tmp_path):
    code, output = run(tmp_path, "1")
    assert code != 0
    assert "1 nets break the antenna rules" in output


@pytest.mark.parametrize("nets", ["", "none", "2.5", "-1"])
def test_garbled_count_fails(tmp_path, nets):
    code, output = run(tmp_path, nets)
    assert code != 0
    assert "not a net count" in output


def test_missing_database_fails(tmp_path):
    code, output = run(tmp_path, "0", database=False)
    assert code != 0
    assert "POSHCELLS_ODB must name the final database" in output
