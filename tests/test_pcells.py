# ============================================================================
# test_pcells.py  PCells drawn inside KLayout from strings
# ============================================================================
import json
import math
import shutil
import subprocess
from pathlib import Path

import pytest

from poshcells import tech

ROOT = Path(__file__).resolve().parent.parent
PROBE = ROOT / "tests" / "pcell_probe.py"
TIMEOUT = 60

KIT = tech.current()
GRID = KIT.grid


def key(name, purpose="drawing"):
    return "{}/{}".format(*KIT.layer(name, purpose))


ACTIV = key("Activ")
CONT = key("Cont")
PSD = key("pSD")
NWELL = key("NWell")
OXIDE = key("ThickGateOx")
METAL1 = key("Metal1")
METAL1_PIN = key("Metal1", "pin")
METAL1_TEXT = key("Metal1", "text")
BOUNDARY = key("prBoundary", "boundary")

LENGTHS = {"sg13_lv_nmos": "0.13u", "sg13_lv_pmos": "0.13u", "sg13_hv_nmos": "0.45u", "sg13_hv_pmos": "0.45u"}


# ----------------------------------------------------------------------------
# Cases
# ----------------------------------------------------------------------------

DRAWN = {
    # devices at their least length and width
    "hv_nmos least": ("pos_mos", {"device": "sg13_hv_nmos", "w": "0.3u", "l": "0.45u", "fingers": "1"}),
    "hv_pmos least": ("pos_mos", {"device": "sg13_hv_pmos", "w": "0.3u", "l": "0.4u", "fingers": "1"}),
    "lv_nmos least": ("pos_mos", {"device": "sg13_lv_nmos", "w": "0.3u", "l": "0.13u", "fingers": "1"}),
    "lv_pmos least": ("pos_mos", {"device": "sg13_lv_pmos", "w": "300n", "l": "130n", "fingers": "1"}),

    # primitives
    "diffusion default": ("pos_diffusion", {}),
    "diffusion p hv": ("pos_diffusion", {"polarity": "p", "oxide": "hv", "w": "0.5u", "l": "2u"}),
    "tie substrate lv": ("pos_tie", {"kind": "substrate", "oxide": "lv", "l": "2u"}),
    "tie substrate hv": ("pos_tie", {"kind": "substrate", "oxide": "hv", "l": "2u"}),
    "tie well lv": ("pos_tie", {"kind": "well", "oxide": "lv", "l": "2u"}),
    "tie well hv": ("pos_tie", {"kind": "well", "oxide": "hv", "l": "2u"}),
    "pair hv_pmos": ("pos_cross_pair", {"device": "sg13_hv_pmos", "w": "0.5u", "l": "0.5u", "rise": "1.5u"}),
    "pair lv_nmos": ("pos_cross_pair", {"device": "sg13_lv_nmos", "w": "0.3u", "l": "0.3u", "rise": "1.24u"}),
    "pin default": ("pos_pin", {}),
    "pin three": ("pos_pin", {"port": "B", "x": "0.96u", "y": "0.84u", "points": "3"}),

    # cells
    "xc default": ("pos_lsup_xc_1", {}),
    "pu1 default": ("pos_lsup_pu_1", {}),
    "pu2 default": ("pos_lsup_pu_2", {}),
    "tap default": ("pos_tap_dh", {}),
    "fill default": ("pos_fill_dh", {}),
    "fill widest": ("pos_fill_dh", {"sites": "16"}),
}
for device, length in LENGTHS.items():
    DRAWN[f"mos {device}"] = ("pos_mos", {"device": device, "w": "2u", "l": length, "fingers": "3"})

