# ============================================================================
# test_flow_include.py  the flow fragment in a design's config.mk
# ============================================================================
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
FRAGMENT = ROOT / "flow" / "poshcells.mk"
LIBRARY = ["pos_lsup_xc_1", "pos_lsup_pu_1", "pos_lsup_pu_2", "pos_tap_dh", "pos_fill_dh"]
SHOWN = ["ADDITIONAL_LEFS", "ADDITIONAL_GDS", "ADDITIONAL_TYP_LIBS", "ADDITIONAL_SLOW_LIBS", "ADDITIONAL_FAST_LIBS",
         "DONT_USE_CELLS", "ADDITIONAL_SITES", "PDN_TCL", "PRE_FLOORPLAN_TCL", "DONT_BUFFER_PORTS",
         "POSHCELLS_STRAP_PITCH", "POSHCELLS_STRAP_OFFSET", "POSHCELLS_STRAP_WIDTH"]


def design(tmp_path, lines, gds=LIBRARY):
    """A config.mk with the given lines before the include, and GDS stand-ins."""
    gds_dir = tmp_path / "gds"
    gds_dir.mkdir(exist_ok=True)
    for cell in gds:
        (gds_dir / f"{cell}.gds").write_text("stand-in\n")
    ports = tmp_path / "ports"
    ports.write_text("a VDD\nx VDDH\n")
    config = tmp_path / "config.mk"
    shown = "\n".join(f"\t@echo '{name}=$({name})'" for name in SHOWN)
    config.write_text(f"POSHCELLS_PORTS = {ports}\nPOSHCELLS_GDS_DIR = {gds_dir}\n" + "".join(lines)
                      + f"include {FRAGMENT}\n\nshow:\n{shown}\n")
    return config


def run(config, *arguments):
    result = subprocess.run(["make", "-s", "-f", str(config), "show", *arguments],
                            capture_output=True, text=True)
    values = dict(line.split("=", 1) for line in result.stdout.splitlines() if "=" in line)
    return result.returncode, values, result.stderr


def test_library_views_and_hooks(tmp_path):
    code, values, errors = run(design(tmp_path, []))
    assert code == 0, errors
    lefs = values["ADDITIONAL_LEFS"].split()
    assert lefs[0] == str(ROOT / "lef" / "poshcells_site.lef")
    assert sorted(Path(lef).stem for lef in lefs[1:]) == sorted(LIBRARY)
    assert sorted(Path(gds).stem for gds in values["ADDITIONAL_GDS"].split()) == sorted(LIBRARY)
    assert values["ADDITIONAL_TYP_LIBS"] == str(ROOT / "lib" / "poshcells_typ_1p20V_3p30V_25C.lib")
    assert values["ADDITIONAL_SLOW_LIBS"] == str(ROOT / "lib" / "poshcells_slow_1p08V_3p00V_125C.lib")
    assert values["ADDITIONAL_FAST_LIBS"] == str(ROOT / "lib" / "poshcells_fast_1p32V_3p60V_m40C.lib")
    assert sorted(values["DONT_USE_CELLS"].split()) == sorted(LIBRARY)
    assert values["ADDITIONAL_SITES"] == "PosSiteDH"
    assert values["PDN_TCL"] == str(ROOT / "flow" / "pdn.tcl")
    assert values["PRE_FLOORPLAN_TCL"] == str(ROOT / "flow" / "dont_touch.tcl")
    assert values["DONT_BUFFER_PORTS"] == "1"
    assert (values["POSHCELLS_STRAP_PITCH"], values["POSHCELLS_STRAP_OFFSET"],
            values["POSHCELLS_STRAP_WIDTH"]) == ("60.0", "15.0", "2.2")


def test_design_lists_kept_and_frame_added(tmp_path):
    config = design(tmp_path, ["export ADDITIONAL_LEFS = own.lef\n", "POSHCELLS = pos_lsup_xc_1\n",
                               "POSHCELLS_STRAP_PITCH = 48.0\n"])
    code, values, errors = run(config)
    assert code == 0, errors
    lefs = values["ADDITIONAL_LEFS"].split()
    assert lefs[:2] == ["own.lef", str(ROOT / "lef" / "poshcells_site.lef")]
    assert sorted(Path(lef).stem for lef in lefs[2:]) == ["pos_fill_dh", "pos_lsup_xc_1", "pos_tap_dh"]
    assert values["POSHCELLS_STRAP_PITCH"] == "48.0"


@pytest.mark.parametrize("lines, message", [
    (["POSHCELLS = pos_lsup_xc_1 pos_nokit_1\n"], "pos_nokit_1 not in the library"),
    (["POSHCELLS_PORTS =\n"], "POSHCELLS_PORTS must name the file"),
    (["POSHCELLS_PORTS = /nonexistent/ports\n"], "/nonexistent/ports is missing"),
    (["POSHCELLS_LEF_DIR = /nonexistent\n"], "/nonexistent/poshcells_site.lef is missing"),
    (["POSHCELLS_PENDING = /nonexistent/pending\n"], "/nonexistent/pending is missing"),
    (["PDN_TCL = own_pdn.tcl\n"], "PDN_TCL is set by the design"),
    (["export PRE_FLOORPLAN_TCL = own.tcl\n"], "PRE_FLOORPLAN_TCL is set by the design"),
])
def test_refused(tmp_path, lines, message):
    code, _, errors = run(design(tmp_path, lines))
    assert code != 0
    assert message in errors


def test_missing_gds_names_the_layout_target(tmp_path):
    code, _, errors = run(design(tmp_path, [], gds=LIBRARY[:-1]))
    assert code != 0
    assert "pos_fill_dh.gds is missing; 'make layout'" in errors


def test_missing_liberty_gives_no_layout_hint(tmp_path):
    code, _, errors = run(design(tmp_path, ["POSHCELLS_LIB_DIR = /nonexistent\n"]))
    assert code != 0
    assert "poshcells_typ_1p20V_3p30V_25C.lib is missing" in errors
    assert "make layout" not in errors


def test_design_site_kept(tmp_path):
    code, values, errors = run(design(tmp_path, ["export ADDITIONAL_SITES = OwnSite\n"]))
    assert code == 0, errors
    assert values["ADDITIONAL_SITES"].split() == ["OwnSite", "PosSiteDH"]


def test_hook_of_the_library_itself_accepted(tmp_path):
    # the flow's sub-makes see the hooks again from the environment
    code, _, errors = run(design(tmp_path, [f"PDN_TCL = {ROOT / 'flow' / 'pdn.tcl'}\n"]))
    assert code == 0, errors
