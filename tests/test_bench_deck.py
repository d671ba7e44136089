# ============================================================================
# test_bench_deck.py  xc_tran deck on ideal stand-in cells
# ============================================================================
import math
from pathlib import Path

import pytest

from decks import printed, run_deck

from poshcells.characterize import ngspice

ROOT = Path(__file__).resolve().parents[1]
BENCH = ROOT / "benches" / "xc_tran.sp"
LOAD = 10e-15
VDDH = 3.3
TRANSIENT = ["tplh_ps", "tphl_ps", "tp_ps", "trise_ps", "tfall_ps", "tedge_ps", "voh_v", "vol_v", "swing_pct",
             "pavg_uw", "pdp_fj", "ecycle_fj"]
HELD = ["istat_a0_na", "istat_a1_na", "istat_na"]
NAMES = TRANSIENT + HELD

# Each stand-in switches X to VDDH or to VSS through 10 kohm as its control
# is true or false, so that with the 10 fF load X settles with R C = 100 ps
# and every charge comes from the VDDH rail. The open switch passes 3.3 pA.
STAND_IN = """
.subckt pos_lsup_xc_1 A X VDD VDDH VSS
Bc   on   VSS  V = ({condition}) ? 1 : 0
Sup  VDDH X    on  VSS  closed
Sdn  X    VSS  VSS on   opened
.model closed sw vt=0.5  vh=0 ron={up} roff=1e12
.model opened sw vt=-0.5 vh=0 ron={down} roff=1e12
{extra}
.ends
"""
OPEN_SWITCH_NA = VDDH / 1e12 * 1e9

# Held current drawn from each rail, A low or high, on top of the open switch
LEAK = """
Bleak_vdd   VDD   VSS  I = v(A) > 0.6 ? {vdd_a1}n : {vdd_a0}n
Bleak_vddh  VDDH  VSS  I = v(A) > 0.6 ? {vddh_a1}n : {vddh_a0}n
"""

# X driven by a source of its own, through 100 ohm, to set its levels by hand
DRIVEN = """
.subckt pos_lsup_xc_1 A X VDD VDDH VSS
Bx  drive  VSS  V = v(A) > 0.6 ? ({high}) : ({low})
Rx  drive  X    100
.ends
"""


def run(tmp_path, condition, up="10k", down="10k", extra="", cell=None):
    cell = cell or STAND_IN.format(condition=condition, up=up, down=down, extra=extra)
    return run_deck(tmp_path, BENCH, cell, [".param vdd = 1.2", f".param vddh = {VDDH}"])


def piecewise(spans, otherwise):
    """B-source expression of value inside each (start, stop, value) span of time, otherwise outside."""
    expression = f"{otherwise}"
    for start, stop, value in spans:
        expression = f"((time > {start:g}) && (time < {stop:g})) ? {value} : ({expression})"
    return expression


def rise_at(cycle):
    return 1e-9 + (cycle - 1) * 10e-9


# ----------------------------------------------------------------------------
# Follower
# ----------------------------------------------------------------------------

def test_follower_figures_by_hand(tmp_path):
    figures = ngspice.figures(run(tmp_path, "v(A) > 0.6"), NAMES)

    # the switch closes as A passes VDD/2, and X reaches VDDH/2 after R C ln 2
    assert figures["tplh_ps"] == pytest.approx(100 * 0.6931, rel=0.03)
    assert figures["tphl_ps"] == pytest.approx(100 * 0.6931, rel=0.03)
    assert figures["tp_ps"] == pytest.approx(100 * 0.6931, rel=0.03)
    assert figures["trise_ps"] == pytest.approx(100 * 2.1972, rel=0.03)
    assert figures["tfall_ps"] == pytest.approx(100 * 2.1972, rel=0.03)
    assert figures["swing_pct"] == pytest.approx(100, abs=0.01)

    # C VDDH^2 per cycle, and only the open switch's current while held
    assert figures["ecycle_fj"] == pytest.approx(LOAD * VDDH ** 2 * 1e15, rel=0.02)
    for name in HELD:
        assert figures[name] == pytest.approx(OPEN_SWITCH_NA, rel=0.01)


# ----------------------------------------------------------------------------
# Cells that do not switch
# ----------------------------------------------------------------------------

# A failed measure leaves its vector as it was and the run goes on, so a deck
# that does not count its misses prints delays and edges for an output that
# never moves.
@pytest.mark.parametrize("condition", ["0", "1"], ids=["stuck_low", "stuck_high"])
def test_stuck_output_prints_no_transient_figure(tmp_path, condition):
    log = run(tmp_path, condition)
    assert printed(log) & set(TRANSIENT) == set()
    assert "16 measures found nothing" in log
    # the held currents show the deck ran to its end
    assert set(HELD) <= printed(log)
    with pytest.raises(ngspice.SpiceRunError):
        ngspice.figures(log, NAMES)