REFUSED = {
    # devices just past each end
    "hv_nmos short": ("pos_mos", {"device": "sg13_hv_nmos", "l": "0.445u"}, "l = 0.445u is outside 0.45u to 10u"),
    "hv_pmos short": ("pos_mos", {"device": "sg13_hv_pmos", "l": "0.395u"}, "l = 0.395u is outside 0.4u to 10u"),
    "lv_nmos short": ("pos_mos", {"device": "sg13_lv_nmos", "l": "0.125u"}, "l = 0.125u is outside 0.13u to 10u"),
    "lv_pmos short": ("pos_mos", {"device": "sg13_lv_pmos", "l": "0.125u"}, "l = 0.125u is outside 0.13u to 10u"),
    "lv_pmos long": ("pos_mos", {"device": "sg13_lv_pmos", "l": "10.005u"}, "l = 10.005u is outside 0.13u to 10u"),
    "narrow": ("pos_mos", {"device": "sg13_hv_nmos", "w": "0.2u", "l": "0.45u"}, "w = 0.2u is outside 0.3u to 10u"),
    "just narrow": ("pos_mos", {"device": "sg13_hv_nmos", "w": "0.295u", "l": "0.45u"}, "w = 0.295u is outside"),
    "just wide": ("pos_mos", {"device": "sg13_lv_nmos", "w": "10.005u"}, "w = 10.005u is outside 0.3u to 10u"),
    "no unit": ("pos_mos", {"device": "sg13_hv_nmos", "l": "0.45"}, "l = '0.45' is not a length"),
    "not a number": ("pos_mos", {"device": "sg13_hv_nmos", "l": "abc"}, "l = 'abc' is not a length"),
    "no fingers": ("pos_mos", {"device": "sg13_hv_nmos", "l": "0.45u", "fingers": "0"}, "fingers = 0 is outside 1 to 64"),
    "many fingers": ("pos_mos", {"device": "sg13_lv_nmos", "fingers": "65"}, "fingers = 65 is outside 1 to 64"),
    "unknown device": ("pos_mos", {"device": "sg13_hv_nfet", "l": "0.45u"}, "'sg13_hv_nfet' is not one of"),
    "unknown gate side": ("pos_mos", {"gate": "left"}, "gate = 'left' is not one of top, bottom, none"),

    # diffusions and ties
    "diffusion narrow": ("pos_diffusion", {"w": "0.295u"}, "w = 0.295u is outside 0.3u to 10u"),
    "diffusion wide": ("pos_diffusion", {"w": "10.005u"}, "w = 10.005u is outside 0.3u to 10u"),
    "diffusion short": ("pos_diffusion", {"l": "0.295u"}, "l = 0.295u is outside 0.3u to 20u"),
    "diffusion long": ("pos_diffusion", {"l": "20.005u"}, "l = 20.005u is outside 0.3u to 20u"),
    "diffusion polarity": ("pos_diffusion", {"polarity": "x"}, "polarity = 'x' is not one of n, p"),
    "diffusion oxide": ("pos_diffusion", {"oxide": "mv"}, "oxide = 'mv' is not one of lv, hv"),
    "tie short": ("pos_tie", {"l": "0.295u"}, "l = 0.295u is outside 0.3u to 20u"),
    "tie long": ("pos_tie", {"l": "20.005u"}, "l = 20.005u is outside 0.3u to 20u"),
    "diffusion under Act.d": ("pos_diffusion", {"w": "0.3u", "l": "0.405u"},
                              "l = 0.405u is outside 0.41u to 20u, the least Activ area at w = 0.3u"),
    "diffusion under Act.d, wider": ("pos_diffusion", {"w": "0.305u", "l": "0.395u"},
                                     "l = 0.395u is outside 0.4u to 20u, the least Activ area at w = 0.305u"),
    "tie under Act.d": ("pos_tie", {"l": "0.405u"}, "l = 0.405u is outside 0.41u to 20u"),
    "tie kind": ("pos_tie", {"kind": "deep"}, "kind = 'deep' is not one of substrate, well"),

    # cross-coupled pair
    "pair narrow": ("pos_cross_pair", {"w": "0.295u"}, "w = 0.295u is outside 0.3u to 10u"),
    "pair wide": ("pos_cross_pair", {"w": "10.005u", "rise": "12u"}, "w = 10.005u is outside 0.3u to 10u"),
    "pair long": ("pos_cross_pair", {"l": "10.005u"}, "l = 10.005u is outside 0.4u to 10u"),
    "pair short": ("pos_cross_pair", {"l": "0.395u"}, "l = 0.395u is outside 0.4u to 10u"),
    "pair lv short": ("pos_cross_pair", {"device": "sg13_lv_nmos", "l": "0.295u"}, "l = 0.295u is outside 0.3u to 10u"),
    "pair low rise": ("pos_cross_pair", {"w": "0.5u", "rise": "0.935u"}, "rise = 0.935u is outside 0.94u to 20u"),
    "pair high rise": ("pos_cross_pair", {"rise": "20.005u"}, "rise = 20.005u is outside 0.74u to 20u"),

    # pin stubs
    "pin off track": ("pos_pin", {"x": "0.5u"}, "off the 0.48 um track grid"),
    "pin one point": ("pos_pin", {"points": "1"}, "points = 1 is outside 2 to 16"),
    "pin many points": ("pos_pin", {"points": "17"}, "points = 17 is outside 2 to 16"),
    "pin negative x": ("pos_pin", {"x": "-0.48u"}, "x = '-0.48u' is not a length"),
    "pin far x": ("pos_pin", {"x": "100.32u"}, "x = '100.32u' is outside 0u to 100u"),
    "pin far y": ("pos_pin", {"y": "100.38u"}, "y = '100.38u' is outside 0u to 100u"),
    "pin bad port": ("pos_pin", {"port": "A B"}, "port = 'A B' is not a name"),

    # cells
    "fill one site": ("pos_fill_dh", {"sites": "1"}, "sites = 1 is outside 2 to 16"),
    "fill too wide": ("pos_fill_dh", {"sites": "17"}, "sites = 17 is outside 2 to 16"),
    "xc pull-down narrow": ("pos_lsup_xc_1", {"pull_down_w": "0.295u"}, "pull_down_w = 0.295u is outside 0.3u to 1.035u"),
    "xc pull-down wide": ("pos_lsup_xc_1", {"pull_down_w": "1.04u"}, "pull_down_w = 1.04u is outside 0.3u to 1.035u"),
    "xc pull-down 1.2u": ("pos_lsup_xc_1", {"pull_down_w": "1.2u"}, "pull_down_w = 1.2u is outside 0.3u to 1.035u"),
    "xc no fingers": ("pos_lsup_xc_1", {"pull_down_fingers": "0"}, "pull_down_fingers = 0 is outside 1 to 3"),
    "xc four fingers": ("pos_lsup_xc_1", {"pull_down_fingers": "4"}, "pull_down_fingers = 4 is outside 1 to 3"),
    "xc pull-up narrow": ("pos_lsup_xc_1", {"pull_up_w": "0.295u"}, "pull_up_w = 0.295u is outside 0.3u to 0.37u"),
    "xc pull-up wide": ("pos_lsup_xc_1", {"pull_up_w": "0.375u"}, "pull_up_w = 0.375u is outside 0.3u to 0.37u"),
    "xc pull-up wide, narrow pull-down": ("pos_lsup_xc_1", {"pull_down_w": "0.5u", "pull_up_w": "0.395u"},
                                          "pull_up_w = 0.395u is outside 0.3u to 0.39u"),
    "xc pull-up short": ("pos_lsup_xc_1", {"pull_up_l": "0.395u"}, "pull_up_l = 0.395u is outside 0.4u to 2u"),
    "xc pull-up long": ("pos_lsup_xc_1", {"pull_up_l": "2.005u"}, "pull_up_l = 2.005u is outside 0.4u to 2u"),
}

