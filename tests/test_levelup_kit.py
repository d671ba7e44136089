# ============================================================================
# test_levelup_kit.py  bench deck with the kit's LevelUp swapped in
# ============================================================================
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))

import levelup_kit as kit  # noqa: E402
from poshcells.characterize import corners  # noqa: E402

BENCH = (ROOT / "benches" / "xc_tran.sp").read_text()


@pytest.fixture(scope="module")
def typical():
    return corners.corner(ROOT / "signoff" / "poshcells.toml", "typ_1p20V_3p30V_25C", root=ROOT)


def test_kit_cell_takes_its_own_port_order(typical):
    deck = kit.deck(typical, "sg13g2_LevelUp", BENCH)
    assert "Xdut vdd vddh 0 a x sg13g2_LevelUp" in deck.splitlines()
    assert not [line for line in deck.splitlines() if line.startswith("X") and "pos_lsup_xc_1" in line]
    assert "sg13g2_io.spi" in deck


def test_kit_port_order_from_its_netlist():
    # the kit's own port names, each tied to the bench net of its role
    roles = {"vdd": "vdd", "iovdd": "vddh", "vss": "0", "i": "a", "o": "x"}
    lines = kit.netlist("sg13g2_LevelUp").read_text().splitlines()
    found = [line.split() for line in lines if line.lower().startswith(".subckt sg13g2_levelup ")]
    assert len(found) == 1
    nets = [roles[port.lower()] for port in found[0][2:]]
    assert kit.CELLS["sg13g2_LevelUp"][1] == " ".join(["Xdut", *nets, "sg13g2_LevelUp"])


def test_deck_keeps_the_bench_and_the_corner(typical):
    deck = kit.deck(typical, "sg13g2_LevelUp", BENCH)
    lines = deck.splitlines()
    assert lines[0] == BENCH.splitlines()[0]
    assert ".param vdd = 1.2" in lines and ".param vddh = 3.3" in lines
    assert ".temp 25" in lines
    assert not any(line.startswith(".option") for line in lines)
    assert "tran 2p 51n 0 5p" in lines


def test_bench_without_the_instance_fails(typical):
    bench = BENCH.replace("Xdut   a  x  vdd  vddh  0  pos_lsup_xc_1", "Xdut a x vdd vddh 0 other_cell")
    with pytest.raises(kit.BenchError, match="exactly once"):
        kit.deck(typical, "sg13g2_LevelUp", bench)


def test_bench_with_two_instances_fails(typical):
    line = "Xdut   a  x  vdd  vddh  0  pos_lsup_xc_1"
    with pytest.raises(kit.BenchError, match="exactly once"):
        kit.deck(typical, "sg13g2_LevelUp", BENCH.replace(line, f"{line}\n{line}"))


def test_missing_netlist_fails(typical, monkeypatch):
    monkeypatch.setitem(kit.CELLS, "pos_lsup_xc_1", ("build/none/pos_lsup_xc_1.spice", "Xdut a x vdd vddh 0 x"))
    with pytest.raises(kit.BenchError, match="no netlist"):
        kit.deck(typical, "pos_lsup_xc_1", BENCH)


def test_table_rows_follow_the_runs():
    figures = {name: 1.0 for name, _ in kit.COLUMNS}
    text = kit.table({("typ", "sg13g2_LevelUp"): dict(figures, tp_ps=583.4),
                      ("typ", "pos_lsup_xc_1"): dict(figures, tp_ps=365.5)})
    rows = [line.split() for line in text.splitlines() if line.startswith("typ")]
    assert [row[1] for row in rows] == ["sg13g2_LevelUp", "pos_lsup_xc_1"]
    assert [row[4] for row in rows] == ["583", "366"]
    assert all(line == line.rstrip() for line in text.splitlines())


def test_kit_area_from_its_layout():
    width, height = kit.kit_area()
    assert (width, height) == pytest.approx((3.51, 18.80))


def test_kit_area_missing_cell(monkeypatch):
    monkeypatch.setattr(kit, "KIT_CELL", "sg13g2_none")
    with pytest.raises(kit.BenchError, match="holds no sg13g2_none"):
        kit.kit_area()
