# ============================================================================
# test_bench_sizes.py  ratio bench deck against the cell schematic
# ============================================================================
import re
import sys
from dataclasses import fields
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))

import xc_ratio_sweep as sweep
from xc_ratio_eq1 import BenchError

from poshcells.cells.xc import Sizes
from poshcells.spice import read_subckt

CELL = "pos_lsup_xc_1"
DECK = ROOT / "benches" / "xc_ratio_tran.sp"
SCHEMATIC = ROOT / "cells" / f"{CELL}.spice"

# generator field        schematic devices     parameter
GENERATOR = [
    ("lv_nmos_w",         ["XMN0"],             "w"),
    ("lv_pmos_w",         ["XMP0"],             "w"),
    ("pull_down_w",       ["XMN1", "XMN2"],     "finger w"),
    ("pull_down_fingers", ["XMN1", "XMN2"],     "ng"),
    ("pull_up_w",         ["XMP1", "XMP2"],     "w"),
    ("pull_up_l",         ["XMP1", "XMP2"],     "l"),
    ("out_nmos_w",        ["XMN3"],             "w"),
    ("out_pmos_w",        ["XMP3"],             "w"),
]

# sizes apart from the cell's own, so a swapped mapping shows
SMALL = """\
.subckt pos_lsup_xc_1 A X VDD VDDH VSS
*.PININFO A:I X:O VDD:B VDDH:B VSS:B
XMN0 A_N A VSS VSS sg13_lv_nmos w=0.45u l=0.13u ng=1 m=1
XMP0 A_N A VDD VDD sg13_lv_pmos w=0.70u l=0.13u ng=1 m=1
XMN1 N1 A VSS VSS sg13_hv_nmos w=2.00u l=0.45u ng=2 m=1
XMN2 N2 A_N VSS VSS sg13_hv_nmos w=2.00u l=0.45u ng=2 m=1
XMP1 N1 N2 VDDH VDDH sg13_hv_pmos w=0.35u l=0.60u ng=1 m=1
XMP2 N2 N1 VDDH VDDH sg13_hv_pmos w=0.35u l=0.60u ng=1 m=1
XMN3 X N1 VSS VSS sg13_hv_nmos w=0.60u l=0.45u ng=1 m=1
XMP3 X N1 VDDH VDDH sg13_hv_pmos w=1.20u l=0.45u ng=1 m=1
.ends
"""
SMALL_SIZES = dict(wn=2.00e-6, fingers=2, wp=0.35e-6, lp=0.60e-6, wno=0.60e-6, wpo=1.20e-6, wn0=0.45e-6, wp0=0.70e-6)


# ----------------------------------------------------------------------------
# Helpers
# ----------------------------------------------------------------------------

def deck_subckt(text, folder):
    """The deck's cell with the values of its .param lines put in."""
    values = {}
    for line in text.splitlines():
        if re.match(r"\.param\s", line, re.IGNORECASE):
            values.update(re.findall(r"(\w+)\s*=\s*(\S+)", line))
    text = re.sub(r"\{(\w+)\}", lambda match: values[match.group(1)], text)
    path = folder / "deck.sp"
    path.write_text(text)
    return read_subckt(path, CELL)


def connections(subckt):
    return sorted((device.name.upper(), device.nets, device.model) for device in subckt.devices)


def sizes(subckt):
    return {f"{device.name.upper()} {key}": value
            for device in subckt.devices for key, value in sweep.settings(device).items()}


def schematic_value(device, parameter):
    if parameter == "finger w":
        return device.width / sweep.settings(device)["ng"]
    return sweep.settings(device)[parameter]


def small_schematic(folder, edits=()):
    lines = SMALL.splitlines(keepends=True)
    for name, old, new in edits:
        index = next(number for number, line in enumerate(lines) if line.split()[:1] == [name])
        if old is None:
            lines[index] = ""
            continue
        assert old in lines[index]
        lines[index] = lines[index].replace(old, new)
    path = folder / f"{CELL}.spice"
    path.write_text("".join(lines))
    return path


# ----------------------------------------------------------------------------
# Deck, schematic and generator agree
# ----------------------------------------------------------------------------

def test_deck_has_schematic_devices(tmp_path):
    deck = deck_subckt(DECK.read_text(), tmp_path)
    schematic = read_subckt(SCHEMATIC, CELL)
    assert deck.ports == schematic.ports
    assert connections(deck) == connections(schematic)


