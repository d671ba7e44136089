# ============================================================================
# test_flow_include.py  the flow fragment in a design's config.mk
# ============================================================================
import re
import shutil
import subprocess
from pathlib import Path

import pytest

from edits import edited

ROOT = Path(__file__).resolve().parents[1]
FRAGMENT = ROOT / "flow" / "poshcells.mk"
CASES = ROOT / "tests" / "cases"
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


# ----------------------------------------------------------------------------
# Domain check at every corner
# ----------------------------------------------------------------------------
# corner, VDD of its voltage_map and its Liberty in lib/
CORNERS = [
    ("typ",  "1.2",  "typ_1p20V_3p30V_25C"),
    ("slow", "1.08", "slow_1p08V_3p00V_125C"),
    ("fast", "1.32", "fast_1p32V_3p60V_m40C"),
]


def corner_files(tmp_path, corner, vdd, liberty):
    """A kit stand-in at the corner's VDD and the library's corner Liberty."""
    kit = edited(tmp_path, CASES / "domain_kit.lib", "nom_voltage : 1.2;", f"nom_voltage : {vdd};",
                 f"kit_{corner}.lib")
    return [str(kit), str(ROOT / "lib" / f"poshcells_{liberty}.lib")]


def domain_design(tmp_path, lines=(), off_corner=None):
    """A finished run of the domain slice, its Liberty set as the platform sets it."""
    results = tmp_path / "results"
    results.mkdir()
    shutil.copy(CASES / "domain_slice.v", results / "6_final.v")
    files = {}
    for corner, vdd, liberty in CORNERS:
        # a kit stand-in away from its corner's VDD faults that corner alone
        files[corner] = corner_files(tmp_path, corner, "1.5" if corner == off_corner else vdd, liberty)
    config = design(tmp_path, [f"RESULTS_DIR = {results}\n", f"POSHCELLS_PORTS = {CASES / 'domain_slice.ports'}\n",
                               "CORNERS = typ slow fast\n"]
                    + [f"{corner.upper()}_LIB_FILES = {' '.join(files[corner])}\n" for corner in files]
                    + ["LIB_FILES = $(TYP_LIB_FILES)\n"] + list(lines))
    return config, files


def domain_run(config, *options):
    return subprocess.run(["make", "-s", "-f", str(config), *options, "poshcells-domain"],
                          capture_output=True, text=True)


def domain_calls(text):
    """The Liberty files of every domain call of a dry run."""
    calls = re.findall(r"-m poshcells\.domain \S+ --liberty (.*?) --ports ", text)
    return [call.split() for call in calls]


def passed(names):
    lines = []
    for name in names:
        lines += [f"poshcells-domain: {name}",
                  "domain check passed: 5 nets checked, 1 crossing at level-shifter inputs, 4 port bits"]
    return lines


def test_domain_check_calls_every_corner(tmp_path):
    config, files = domain_design(tmp_path)
    result = domain_run(config, "-n")
    assert result.returncode == 0, result.stderr
    assert domain_calls(result.stdout) == [files["typ"], files["slow"], files["fast"]]


def test_domain_check_passes_at_every_corner(tmp_path):
    config, _ = domain_design(tmp_path)
    result = domain_run(config)
    assert result.returncode == 0, result.stderr
    assert result.stdout.splitlines() == passed(["TYP_LIB_FILES", "SLOW_LIB_FILES", "FAST_LIB_FILES"])


@pytest.mark.parametrize("corner", ["typ", "fast"])
def test_domain_fault_at_one_corner_fails(tmp_path, corner):
    config, _ = domain_design(tmp_path, off_corner=corner)
    result = domain_run(config)
    assert result.returncode != 0
    assert [line for line in result.stdout.splitlines() if line.startswith("poshcells-domain:")] == [
        "poshcells-domain: TYP_LIB_FILES", "poshcells-domain: SLOW_LIB_FILES", "poshcells-domain: FAST_LIB_FILES"]
    assert "domain: 4 supply-domain faults in" in result.stderr
    assert f"poshcells-domain: supply-domain check failed with {corner.upper()}_LIB_FILES\n" in result.stderr


def test_domain_check_of_one_corner(tmp_path):
    config, files = domain_design(tmp_path, ["CORNERS = slow\n"])
    assert domain_calls(domain_run(config, "-n").stdout) == [files["slow"]]
    result = domain_run(config)
    assert result.returncode == 0, result.stderr
    assert result.stdout.splitlines() == passed(["SLOW_LIB_FILES"])


def test_domain_check_without_corners_reads_lib_files(tmp_path):
    config, files = domain_design(tmp_path, ["CORNERS =\n"])
    assert domain_calls(domain_run(config, "-n").stdout) == [files["typ"]]
    result = domain_run(config)
    assert result.returncode == 0, result.stderr
    assert result.stdout.splitlines() == passed(["LIB_FILES"])


@pytest.mark.parametrize("lines, empty", [
    (["CORNERS = typ slow fast cold\n"], "COLD_LIB_FILES"),
    (["SLOW_LIB_FILES =\n"], "SLOW_LIB_FILES"),
    (["CORNERS =\n", "LIB_FILES =\n"], "LIB_FILES"),
])
def test_corner_without_liberty_fails(tmp_path, lines, empty):
    config, _ = domain_design(tmp_path, lines)
    for options in (["-n"], []):
        result = domain_run(config, *options)
        assert result.returncode != 0
        assert result.stdout == ""
        assert f"poshcells.mk: {empty} is empty, so poshcells-domain has no Liberty to read" in result.stderr


def test_corner_liberty_missing(tmp_path):
    config, _ = domain_design(tmp_path, [f"FAST_LIB_FILES = {tmp_path / 'none.lib'}\n"])
    result = domain_run(config)
    assert result.returncode != 0
    assert f"domain: Liberty {tmp_path / 'none.lib'} is missing" in result.stderr
    assert "poshcells-domain: supply-domain check failed with FAST_LIB_FILES\n" in result.stderr


def test_final_netlist_missing(tmp_path):
    config, _ = domain_design(tmp_path)
    (tmp_path / "results" / "6_final.v").unlink()
    result = domain_run(config)
    assert result.returncode != 0
    assert result.stderr.count("6_final.v is missing") == 3
    assert "failed with TYP_LIB_FILES SLOW_LIB_FILES FAST_LIB_FILES\n" in result.stderr
