# ============================================================================
# test_lef.py  LEF writer on small drawn cells
# ============================================================================
import re

import klayout.db as db
import pytest

from poshcells import lef, tech
from poshcells.cells import table

NAME = "posh_demo"
PORTS = "A X VDD VDDH VSS"
PININFO = "*.PININFO A:I X:O VDD:B VDDH:B VSS:B"
DOMAINS = {"A": "VDD", "X": "VDDH"}


@pytest.fixture(autouse=True)
def demo_domains(monkeypatch):
    monkeypatch.setitem(table.DOMAINS, NAME, dict(DOMAINS))


# ----------------------------------------------------------------------------
# Drawing
# ----------------------------------------------------------------------------

def standard_shapes(width):
    return {
        "Metal1": [
            db.Box(0, -220, width, 220),
            db.Box(0, 7340, width, 7780),
            db.Box(0, 3560, width, 4000),
            db.Polygon([db.Point(100, 1000), db.Point(100, 2000), db.Point(400, 2000),
                        db.Point(400, 1300), db.Point(300, 1300), db.Point(300, 1000)]),
            db.Box(600, 1000, 800, 3000),
            db.Box(100, 5000, 800, 5200),
        ],
        "Metal3": [
            db.Box(0, 2740, width, 3140),
            db.Box(0, 4420, width, 4820),
        ],
    }


def device_shapes():
    # One gate under A and one drain under X, with an open piece left of the gate.
    return {
        "Activ": [db.Box(300, 2200, 900, 2600)],
        "GatPoly": [db.Box(200, 1500, 630, 1700), db.Box(500, 1500, 630, 2700)],
        "Cont": [db.Box(250, 1550, 350, 1650), db.Box(650, 2350, 750, 2450)],
    }


def standard_labels():
    return [
        ("Metal1", "VSS", 480, 0),
        ("Metal1", "VSS", 480, 7560),
        ("Metal1", "VDD", 480, 3780),
        ("Metal3", "VDDH", 480, 2940),
        ("Metal3", "VDDH", 480, 4620),
        ("Metal1", "A", 200, 1500),
        ("Metal1", "X", 700, 2000),
    ]


def draw(tmp_path, name=NAME, top=NAME, width=960, height=7560, boundary=True, labels=None,
         devices=None, extra=None):
    kit = tech.current()
    layout = db.Layout()
    layout.dbu = 0.001
    cell = layout.create_cell(top)

    if boundary:
        cell.shapes(layout.layer(*kit.layer("prBoundary", "boundary"))).insert(db.Box(0, 0, width, height))
    groups = [standard_shapes(width), device_shapes() if devices is None else devices, extra or {}]
    for group in groups:
        for layer, shapes in group.items():
            for shape in shapes:
                cell.shapes(layout.layer(*kit.layer(layer))).insert(shape)
    for metal, label, x, y in standard_labels() if labels is None else labels:
        cell.shapes(layout.layer(*kit.layer(metal, "text"))).insert(db.Text(label, x, y))

    path = tmp_path / f"{name}.gds"
    layout.write(str(path))
    return path


def schematic(tmp_path, pininfo=PININFO, ports=PORTS):
    path = tmp_path / f"{NAME}.spice"
    path.write_text(f"* {NAME}\n.subckt {NAME} {ports}\n{pininfo}\n.ends\n")
    return path


def build(tmp_path, spice=None, **options):
    path = tmp_path / f"{NAME}.lef"
    lef.write_lef(draw(tmp_path, **options), spice or schematic(tmp_path), path)
    return path.read_text()


def pin_block(text, port):
    match = re.search(rf"^  PIN {port}\n(.*?)^  END {port}\n", text, re.S | re.M)
    assert match, f"no PIN {port}"
    return match.group(1)


def obstruction_block(text):
    match = re.search(r"^  OBS\n(.*?)^  END\n", text, re.S | re.M)
    assert match, "no OBS"
    return match.group(1)


# ----------------------------------------------------------------------------
# Normal cell
# ----------------------------------------------------------------------------

def test_header_size_and_site(tmp_path):
    text = build(tmp_path)
    assert text.startswith('VERSION 5.8 ;\nBUSBITCHARS "[]" ;\nDIVIDERCHAR "/" ;\n')
    assert f"MACRO {NAME}\n  CLASS CORE ;\n  FOREIGN {NAME} 0 0 ;\n  ORIGIN 0 0 ;\n" in text
    assert "  SIZE 0.960 BY 7.560 ;\n  SYMMETRY X Y ;\n  SITE PosSiteDH ;\n" in text
    assert text.endswith(f"END {NAME}\n\nEND LIBRARY\n")