def test_chosen_sizes_give_schematic_sizes(tmp_path):
    deck = deck_subckt(sweep.deck_text("tt", sweep.chosen_sizes()), tmp_path)
    assert sizes(deck) == pytest.approx(sizes(read_subckt(SCHEMATIC, CELL)), rel=1e-9)


def test_every_generator_size_compared():
    assert sorted(row[0] for row in GENERATOR) == sorted(field.name for field in fields(Sizes))


@pytest.mark.parametrize("field, names, parameter", GENERATOR)
def test_schematic_sizes_are_generator_defaults(field, names, parameter):
    devices = {device.name.upper(): device for device in read_subckt(SCHEMATIC, CELL).devices}
    expected = getattr(Sizes(), field)
    for name in names:
        assert schematic_value(devices[name], parameter) == pytest.approx(expected, rel=1e-9), name


# ----------------------------------------------------------------------------
# Reading the chosen sizes
# ----------------------------------------------------------------------------

def test_chosen_sizes_by_hand(tmp_path):
    chosen = sweep.chosen_sizes(small_schematic(tmp_path))
    assert chosen == pytest.approx(SMALL_SIZES, rel=1e-9)
    assert isinstance(chosen["fingers"], int)


def test_chosen_sizes_read_metres(tmp_path):
    edits = [("XMP3", "w=1.20u", "w=1.2e-6"), ("XMN0", "l=0.13u", "l=130e-9")]
    assert sweep.chosen_sizes(small_schematic(tmp_path, edits)) == pytest.approx(SMALL_SIZES, rel=1e-9)


@pytest.mark.parametrize("edits, message", [
    ([("XMP3", None, None)],                                       "no MP3"),
    ([("XMN0", None, None), ("XMN2", None, None)],                 "no MN0, MN2"),
    ([("XMN2", "w=2.00u", "w=1.50u")],                             "sizes MN1 .* and MN2"),
    ([("XMN1", "w=2.00u", "w=1.50u")],                             "sizes MN1 .* and MN2"),
    ([("XMN1", "ng=2", "ng=1")],                                   "sizes MN1 .* and MN2"),
    ([("XMN2", "m=1", "m=2")],                                     "sizes MN1 .* and MN2"),
    ([("XMP2", "l=0.60u", "l=0.45u")],                             "sizes MP1 .* and MP2"),
    ([("XMP1", "w=0.35u", "w=0.30u")],                             "sizes MP1 .* and MP2"),
    ([("XMN1", "l=0.45u", "l=0.50u"), ("XMN2", "l=0.45u", "l=0.50u")], "MN1 l=0.5u"),
    ([("XMN3", "l=0.45u", "l=0.50u")],                             "MN3 l=0.5u"),
    ([("XMP3", "l=0.45u", "l=0.50u")],                             "MP3 l=0.5u"),
    ([("XMN0", "l=0.13u", "l=0.15u")],                             "MN0 l=0.15u"),
    ([("XMN3", "m=1", "m=2")],                                     "MN3 m=2"),
    ([("XMP1", "ng=1", "ng=2"), ("XMP2", "ng=1", "ng=2")],         "MP1 ng=2"),
    ([("XMN1", "ng=2", "ng=2.5"), ("XMN2", "ng=2", "ng=2.5")],     "whole number"),
    ([("XMP3", "m=1\n", "m=1\nXMN4 X N2 VSS VSS sg13_hv_nmos w=0.50u l=0.45u\n")], "MN4, which the bench deck lacks"),
    ([("XMP3", "XMP3", "XMN0")],                                   "MN0 twice"),
])
def test_chosen_sizes_refuse_mismatch(tmp_path, edits, message):
    with pytest.raises(BenchError, match=message):
        sweep.chosen_sizes(small_schematic(tmp_path, edits))


@pytest.mark.parametrize("edits, message", [
    ([("XMN1", "N1 A VSS VSS", "N1 A VSS")],                       "four nets"),
    ([("XMN1", "w=2.00u", "w=2.00q")],                             "not a number"),
    ([("XMN1", "w=2.00u ", "")],                                   "gives no w"),
    ([("XMN3", "XMN3", "MN3")],                                    "cannot read"),
    ([(".ends", ".ends", "*.ends")],                               "does not end"),
])
def test_chosen_sizes_refuse_garbled_schematic(tmp_path, edits, message):
    with pytest.raises(BenchError, match=message):
        sweep.chosen_sizes(small_schematic(tmp_path, edits))


def test_chosen_sizes_missing_schematic(tmp_path):
    with pytest.raises(BenchError, match="missing"):
        sweep.chosen_sizes(tmp_path / f"{CELL}.spice")