# each end of each range, drawn
ENDS = {
    "mos wide": ("pos_mos", {"device": "sg13_hv_pmos", "w": "10u", "l": "10u", "fingers": "2"}),
    "mos many fingers": ("pos_mos", {"device": "sg13_lv_nmos", "fingers": "64", "gate": "bottom"}),
    "diffusion widest": ("pos_diffusion", {"w": "10u", "l": "20u"}),
    "tie shortest": ("pos_tie", {"l": "0.41u"}),
    "diffusion shortest": ("pos_diffusion", {"w": "0.305u", "l": "0.4u"}),
    "pair lv shortest": ("pos_cross_pair", {"device": "sg13_lv_pmos", "l": "0.3u"}),
    "tie longest": ("pos_tie", {"kind": "well", "l": "20u"}),
    "pair lowest rise": ("pos_cross_pair", {"w": "0.5u", "rise": "0.94u"}),
    "pair highest rise": ("pos_cross_pair", {"w": "10u", "l": "10u", "rise": "20u"}),
    "pin farthest": ("pos_pin", {"x": "99.84u", "y": "84u", "points": "16"}),
    "pin origin": ("pos_pin", {"x": "0u", "y": "0u"}),
    "xc pull-down narrowest": ("pos_lsup_xc_1", {"pull_down_w": "0.3u"}),
    "xc pull-down widest": ("pos_lsup_xc_1", {"pull_down_w": "1.035u"}),
    "xc one finger": ("pos_lsup_xc_1", {"pull_down_fingers": "1"}),
    "xc pull-up widest": ("pos_lsup_xc_1", {"pull_up_w": "0.37u"}),
    "xc pull-up widest, narrow pull-down": ("pos_lsup_xc_1", {"pull_down_w": "0.5u", "pull_up_w": "0.39u"}),
    "xc pull-up shortest": ("pos_lsup_xc_1", {"pull_up_l": "0.4u"}),
    "xc pull-up longest": ("pos_lsup_xc_1", {"pull_up_l": "2u"}),
}
DRAWN.update(ENDS)

