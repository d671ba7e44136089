# ============================================================================
# test_lef_library.py  built LEF against schematics and OpenROAD
# ============================================================================
import re
import shutil
import subprocess
from pathlib import Path

import pytest

from poshcells import spice, tech

ROOT = Path(__file__).resolve().parents[1]
CELLS = ("pos_lsup_xc_1", "pos_tap_dh", "pos_fill_dh")
ROUNDING = 0.0001


def pin_block(text, port):
    match = re.search(rf"^  PIN {port}\n(.*?)^  END {port}\n", text, re.S | re.M)
    assert match, f"no PIN {port}"
    return match.group(1)


def gate_area(block):
    values = re.findall(r"^\s*ANTENNAGATEAREA (\S+) LAYER Metal1 ;$", block, re.M)
    assert len(values) == 1, block
    return float(values[0])


# ----------------------------------------------------------------------------
# Gate area against the schematic
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("name", CELLS)
def test_input_gate_area_matches_schematic(name):
    subckt = spice.read_subckt(ROOT / "cells" / f"{name}.spice", name)
    text = (ROOT / "lef" / f"{name}.lef").read_text()
    for port, direction in subckt.pininfo.items():
        if direction != "INPUT":
            continue
        # The width w already holds every finger, so ng is not applied again.
        expected = sum(device.width * device.length * device.params.get("m", 1)
                       for device in subckt.devices if device.nets[1] == port)
        assert expected > 0, f"{name} pin {port} drives no gate in the schematic"
        assert abs(gate_area(pin_block(text, port)) - expected) <= ROUNDING


def test_shifter_input_gate_area_by_hand():
    # MN0 0.40 x 0.13, MP0 0.55 x 0.13 and MN1 3.00 x 0.45
    text = (ROOT / "lef" / "pos_lsup_xc_1.lef").read_text()
    expected = 0.40 * 0.13 + 0.55 * 0.13 + 3.00 * 0.45
    assert abs(gate_area(pin_block(text, "A")) - expected) <= ROUNDING
    assert abs(expected - 1.4735) < 1e-9


# ----------------------------------------------------------------------------
# OpenROAD
# ----------------------------------------------------------------------------

def test_openroad_reads_lef_cleanly(tmp_path):
    openroad = shutil.which("openroad")
    assert openroad, "openroad is not on PATH"

    kit = tech.current()
    files = [kit.kit_root / "libs.ref/sg13g2_stdcell/lef/sg13g2_tech.lef", ROOT / "lef" / "poshcells_site.lef"]
    files += [ROOT / "lef" / f"{name}.lef" for name in CELLS]
    script = tmp_path / "read_lef.tcl"
    script.write_text("".join(f"read_lef {path}\n" for path in files))

    result = subprocess.run([openroad, "-no_init", "-exit", str(script)], cwd=tmp_path,
                            capture_output=True, text=True, timeout=30)
    output = result.stdout + result.stderr
    assert result.returncode == 0, output
    problems = [line for line in output.splitlines() if "WARNING" in line.upper() or "ERROR" in line.upper()]
    assert not problems, output
    assert output.count("created 1 library cells") == len(CELLS), output


# ----------------------------------------------------------------------------
# Class of the cells that are not logic
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("name, wanted", [("pos_lsup_xc_1", "CORE"), ("pos_tap_dh", "CORE WELLTAP"),
                                          ("pos_fill_dh", "CORE SPACER")])
def test_macro_class(name, wanted):
    text = (ROOT / "lef" / f"{name}.lef").read_text()
    assert re.findall(r"^  CLASS (.*) ;$", text, re.M) == [wanted]