def test_cell_that_stops_switching_prints_no_transient_figure(tmp_path):
    log = run(tmp_path, "(v(A) > 0.6) && (time < 40n)")
    assert printed(log) & set(TRANSIENT) == set()
    assert "4 measures found nothing" in log
    with pytest.raises(ngspice.SpiceRunError):
        ngspice.figures(log, NAMES)


def test_late_output_fails_the_delay_and_swing_rows(tmp_path):
    # an output that follows A only from 30 ns on misses the cycle 2 and 3 edges
    figures = ngspice.figures(run(tmp_path, "(v(A) > 0.6) && (time > 30n)"), NAMES)
    assert figures["tp_ps"] > 1500
    assert figures["swing_pct"] < 95


# ----------------------------------------------------------------------------
# Held current
# ----------------------------------------------------------------------------

# Both rails draw in both states, and each state is the larger in turn, so a
# current counted twice, on one rail only, from the smaller state or with A
# never taken high all move a figure by a quarter or more.
@pytest.mark.parametrize("currents", [
    {"vdd_a0": 2.0, "vddh_a0": 1.0, "vdd_a1": 0.25, "vddh_a1": 1.25},
    {"vdd_a0": 0.25, "vddh_a0": 1.25, "vdd_a1": 2.0, "vddh_a1": 1.0},
], ids=["a0_larger", "a1_larger"])
def test_held_current_per_state_by_hand(tmp_path, currents):
    figures = ngspice.figures(run(tmp_path, "v(A) > 0.6", extra=LEAK.format(**currents)), NAMES)
    low = currents["vdd_a0"] + currents["vddh_a0"] + OPEN_SWITCH_NA
    high = currents["vdd_a1"] + currents["vddh_a1"] + OPEN_SWITCH_NA
    assert figures["istat_a0_na"] == pytest.approx(low, rel=0.01)
    assert figures["istat_a1_na"] == pytest.approx(high, rel=0.01)
    assert figures["istat_na"] == pytest.approx(max(low, high), rel=0.01)


# ----------------------------------------------------------------------------
# Edges
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("up, down", [(10e3, 30e3), (30e3, 10e3)], ids=["fall_slower", "rise_slower"])
def test_slower_edge_by_hand(tmp_path, up, down):
    figures = ngspice.figures(run(tmp_path, "v(A) > 0.6", up=f"{up:g}", down=f"{down:g}"), NAMES)
    rise, fall = (resistance * LOAD * math.log(9) * 1e12 for resistance in (up, down))
    assert figures["trise_ps"] == pytest.approx(rise, rel=0.03)
    assert figures["tfall_ps"] == pytest.approx(fall, rel=0.03)
    assert figures["tedge_ps"] == pytest.approx(max(rise, fall), rel=0.03)
    assert figures["tplh_ps"] == pytest.approx(up * LOAD * math.log(2) * 1e12, rel=0.03)
    assert figures["tphl_ps"] == pytest.approx(down * LOAD * math.log(2) * 1e12, rel=0.03)


# ----------------------------------------------------------------------------
# Output levels
# ----------------------------------------------------------------------------

# X high at 3.2 V and low at 0.1 V but for one cycle each, 2.9 V and 0.4 V;
# the worse high level falls in cycle 2 and the worse low one in cycle 5, or
# the other way round.
@pytest.mark.parametrize("high_cycle, low_cycle", [(2, 5), (5, 2)], ids=["high_first", "low_first"])
def test_worst_levels_by_hand(tmp_path, high_cycle, low_cycle):
    high = piecewise([(rise_at(high_cycle), rise_at(high_cycle) + 10e-9, 2.9)], 3.2)
    low = piecewise([(rise_at(low_cycle) - 5e-9, rise_at(low_cycle) + 1e-9, 0.4)], 0.1)
    log = run(tmp_path, None, cell=DRIVEN.format(high=high, low=low))
    figures = ngspice.figures(log, NAMES)
    assert figures["voh_v"] == pytest.approx(2.9, abs=1e-3)
    assert figures["vol_v"] == pytest.approx(0.4, abs=1e-3)
    assert figures["swing_pct"] == pytest.approx(2.5 / VDDH * 100, abs=0.05)


def test_levels_from_the_last_ns_only(tmp_path):
    # X sits 0.3 V off each rail until 1 ns before every input edge
    high = piecewise([(rise_at(cycle) + 4e-9, rise_at(cycle) + 6e-9, 3.3) for cycle in range(1, 6)], 3.0)
    low = piecewise([(rise_at(cycle) - 1e-9, rise_at(cycle) + 1e-9, 0.0) for cycle in range(1, 6)], 0.3)
    figures = ngspice.figures(run(tmp_path, None, cell=DRIVEN.format(high=high, low=low)), NAMES)
    assert figures["voh_v"] == pytest.approx(3.3, abs=1e-3)
    assert figures["vol_v"] == pytest.approx(0.0, abs=1e-3)
