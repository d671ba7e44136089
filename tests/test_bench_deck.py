# ============================================================================
# test_bench_deck.py  xc_tran deck on ideal stand-in cells
# ============================================================================
import shutil
import subprocess
from pathlib import Path

import pytest

from poshcells.characterize import ngspice

ROOT = Path(__file__).resolve().parents[1]
BENCH = ROOT / "benches" / "xc_tran.sp"
NAMES = ["tplh_ps", "tphl_ps", "tp_ps", "trise_ps", "tfall_ps", "swing_pct", "ecycle_fj", "istat_na"]

# Each stand-in switches X to VDDH or to VSS through 10 kohm as its control
# is true or false, so that with the 10 fF load X settles with R C = 100 ps
# and every charge comes from the VDDH rail.
STAND_IN = """
.subckt pos_lsup_xc_1 A X VDD VDDH VSS
Bc   on   VSS  V = ({condition}) ? 1 : 0
Sup  VDDH X    on  VSS  closed
Sdn  X    VSS  VSS on   opened
.model closed sw vt=0.5  vh=0 ron=10k roff=1e12
.model opened sw vt=-0.5 vh=0 ron=10k roff=1e12
.ends
"""


def run(tmp_path, condition):
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not on PATH")
    title, _, body = BENCH.read_text().partition("\n")
    cell = STAND_IN.format(condition=condition)
    deck = "\n".join([title, ".param vdd = 1.2", ".param vddh = 3.3", cell, body])
    (tmp_path / "deck.sp").write_text(deck)
    done = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=tmp_path, capture_output=True, text=True)
    return done.stdout + done.stderr


def test_follower_figures_by_hand(tmp_path):
    figures = ngspice.figures(run(tmp_path, "v(A) > 0.6"), NAMES)

    # the switch closes as A passes VDD/2, and X reaches VDDH/2 after R C ln 2
    assert figures["tplh_ps"] == pytest.approx(100 * 0.6931, rel=0.03)
    assert figures["tphl_ps"] == pytest.approx(100 * 0.6931, rel=0.03)
    assert figures["tp_ps"] == pytest.approx(100 * 0.6931, rel=0.03)
    assert figures["trise_ps"] == pytest.approx(100 * 2.1972, rel=0.03)
    assert figures["tfall_ps"] == pytest.approx(100 * 2.1972, rel=0.03)
    assert figures["swing_pct"] == pytest.approx(100, abs=0.01)

    # C VDDH^2 per cycle, and only the open switch's 3.3 pA while held
    assert figures["ecycle_fj"] == pytest.approx(10e-15 * 3.3 ** 2 * 1e15, rel=0.02)
    assert 0 < figures["istat_na"] < 0.01


def test_cell_that_stops_switching_prints_no_figures(tmp_path):
    log = run(tmp_path, "(v(A) > 0.6) && (time < 40n)")
    with pytest.raises(ngspice.SpiceRunError):
        ngspice.figures(log, NAMES)


def test_late_output_fails_the_delay_and_swing_rows(tmp_path):
    # an output that follows A only from 30 ns on misses the cycle 2 and 3 edges
    figures = ngspice.figures(run(tmp_path, "(v(A) > 0.6) && (time > 30n)"), NAMES)
    assert figures["tp_ps"] > 1500
    assert figures["swing_pct"] < 95