# pull_up_l over its whole range in 5 nm steps
PULL_UP_LENGTHS = [f"{400 + 5 * step}n" for step in range(321)]
for length in PULL_UP_LENGTHS:
    DRAWN[f"xc pull_up_l {length}"] = ("pos_lsup_xc_1", {"pull_up_l": length})


# ----------------------------------------------------------------------------
# Probe runs
# ----------------------------------------------------------------------------

def run_probe(*definitions):
    if shutil.which("klayout") is None:
        pytest.fail("klayout is not on PATH, so the PCells cannot be drawn")
    command = ["klayout", "-zz", "-r", str(PROBE)]
    for definition in definitions:
        command += ["-rd", definition]
    return subprocess.run(command, cwd=ROOT, capture_output=True, text=True, timeout=TIMEOUT)


def read_report(result, path):
    if result.returncode != 0:
        pytest.fail(f"pcell_probe exited with {result.returncode}:\n{result.stderr}")
    if not path.is_file():
        pytest.fail(f"pcell_probe wrote no report {path}:\n{result.stderr}")
    try:
        return json.loads(path.read_text())
    except json.JSONDecodeError as error:
        pytest.fail(f"pcell_probe report {path} is not JSON: {error}")


@pytest.fixture(scope="module")
def reports(tmp_path_factory):
    folder = tmp_path_factory.mktemp("probe")
    cases = {name: {"cell": cell, "params": values} for name, (cell, values) in DRAWN.items()}
    cases.update({name: {"cell": cell, "params": values} for name, (cell, values, _) in REFUSED.items()})
    cases["unknown cell"] = {"cell": "pos_nothing", "params": {}}
    (folder / "cases.json").write_text(json.dumps(cases))
    out = folder / "reports.json"
    return read_report(run_probe(f"cases={folder / 'cases.json'}", f"out={out}"), out)