def test_single_height_site(tmp_path):
    text = build(tmp_path, height=3780)
    assert "  SIZE 0.960 BY 3.780 ;" in text
    assert "  SITE CoreSite ;" in text


def test_pin_order_use_and_direction(tmp_path):
    text = build(tmp_path)
    assert re.findall(r"^  PIN (\S+)$", text, re.M) == PORTS.split()
    expected = {
        "A": ("INPUT", "SIGNAL"),
        "X": ("OUTPUT", "SIGNAL"),
        "VDD": ("INOUT", "POWER"),
        "VDDH": ("INOUT", "POWER"),
        "VSS": ("INOUT", "GROUND"),
    }
    for port, (direction, use) in expected.items():
        block = pin_block(text, port)
        assert f"    DIRECTION {direction} ;\n    USE {use} ;\n" in block
        assert ("SHAPE ABUTMENT" in block) == (port in ("VDD", "VSS"))


def test_pin_shapes(tmp_path):
    text = build(tmp_path)
    assert pin_block(text, "A").endswith(
        "    PORT\n      LAYER Metal1 ;\n"
        "        POLYGON 0.100 1.000 0.100 2.000 0.400 2.000 0.400 1.300 0.300 1.300 0.300 1.000 ;\n"
        "    END\n")
    assert "        RECT 0.600 1.000 0.800 3.000 ;\n" in pin_block(text, "X")
    assert "      LAYER Metal1 ;\n        RECT 0.000 3.560 0.960 4.000 ;\n    END\n" in pin_block(text, "VDD")


def test_two_vss_rails_in_one_pin(tmp_path):
    text = build(tmp_path)
    block = pin_block(text, "VSS")
    assert block.count("PORT") == 1
    assert "        RECT 0.000 -0.220 0.960 0.220 ;\n        RECT 0.000 7.340 0.960 7.780 ;\n" in block


def test_two_vddh_lines_on_metal3(tmp_path):
    block = pin_block(build(tmp_path), "VDDH")
    assert "      LAYER Metal3 ;\n        RECT 0.000 2.740 0.960 3.140 ;\n        RECT 0.000 4.420 0.960 4.820 ;\n" in block
    assert "Metal1" not in block


def test_internal_wire_in_obstruction(tmp_path):
    text = build(tmp_path)
    block = obstruction_block(text)
    assert block == "    LAYER Metal1 ;\n      RECT 0.100 5.000 0.800 5.200 ;\n"
    assert "0.100 5.000" not in text.replace(block, "")


def test_output_is_deterministic(tmp_path):
    gds, spice = draw(tmp_path), schematic(tmp_path)
    first, second = tmp_path / "first.lef", tmp_path / "second.lef"
    lef.write_lef(gds, spice, first)
    lef.write_lef(gds, spice, second)
    assert first.read_bytes() == second.read_bytes()


def test_command_line(tmp_path, capsys):
    gds, spice, output = draw(tmp_path), schematic(tmp_path), tmp_path / "out" / f"{NAME}.lef"
    assert lef.main([str(gds), str(spice), "-o", str(output)]) == 0
    assert f"MACRO {NAME}" in output.read_text()
    assert lef.main([str(tmp_path / "nothing.gds"), str(spice), "-o", str(output)]) == 1
    assert "nothing.gds is missing" in capsys.readouterr().err


# ----------------------------------------------------------------------------
# Faults
# ----------------------------------------------------------------------------

def expect_error(tmp_path, message, gds=None, spice=None):
    gds = gds or draw(tmp_path)
    spice = spice or schematic(tmp_path)
    output = tmp_path / "fault.lef"
    with pytest.raises(lef.LefError, match=message):
        lef.write_lef(gds, spice, output)
    assert not output.exists()


def test_missing_gds(tmp_path):
    expect_error(tmp_path, "layout .* is missing", gds=tmp_path / f"{NAME}.gds")


def test_missing_spice(tmp_path):
    expect_error(tmp_path, "schematic .* is missing", spice=tmp_path / "absent.spice")


def test_garbled_gds(tmp_path):
    path = tmp_path / f"{NAME}.gds"
    path.write_bytes(b"\x17\x42not a stream at all")
    expect_error(tmp_path, "is not a GDS stream", gds=path)


