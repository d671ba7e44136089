# ============================================================================
# test_spice.py  subcircuit reader
# ============================================================================
import pytest

from poshcells import spice
from poshcells.spice import SpiceError

NAME = "posh_demo"
GOOD = f"""* demo
.subckt {NAME} A X VDD VSS
*.PININFO A:I X:O VDD:B VSS:B
XMN1 X A VSS VSS sg13_hv_nmos w=3.00u l=0.45u ng=3 m=1
XMP1 X A VDD VDD sg13_hv_pmos
+ w=1.5e-6 l=450n
.ends
"""


def write(tmp_path, text):
    path = tmp_path / f"{NAME}.spice"
    path.write_text(text)
    return path


def test_reads_ports_directions_and_devices(tmp_path):
    subckt = spice.read_subckt(write(tmp_path, GOOD), NAME)
    assert subckt.ports == ["A", "X", "VDD", "VSS"]
    assert subckt.pininfo == {"A": "INPUT", "X": "OUTPUT", "VDD": "INOUT", "VSS": "INOUT"}
    first, second = subckt.devices
    assert (first.name, first.nets, first.model) == ("XMN1", ["X", "A", "VSS", "VSS"], "sg13_hv_nmos")
    assert (first.width, first.length, first.params["ng"], first.params["m"]) == (3.0, 0.45, 3, 1)


def test_bare_sizes_are_metres(tmp_path):
    second = spice.read_subckt(write(tmp_path, GOOD), NAME).devices[1]
    assert second.width == pytest.approx(1.5)
    assert second.length == pytest.approx(0.45)


@pytest.mark.parametrize("old, new, message", [
    (".subckt posh_demo", ".subckt other", "no .subckt posh_demo"),
    (".ends", "* no end", "does not end"),
    ("ng=3", "ng=2.5", "ng = '2.5' is not a whole number"),
    ("w=3.00u", "w=3.00q", "not a number"),
    ("w=3.00u ", "", "gives no w"),
    ("X A VSS VSS sg13_hv_nmos", "X A VSS sg13_hv_nmos", "four nets"),
    ("XMN1", "MN1", "cannot read"),
    ("X:O", "X:Q", "line 3: unreadable PININFO"),
    ("X:O", "X:O A:I", "PININFO gives A twice"),
    (".subckt posh_demo A X VDD VSS", ".subckt posh_demo", "no ports"),
])
def test_refuses_garbled(tmp_path, old, new, message):
    assert old in GOOD
    with pytest.raises(SpiceError, match=message):
        spice.read_subckt(write(tmp_path, GOOD.replace(old, new, 1)), NAME)


def test_missing_file(tmp_path):
    with pytest.raises(SpiceError, match="missing"):
        spice.read_subckt(tmp_path / "none.spice", NAME)