def drawn(reports, name):
    report = reports[name]
    assert report["exception"] is None, f"{name}: {report['exception']}"
    assert report["found"], f"{name}: {report['cell']} is not in the library"
    assert report["errors"] == [], f"{name}: {report['errors']}"
    assert report["layers"], f"{name}: nothing drawn"
    return report


def size(box):
    x0, y0, x1, y1 = box
    return round(x1 - x0, 6), round(y1 - y0, 6)


def inside(inner, outer):
    return all(inner[k] >= outer[k] - 1e-9 for k in (0, 1)) and all(inner[k] <= outer[k] + 1e-9 for k in (2, 3))


def on_grid(value, pitch):
    return abs(value / pitch - round(value / pitch)) < 1e-6


# ----------------------------------------------------------------------------
# Devices
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("device", list(LENGTHS))
def test_mos_gates(reports, device):
    report = drawn(reports, f"mos {device}")
    length = float(LENGTHS[device].rstrip("u"))
    assert len(report["gates"]) == 3
    for gate in report["gates"]:
        assert size(gate) == pytest.approx((length, 2.0))


@pytest.mark.parametrize("device", list(LENGTHS))
def test_mos_layers(reports, device):
    report = drawn(reports, f"mos {device}")
    assert (OXIDE in report["layers"]) == ("_hv_" in device)
    assert (PSD in report["layers"]) == device.endswith("pmos")
    assert (NWELL in report["layers"]) == device.endswith("pmos")


@pytest.mark.parametrize("name, length", [
    ("hv_nmos least", 0.45), ("hv_pmos least", 0.4), ("lv_nmos least", 0.13), ("lv_pmos least", 0.13),
])
def test_mos_least(reports, name, length):
    report = drawn(reports, name)
    assert len(report["gates"]) == 1
    assert size(report["gates"][0]) == pytest.approx((length, 0.3))


@pytest.mark.parametrize("name", list(REFUSED))
def test_refused(reports, name):
    report = reports[name]
    fragment = REFUSED[name][2]
    assert report["exception"] is None, f"{name}: {report['exception']}"
    assert len(report["errors"]) == 1, f"{name}: {report['errors']}"
    assert fragment in report["errors"][0]
    assert report["layers"] == {} and report["texts"] == {}


def test_unknown_cell(reports):
    assert not reports["unknown cell"]["found"]


@pytest.mark.parametrize("name", list(DRAWN))
def test_shapes_on_grid(reports, name):
    report = drawn(reports, name)
    for layer, boxes in report["layers"].items():
        for box in boxes:
            assert all(on_grid(edge, GRID) for edge in box), f"{name}: {layer} box {box} is off the grid"


# ----------------------------------------------------------------------------
# Diffusions and ties
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("name, width, length, implant, oxide", [
    ("diffusion default", 0.3, 1.0, False, False),
    ("diffusion p hv", 0.5, 2.0, True, True),
])
def test_diffusion(reports, name, width, length, implant, oxide):
    report = drawn(reports, name)
    assert [size(box) for box in report["layers"][ACTIV]] == [pytest.approx((length, width))]
    assert CONT in report["layers"] and METAL1 in report["layers"]
    assert (PSD in report["layers"]) == implant
    assert (OXIDE in report["layers"]) == oxide


@pytest.mark.parametrize("kind", ["substrate", "well"])
@pytest.mark.parametrize("oxide", ["lv", "hv"])
def test_tie(reports, kind, oxide):
    report = drawn(reports, f"tie {kind} {oxide}")
    (activ,) = report["layers"][ACTIV]
    assert size(activ)[0] == pytest.approx(2.0)
    assert CONT in report["layers"] and METAL1 in report["layers"]
    assert (PSD in report["layers"]) == (kind == "substrate")
    assert (NWELL in report["layers"]) == (kind == "well")
    assert (OXIDE in report["layers"]) == (oxide == "hv")
    if kind == "well":
        assert all(inside(activ, well) for well in report["layers"][NWELL])