def test_truncated_gds(tmp_path):
    path = draw(tmp_path)
    path.write_bytes(path.read_bytes()[:60])
    expect_error(tmp_path, "is garbled", gds=path)


def test_wrong_top_cell(tmp_path):
    expect_error(tmp_path, f"has no top cell {NAME}", gds=draw(tmp_path, top="other"))


def test_missing_boundary(tmp_path):
    expect_error(tmp_path, "has no prBoundary", gds=draw(tmp_path, boundary=False))


def test_missing_label(tmp_path):
    labels = [label for label in standard_labels() if label[1] != "X"]
    expect_error(tmp_path, "has no label for port X", gds=draw(tmp_path, labels=labels))


def test_label_off_metal(tmp_path):
    labels = standard_labels() + [("Metal1", "A", 900, 1500)]
    expect_error(tmp_path, "label A at 0.900 1.500 off Metal1", gds=draw(tmp_path, labels=labels))


def test_label_on_wrong_layer(tmp_path):
    labels = standard_labels() + [("Metal3", "A", 200, 1500)]
    expect_error(tmp_path, "label A at 0.200 1.500 off Metal3", gds=draw(tmp_path, labels=labels))


def test_label_not_a_port(tmp_path):
    labels = standard_labels() + [("Metal1", "net7", 700, 5100)]
    expect_error(tmp_path, "label 'net7' .* is not a port", gds=draw(tmp_path, labels=labels))


def test_two_ports_on_one_wire(tmp_path):
    labels = standard_labels() + [("Metal1", "A", 700, 2500)]
    expect_error(tmp_path, "shorts A and X on Metal1", gds=draw(tmp_path, labels=labels))


def test_missing_pininfo(tmp_path):
    expect_error(tmp_path, "has no \\*.PININFO line", spice=schematic(tmp_path, pininfo=""))


def test_port_missing_from_pininfo(tmp_path):
    spice = schematic(tmp_path, pininfo="*.PININFO A:I VDD:B VDDH:B VSS:B")
    expect_error(tmp_path, "no PININFO direction for X", spice=spice)


def test_wrong_subcircuit(tmp_path):
    spice = tmp_path / "other.spice"
    spice.write_text(f".subckt other {PORTS}\n{PININFO}\n.ends\n")
    expect_error(tmp_path, f"has no .subckt {NAME}", spice=spice)


def test_bad_width(tmp_path):
    expect_error(tmp_path, "0.720 wide, not a multiple of 0.48", gds=draw(tmp_path, width=720))


def test_bad_height(tmp_path):
    expect_error(tmp_path, "5.000 high, not 7.56 or 3.78", gds=draw(tmp_path, height=5000))


# ----------------------------------------------------------------------------
# Supply domains and antenna areas
# ----------------------------------------------------------------------------

def second_input_shapes():
    return {
        "Metal1": [db.Box(100, 5400, 400, 6400)],
        "Activ": [db.Box(450, 6200, 900, 6600)],
        "GatPoly": [db.Box(200, 5600, 700, 5800), db.Box(600, 5600, 700, 6800)],
        "Cont": [db.Box(250, 5650, 350, 5750)],
    }


def test_signal_pin_domain_and_antenna(tmp_path):
    text = build(tmp_path)
    assert pin_block(text, "A").startswith(
        "    DIRECTION INPUT ;\n    USE SIGNAL ;\n"
        "    SUPPLYSENSITIVITY VDD ;\n    GROUNDSENSITIVITY VSS ;\n"
        "    ANTENNAMODEL OXIDE1 ;\n      ANTENNAGATEAREA 0.0520 LAYER Metal1 ;\n    PORT\n")
    assert pin_block(text, "X").startswith(
        "    DIRECTION OUTPUT ;\n    USE SIGNAL ;\n"
        "    SUPPLYSENSITIVITY VDDH ;\n    GROUNDSENSITIVITY VSS ;\n"
        "    ANTENNADIFFAREA 0.1080 LAYER Metal1 ;\n    PORT\n")
    for port in ("VDD", "VDDH", "VSS"):
        block = pin_block(text, port)
        assert "ANTENNA" not in block
        assert "SENSITIVITY" not in block


