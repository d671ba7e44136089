# ============================================================================
# test_lef.py  LEF writer on small drawn cells
# ============================================================================
import re

import klayout.db as db
import pytest

from poshcells import lef, tech

NAME = "posh_demo"
PORTS = "A X VDD VDDH VSS"
PININFO = "*.PININFO A:I X:O VDD:B VDDH:B VSS:B"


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


def draw(tmp_path, name=NAME, top=NAME, width=960, height=7560, boundary=True, labels=None):
    kit = tech.current()
    layout = db.Layout()
    layout.dbu = 0.001
    cell = layout.create_cell(top)

    if boundary:
        cell.shapes(layout.layer(*kit.layer("prBoundary", "boundary"))).insert(db.Box(0, 0, width, height))
    for metal, shapes in standard_shapes(width).items():
        for shape in shapes:
            cell.shapes(layout.layer(*kit.layer(metal))).insert(shape)
    for metal, label, x, y in standard_labels() if labels is None else labels:
        cell.shapes(layout.layer(*kit.layer(metal, "text"))).insert(db.Text(label, x, y))

    path = tmp_path / f"{name}.gds"
    layout.write(str(path))
    return path


def schematic(tmp_path, pininfo=PININFO, ports=PORTS):
    path = tmp_path / f"{NAME}.spice"
    path.write_text(f"* {NAME}\n.subckt {NAME} {ports}\n{pininfo}\n.ends\n")
    return path


def build(tmp_path, **options):
    path = tmp_path / f"{NAME}.lef"
    lef.write_lef(draw(tmp_path, **options), schematic(tmp_path), path)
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