# ----------------------------------------------------------------------------
# Cross-coupled pair
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("name, width, length", [("pair hv_pmos", 0.5, 0.5), ("pair lv_nmos", 0.3, 0.3)])
def test_cross_pair(reports, name, width, length):
    report = drawn(reports, name)
    activs = report["layers"][ACTIV]
    gates = report["gates"]
    assert len(activs) == 2
    assert len(gates) == 2
    for gate in gates:
        assert size(gate) == pytest.approx((length, width))
    assert {index for gate in gates for index, activ in enumerate(activs) if inside(gate, activ)} == {0, 1}


# ----------------------------------------------------------------------------
# Pin stubs
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("name, label, points", [("pin default", "A", 2), ("pin three", "B", 3)])
def test_pin(reports, name, label, points):
    report = drawn(reports, name)
    (metal,) = report["layers"][METAL1]
    assert report["layers"][METAL1_PIN] == [metal]

    # on-grid Via1 landings that fit in the stub
    side = KIT.rule("V1_a") / 2 + KIT.rule("V1_c")
    end = KIT.rule("V1_a") / 2 + KIT.rule("V1_c1")
    columns = range(math.floor(metal[0] / 0.48), math.ceil(metal[2] / 0.48) + 1)
    rows = range(math.floor(metal[1] / 0.42), math.ceil(metal[3] / 0.42) + 1)
    access = [(column * 0.48, row * 0.42) for column in columns for row in rows
              if inside((column * 0.48 - side, row * 0.42 - end, column * 0.48 + side, row * 0.42 + end), metal)]
    assert len(access) == points

    (text,) = report["texts"][METAL1_TEXT]
    assert text[0] == label
    assert inside((text[1], text[2], text[1], text[2]), metal)


# ----------------------------------------------------------------------------
# Cells
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("name, sites", [
    ("xc default", None), ("tap default", None), ("fill default", 2), ("fill widest", 16),
    ("pu1 default", 21), ("pu2 default", 22),
])
def test_cell_outline(reports, name, sites):
    report = drawn(reports, name)
    (outline,) = report["layers"][BOUNDARY]
    width, height = size(outline)
    assert outline[:2] == [0, 0]
    assert height == pytest.approx(7.56)
    assert on_grid(width, 0.48)
    if sites:
        assert width == pytest.approx(sites * 0.48)


@pytest.mark.parametrize("name", list(ENDS))
def test_range_ends_drawn(reports, name):
    drawn(reports, name)


def test_x_pin_joins_output_drains(reports):
    """The X stub stays on the output drain strap at every pull-up length."""
    floating = []
    for length in PULL_UP_LENGTHS:
        contacts = drawn(reports, f"xc pull_up_l {length}")["pin_contacts"].get("X", {"p": 0, "n": 0})
        if contacts["p"] == 0 or contacts["n"] == 0:
            floating.append(length)
    assert floating == []


def test_pin_contacts_see_a_floating_stub(reports):
    contacts = drawn(reports, "pin default")["pin_contacts"]
    assert contacts == {"A": {"p": 0, "n": 0}}


# ----------------------------------------------------------------------------
# Probe command line
# ----------------------------------------------------------------------------

def test_probe_single_cell(tmp_path):
    out = tmp_path / "report.json"
    values = json.dumps({"device": "sg13_hv_nmos", "w": "1u", "l": "0.5u", "fingers": "2"})
    report = read_report(run_probe("cell=pos_mos", f"params={values}", f"out={out}"), out)
    assert report["errors"] == []
    assert [size(gate) for gate in report["gates"]] == [pytest.approx((0.5, 1.0))] * 2


def test_probe_garbled_params(tmp_path):
    out = tmp_path / "report.json"
    result = run_probe("cell=pos_mos", 'params={"w": "1u"', f"out={out}")
    assert result.returncode != 0
    assert "params is not JSON" in result.stderr
    assert not out.exists()