@pytest.mark.parametrize("input_supply, output_supply", [("VDD", "VDDH"), ("VDDH", "VDD")])
def test_domains_follow_table(tmp_path, monkeypatch, input_supply, output_supply):
    monkeypatch.setitem(table.DOMAINS, NAME, {"A": input_supply, "X": output_supply})
    text = build(tmp_path)
    assert f"    SUPPLYSENSITIVITY {input_supply} ;\n" in pin_block(text, "A")
    assert f"    SUPPLYSENSITIVITY {output_supply} ;\n" in pin_block(text, "X")


@pytest.mark.parametrize("first, second", [((200, 1500), (200, 6000)), ((200, 6000), (200, 1500))])
def test_two_inputs_keep_their_own_gate_area(tmp_path, monkeypatch, first, second):
    monkeypatch.setitem(table.DOMAINS, NAME, {"A": "VDD", "B": "VDD", "X": "VDDH"})
    spice = schematic(tmp_path, ports="A B X VDD VDDH VSS", pininfo="*.PININFO A:I B:I X:O VDD:B VDDH:B VSS:B")
    labels = [label for label in standard_labels() if label[1] != "A"]
    labels += [("Metal1", "A", *first), ("Metal1", "B", *second)]
    text = build(tmp_path, spice=spice, labels=labels, extra=second_input_shapes())

    # The gate under y 1.5 is 0.13 x 0.40 and the gate under y 6.0 is 0.10 x 0.40.
    areas = {(200, 1500): "0.0520", (200, 6000): "0.0400"}
    assert f"ANTENNAGATEAREA {areas[first]} LAYER Metal1 ;" in pin_block(text, "A")
    assert f"ANTENNAGATEAREA {areas[second]} LAYER Metal1 ;" in pin_block(text, "B")


@pytest.mark.parametrize("bridge, expected", [
    (db.Box(340, 2300, 460, 3600), "0.1080"),
    (db.Box(340, 2300, 700, 2500), "0.1880"),
])
def test_split_diffusion_counts_contacted_pieces(tmp_path, bridge, expected):
    # The piece left of the gate is tied to the VDD rail in one drawing and to X in the other.
    extra = {"Cont": [db.Box(350, 2350, 450, 2450)], "Metal1": [bridge]}
    text = build(tmp_path, extra=extra)
    assert f"    ANTENNADIFFAREA {expected} LAYER Metal1 ;\n" in pin_block(text, "X")
    assert "ANTENNAGATEAREA 0.0520 " in pin_block(text, "A")


def test_input_diffusion_and_output_gate(tmp_path):
    # A also reaches the open piece left of its gate, and X also drives a small gate.
    extra = {
        "Metal1": [db.Box(340, 1900, 460, 2500)],
        "Activ": [db.Box(820, 1100, 950, 1300)],
        "GatPoly": [db.Box(650, 1150, 900, 1250)],
        "Cont": [db.Box(350, 2350, 450, 2450), db.Box(670, 1160, 730, 1240)],
    }
    text = build(tmp_path, extra=extra)
    assert ("    ANTENNADIFFAREA 0.0800 LAYER Metal1 ;\n    ANTENNAMODEL OXIDE1 ;\n"
            "      ANTENNAGATEAREA 0.0520 LAYER Metal1 ;\n    PORT\n") in pin_block(text, "A")
    assert "    ANTENNADIFFAREA 0.1080 LAYER Metal1 ;\n    PORT\n" in pin_block(text, "X")
    assert "OXIDE1" not in pin_block(text, "X")


def test_rail_ties_stay_off_signal_pins(tmp_path):
    extra = {
        "Activ": [db.Box(100, -150, 860, 150), db.Box(100, 3630, 860, 3930)],
        "Cont": [db.Box(400, -50, 500, 50), db.Box(400, 3730, 500, 3830)],
    }
    text = build(tmp_path, extra=extra)
    assert "    ANTENNADIFFAREA 0.1080 LAYER Metal1 ;\n" in pin_block(text, "X")
    assert "ANTENNADIFFAREA" not in pin_block(text, "A")


def test_thick_oxide_device_counts(tmp_path):
    text = build(tmp_path, extra={"ThickGateOx": [db.Box(0, 1400, 960, 2800)]})
    assert "ANTENNAGATEAREA 0.0520 LAYER Metal1 ;" in pin_block(text, "A")
    assert "ANTENNADIFFAREA 0.1080 LAYER Metal1 ;" in pin_block(text, "X")


