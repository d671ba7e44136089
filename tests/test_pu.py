# ============================================================================
# test_pu.py  pos_lsup_pu_1 and pos_lsup_pu_2 sizes against their schematics
# ============================================================================
from pathlib import Path

import pytest

from poshcells import spice
from poshcells.cells import pu
from poshcells.params import ParameterError

ROOT = Path(__file__).resolve().parent.parent


def schematic(drive):
    name = f"pos_lsup_pu_{drive}"
    return {device.name: device for device in spice.read_subckt(ROOT / "cells" / f"{name}.spice", name).devices}


def size(device):
    return round(device.width, 6), round(device.length, 6), int(device.params.get("ng", 1))


@pytest.mark.parametrize("drive", [1, 2])
def test_generator_sizes_are_the_schematic_sizes(drive):
    sizes = pu.sizes_of(drive)
    devices = schematic(drive)
    pull_down = round(sizes.pull_down_w * sizes.pull_down_fingers, 6)
    assert size(devices["XMN1"]) == size(devices["XMN2"]) == (pull_down, 0.45, sizes.pull_down_fingers)
    assert size(devices["XMN4"]) == size(devices["XMN5"]) == (sizes.pull_down_w, 0.45, 1)
    assert size(devices["XMP1"]) == size(devices["XMP2"]) == (sizes.row_w, sizes.pull_up_l, 1)
    assert size(devices["XMP4"]) == size(devices["XMP5"]) == (sizes.row_w, sizes.series_l, 1)
    assert size(devices["XMP6"]) == (sizes.power_up_w, sizes.power_up_l, 1)
    assert size(devices["XMP7"]) == (sizes.leak_w, sizes.series_l, 1)
    assert size(devices["XMN3"]) == (round(sizes.out_nmos_w * sizes.out_nmos_fingers, 6), 0.45,
                                     sizes.out_nmos_fingers)
    assert size(devices["XMP3"]) == (round(sizes.out_pmos_w * sizes.out_pmos_fingers, 6), 0.45,
                                     sizes.out_pmos_fingers)
    assert size(devices["XMN0"]) == (sizes.lv_nmos_w, 0.13, 1)
    assert size(devices["XMP0"]) == (sizes.lv_pmos_w, 0.13, 1)


@pytest.mark.parametrize("drive", [1, 2])
def test_power_up_pmos_couples_n2_to_vddh(drive):
    devices = schematic(drive)
    assert devices["XMP6"].nets == ["VDDH", "N2", "VDDH", "VDDH"]
    assert devices["XMP7"].nets == ["N2", "VDDH", "VDDH", "VDDH"]
    assert devices["XMN3"].nets[1] == devices["XMP3"].nets[1] == "N1"


@pytest.mark.parametrize("drive", [0, 3, "1"])
def test_unknown_drive_is_refused(drive):
    with pytest.raises(ParameterError, match="is not one of 1, 2"):
        pu.sizes_of(drive)
