# ============================================================================
# test_xc.py  pos_lsup_xc_1 variant schematics and size ranges
# ============================================================================
from pathlib import Path

import pytest

from poshcells import spice, tech
from poshcells.cells import xc

ROOT = Path(__file__).resolve().parent.parent
CELL = "pos_lsup_xc_1"
KIT = tech.current()


def devices(path, name):
    return [(device.name, device.nets, device.model, round(device.width, 6), round(device.length, 6),
             device.params.get("ng", 1), device.params.get("m", 1))
            for device in spice.read_subckt(path, name).devices]


def test_default_schematic_is_the_cell_schematic(tmp_path):
    path = tmp_path / "variant.spice"
    path.write_text(xc.schematic(KIT, "variant", xc.Sizes()))
    assert devices(path, "variant") == devices(ROOT / "cells" / f"{CELL}.spice", CELL)


def test_variant_schematic_takes_its_sizes(tmp_path):
    path = tmp_path / "variant.spice"
    sizes = xc.Sizes(pull_down_w=0.5, pull_down_fingers=2, pull_up_w=0.35, pull_up_l=0.8)
    path.write_text(xc.schematic(KIT, "variant", sizes))
    found = {name: (width, length, fingers) for name, _, _, width, length, fingers, _ in devices(path, "variant")}
    assert found["XMN1"] == found["XMN2"] == (1.0, 0.45, 2)
    assert found["XMP1"] == found["XMP2"] == (0.35, 0.8, 1)


@pytest.mark.parametrize("pull_down_w, pull_up_most", [(0.3, 0.39), (0.95, 0.39), (0.99, 0.39), (0.995, 0.38),
                                                         (1.0, 0.37), (1.035, 0.3)])
def test_pull_up_room_follows_pull_down(pull_down_w, pull_up_most):
    ranges = xc.size_ranges(KIT, xc.Sizes(pull_down_w=pull_down_w))
    assert ranges["pull_up_w"] == pytest.approx((0.3, pull_up_most))
    assert ranges["pull_down_w"] == pytest.approx((0.3, 1.035))