def via_route(metal3=True):
    # X reaches its drain through Metal2, Metal3 and back down to a Metal1 island.
    route = {
        "Metal1": [db.Box(810, 2240, 900, 2340)],
        "Metal2": [db.Box(620, 2240, 740, 2340), db.Box(780, 2240, 900, 2340)],
        "Via1": [db.Box(640, 2260, 700, 2320), db.Box(820, 2260, 880, 2320)],
        "Via2": [db.Box(640, 2260, 700, 2320), db.Box(800, 2260, 880, 2320)],
        "Cont": [db.Box(820, 2260, 880, 2320)],
    }
    if metal3:
        route["Metal3"] = [db.Box(620, 2240, 900, 2340)]
    return route


def gate_contact_only():
    devices = device_shapes()
    devices["Cont"] = devices["Cont"][:1]
    return devices


def test_drain_reached_through_vias(tmp_path):
    text = build(tmp_path, devices=gate_contact_only(), extra=via_route())
    assert "    ANTENNADIFFAREA 0.1080 LAYER Metal1 ;\n" in pin_block(text, "X")


def test_drain_cut_off_without_metal3(tmp_path):
    gds = draw(tmp_path, devices=gate_contact_only(), extra=via_route(metal3=False))
    expect_error(tmp_path, f"{NAME}.gds cell {NAME} output pin X reaches no diffusion", gds=gds)


# ----------------------------------------------------------------------------
# Domain and antenna faults
# ----------------------------------------------------------------------------

def test_cell_missing_from_table(tmp_path, monkeypatch):
    monkeypatch.delitem(table.DOMAINS, NAME)
    expect_error(tmp_path, f"cell {NAME} of .*{NAME}.spice is missing from the domain table table.py")


def test_signal_pin_missing_from_table(tmp_path, monkeypatch):
    monkeypatch.setitem(table.DOMAINS, NAME, {"A": "VDD"})
    expect_error(tmp_path, f"cell {NAME} pin X of .*{NAME}.spice has no supply domain in table.py")


def test_domain_not_a_port(tmp_path, monkeypatch):
    monkeypatch.setitem(table.DOMAINS, NAME, {"A": "VDD", "X": "VDDX"})
    expect_error(tmp_path, f"table.py puts cell {NAME} pin X on VDDX, not a port of .*{NAME}.spice")


def test_domain_not_a_supply(tmp_path, monkeypatch):
    monkeypatch.setitem(table.DOMAINS, NAME, {"A": "X", "X": "VDDH"})
    expect_error(tmp_path, f"table.py puts cell {NAME} pin A on X, not a power port")


def test_table_names_a_pin_the_cell_lacks(tmp_path, monkeypatch):
    monkeypatch.setitem(table.DOMAINS, NAME, {"A": "VDD", "X": "VDDH", "Y": "VDD"})
    expect_error(tmp_path, f"table.py gives cell {NAME} a domain for Y, not a signal pin")


def test_ground_not_a_port(tmp_path, monkeypatch):
    monkeypatch.setattr(table, "GROUND", "GND")
    expect_error(tmp_path, f"cell {NAME} pin A of .* has no ground port GND")


def test_input_without_gate_contact(tmp_path):
    devices = device_shapes()
    devices["Cont"] = devices["Cont"][1:]
    gds = draw(tmp_path, devices=devices)
    expect_error(tmp_path, f"{NAME}.gds cell {NAME} input pin A reaches no gate", gds=gds)


def test_input_poly_off_active(tmp_path):
    devices = device_shapes()
    devices["GatPoly"] = [db.Box(200, 1500, 630, 1700)]
    gds = draw(tmp_path, devices=devices)
    expect_error(tmp_path, f"{NAME}.gds cell {NAME} input pin A reaches no gate", gds=gds)


def test_output_without_drain_contact(tmp_path):
    gds = draw(tmp_path, devices=gate_contact_only())
    expect_error(tmp_path, f"{NAME}.gds cell {NAME} output pin X reaches no diffusion", gds=gds)


def test_garbled_device_line(tmp_path):
    spice = tmp_path / f"{NAME}.spice"
    spice.write_text(f".subckt {NAME} {PORTS}\n{PININFO}\nXMN0 A_N A VSS sg13_lv_nmos w=0.40u l=0.13u\n.ends\n")
    expect_error(tmp_path, "a MOS call needs four nets and a model", spice=spice)


def test_unfinished_subcircuit(tmp_path):
    spice = tmp_path / f"{NAME}.spice"
    spice.write_text(f".subckt {NAME} {PORTS}\n{PININFO}\n")
    expect_error(tmp_path, f"does not end .subckt {NAME}", spice=spice)
