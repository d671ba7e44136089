# ============================================================================
# test_bench_powerup.py  pu power-up and transient decks on stand-in cells
# ============================================================================
from pathlib import Path

import pytest

from decks import printed, run_deck

from poshcells.characterize import ngspice

ROOT = Path(__file__).resolve().parents[1]
BENCHES = ROOT / "benches"
VDDH = 3.3
RAMPS = ["x_slow_pct", "x_fast_pct", "x_final_pct", "ivddh_slow_na", "ivddh_fast_na", "ivddh_na"]
SPLITS = ["split_slow_mv", "split_fast_mv", "split_mv"]
FIRST = ["x_vddfirst_a0_pct", "x_vddfirst_a1_pct"]
NAMES = RAMPS + SPLITS + FIRST

# X is driven to a share of VDDH through 100 ohm, N1 and N2 to shares of
# VDDH, and VDDH carries a current of its own. With VDD up the share follows
# A. With VDD off it is told apart by time, because the fast ramp is read at
# 1.01 us and the slow one at 2 us. The inner nodes are told apart in the
# same way, as VDDH passes 1.0 V at 3.03 ns on the fast ramp and at 303 ns
# on the slow one. {latch} holds extra lines.
STAND_IN = """
.subckt {cell} A X VDD VDDH VSS
Bx     drive  VSS  V = v(VDDH) * (v(VDD) > 0.6 ? (v(A) > 0.6 ? {a1} : {a0}) : (time < 1.5u ? {fast} : {slow})) / 100 {flip}
Rx     drive  X    100
Bdraw  VDDH   VSS  I = (v(VDD) > 0.6 ? 0 : (time < 1.5u ? {drawn_fast} : {drawn_slow})) * 1n
{nodes}
{latch}
.ends
"""
NODES = {
    "N1": "Bn1  N1  VSS  V = v(VDDH) * (time < 100n ? {n1_fast} : {n1_slow})",
    "N2": "Bn2  N2  VSS  V = v(VDDH) * (time < 100n ? {n2_fast} : {n2_slow})",
}

# shares in %, currents in nA, inner nodes as fractions of VDDH
SETTINGS = {
    "slow": 96, "fast": 92, "a0": 2, "a1": 97,
    "drawn_slow": 30, "drawn_fast": 12,
    "n1_slow": 0.1, "n2_slow": 0.9, "n1_fast": 0.3, "n2_fast": 0.6,
    "flip": "", "latch": "",
}

# A 0.2 ns pulse at 5 ns empties a capacitor held at 1 V through 1 Gohm,
# and X reads 0 from then on until 1.5 us, so the fast copy's level shows
# whether the run saw the pulse.
PULSE_LATCH = """
Bpulse  pulse  VSS  V = (time > 5n && time < 5.2n) ? 1 : 0
Vone    one    VSS  1
Rhold   one    held  1e9
Chold   held   VSS  1p
Sset    held   VSS  pulse  VSS  setting
.model setting sw vt=0.5 vh=0 ron=1 roff=1e15
"""


def stand_in(cell="pos_lsup_pu_1", nodes=("N1", "N2"), **changes):
    settings = SETTINGS | changes
    lines = "\n".join(NODES[node].format(**settings) for node in nodes)
    return STAND_IN.format(cell=cell, nodes=lines, **settings)


def run(tmp_path, cell, bench, vddh):
    parameters = [".param vdd = 1.2"] + ([f".param vddh = {vddh}"] if vddh is not None else [])
    return run_deck(tmp_path, BENCHES / bench, cell, parameters)


def split_mv(settings, ramp):
    """N2 minus N1 as VDDH passes 1.0 V, in mV."""
    return (settings[f"n2_{ramp}"] - settings[f"n1_{ramp}"]) * 1e3


@pytest.fixture(params=[1, 2], ids=["pu1", "pu2"])
def deck(request):
    return request.param


def power_up(tmp_path, deck, nodes=("N1", "N2"), vddh=f"{VDDH}", **changes):
    return run(tmp_path, stand_in(f"pos_lsup_pu_{deck}", nodes, **changes), f"pu{deck}_powerup.sp", vddh)


# Two clocks count microseconds as volts on 1 pF, one while VDDH is off
# and one while VDDH is up with VDD off. X comes back at {cycle} % of VDDH
# only once VDDH was off for more than {off} us and has then been up for
# more than {up} us; before that it reads {a0} %, the level it had. With
# VDD up X follows A as in STAND_IN.
CLOCKS = """
Bdark   VSS  dark   I = (time > 0 && v(VDDH) < 0.6) ? 1u : 0
Cdark   dark   VSS  1p
Rdark   dark   VSS  1e15
Bsince  VSS  since  I = (time > 0 && v(VDDH) > 0.6 && v(VDD) < 0.6) ? 1u : 0
Csince  since  VSS  1p
Rsince  since  VSS  1e15
"""
CYCLE_STAND_IN = """
.subckt {cell} A X VDD VDDH VSS
Bx     X  VSS  V = v(VDDH) * (v(VDD) > 0.6 ? (v(A) > 0.6 ? {a1} : {a0}) : (v(dark) > {off} && v(since) > {up} ? {cycle} : {a0})) / 100
{clocks}
.ends
"""
# VDDH is off for the 1 us of the deck and 5.5 ns of the edges, and then up
# with VDD off for 1.0146 us until the reading, so a clock set 5 % either
# side of those times tells whether the deck waits both out.
CYCLE = {"cycle": 94, "off": 0.5, "up": 0.5}


def timed(tmp_path, bench, parameter, value):
    """The deck with one time parameter set as a run's --at sets it."""
    if value is None:
        return bench
    text = bench.read_text()
    lines = [line for line in text.splitlines(keepends=True) if line.startswith(f".param {parameter} = ")]
    assert len(lines) == 1, f"{bench.name} sets {parameter} on {len(lines)} lines"
    changed = tmp_path / bench.name
    changed.write_text(text.replace(lines[0], f".param {parameter} = {value}\n"))
    return changed


def cycle(tmp_path, deck, vddh=f"{VDDH}", off_time=None, **changes):
    """The power-cycle deck on a cell whose X comes back after its clocks."""
    settings = SETTINGS | CYCLE | changes
    cell = CYCLE_STAND_IN.format(cell=f"pos_lsup_pu_{deck}", clocks=CLOCKS, **settings)
    bench = timed(tmp_path, BENCHES / f"pu{deck}_cycle.sp", "off_time", off_time)
    return run(tmp_path, cell, bench, vddh)


# ----------------------------------------------------------------------------
# Figures by hand
# ----------------------------------------------------------------------------

def test_every_figure_by_hand(tmp_path, deck):
    figures = ngspice.figures(power_up(tmp_path, deck), NAMES)
    assert figures["x_slow_pct"] == pytest.approx(96, abs=0.01)
    assert figures["x_fast_pct"] == pytest.approx(92, abs=0.01)
    assert figures["x_final_pct"] == pytest.approx(92, abs=0.01)
    assert figures["ivddh_slow_na"] == pytest.approx(30, rel=1e-3)
    assert figures["ivddh_fast_na"] == pytest.approx(12, rel=1e-3)
    assert figures["ivddh_na"] == pytest.approx(30, rel=1e-3)
    assert figures["split_slow_mv"] == pytest.approx(split_mv(SETTINGS, "slow"), abs=0.5)
    assert figures["split_fast_mv"] == pytest.approx(split_mv(SETTINGS, "fast"), abs=0.5)
    assert figures["split_mv"] == pytest.approx(300, abs=0.5)
    assert figures["x_vddfirst_a0_pct"] == pytest.approx(2, abs=0.01)
    assert figures["x_vddfirst_a1_pct"] == pytest.approx(97, abs=0.01)


def test_cycle_figure_by_hand(tmp_path, deck):
    assert ngspice.figures(cycle(tmp_path, deck), ["x_cycle_pct"])["x_cycle_pct"] == pytest.approx(94, abs=0.01)


@pytest.mark.parametrize("slow, fast", [(91, 97), (97, 91)], ids=["slow_lower", "fast_lower"])
def test_final_level_takes_the_worse_ramp(tmp_path, deck, slow, fast):
    figures = ngspice.figures(power_up(tmp_path, deck, slow=slow, fast=fast), RAMPS)
    assert figures["x_slow_pct"] == pytest.approx(slow, abs=0.01)
    assert figures["x_fast_pct"] == pytest.approx(fast, abs=0.01)
    assert figures["x_final_pct"] == pytest.approx(91, abs=0.01)


@pytest.mark.parametrize("slow, fast", [(40, 15), (15, 40)], ids=["slow_larger", "fast_larger"])
def test_current_takes_the_larger_ramp(tmp_path, deck, slow, fast):
    figures = ngspice.figures(power_up(tmp_path, deck, drawn_slow=slow, drawn_fast=fast), RAMPS)
    assert figures["ivddh_slow_na"] == pytest.approx(slow, rel=1e-3)
    assert figures["ivddh_fast_na"] == pytest.approx(fast, rel=1e-3)
    assert figures["ivddh_na"] == pytest.approx(40, rel=1e-3)


# One ramp leaves N2 below N1 and the other above it, so N1 minus N2, volts
# or the better ramp each give another split_mv.
@pytest.mark.parametrize("nodes, worse", [
    ({"n1_slow": 0.7, "n2_slow": 0.2, "n1_fast": 0.3, "n2_fast": 0.6}, -500),
    ({"n1_slow": 0.35, "n2_slow": 0.6, "n1_fast": 0.8, "n2_fast": 0.05}, -750),
], ids=["slow_lower", "fast_lower"])
def test_split_takes_the_worse_ramp_in_mv(tmp_path, deck, nodes, worse):
    figures = ngspice.figures(power_up(tmp_path, deck, **nodes), SPLITS)
    assert figures["split_slow_mv"] == pytest.approx(split_mv(nodes, "slow"), abs=0.5)
    assert figures["split_fast_mv"] == pytest.approx(split_mv(nodes, "fast"), abs=0.5)
    assert figures["split_mv"] == pytest.approx(worse, abs=0.5)


def test_power_cycle_is_a_figure_of_its_own(tmp_path, deck):
    figures = ngspice.figures(cycle(tmp_path, deck, cycle=40), ["x_cycle_pct"])
    assert figures["x_cycle_pct"] == pytest.approx(40, abs=0.01)
    log = power_up(tmp_path, deck)
    assert ngspice.figures(log, NAMES)["x_final_pct"] == pytest.approx(92, abs=0.01)
    assert "x_cycle_pct" not in printed(log)


def cycle_pct(tmp_path, deck, **changes):
    return ngspice.figures(cycle(tmp_path, deck, **changes), ["x_cycle_pct"])["x_cycle_pct"]


@pytest.mark.parametrize("off, level", [(0.95, 94), (1.05, 2)], ids=["off_long_enough", "off_too_short"])
def test_cycle_holds_the_off_time(tmp_path, deck, off, level):
    assert cycle_pct(tmp_path, deck, off=off) == pytest.approx(level, abs=0.01)


@pytest.mark.parametrize("up, level", [(0.96, 94), (1.06, 2)], ids=["read_after", "read_before"])
def test_cycle_reads_after_the_restart(tmp_path, deck, up, level):
    assert cycle_pct(tmp_path, deck, up=up) == pytest.approx(level, abs=0.01)


# The datasheet's table sets the off time from outside; restart, hold step
# and reading must follow it.
@pytest.mark.parametrize("off, level", [(95, 94), (105, 2)], ids=["off_long_enough", "off_too_short"])
def test_cycle_follows_a_set_off_time(tmp_path, deck, off, level):
    assert cycle_pct(tmp_path, deck, off_time="100u", off=off, up=0.96) == pytest.approx(level, abs=0.01)


def test_race_runs_in_short_steps(tmp_path, deck):
    """A 0.2 ns event at 5 ns, which steps of 1 ns pass over, is seen by the fast copy."""
    log = power_up(tmp_path, deck, flip="* (v(held) > 0.5 || time > 1.5u ? 1 : 0)", latch=PULSE_LATCH)
    figures = ngspice.figures(log, NAMES)
    assert figures["x_fast_pct"] == pytest.approx(0, abs=0.01)
    assert figures["x_slow_pct"] > 90


# ----------------------------------------------------------------------------
# Missing levels and nodes
# ----------------------------------------------------------------------------

def test_output_never_low_gives_no_cycle_figure(tmp_path, deck):
    log = cycle(tmp_path, deck, a0=50)
    assert "x_cycle_pct" not in printed(log)
    assert "not low before the power cycle" in log
    with pytest.raises(ngspice.SpiceRunError):
        ngspice.figures(log, ["x_cycle_pct"])


@pytest.mark.parametrize("nodes", [("N2",), ("N1",)], ids=["no_n1", "no_n2"])
def test_missing_inner_node_gives_no_split(tmp_path, deck, nodes):
    log = power_up(tmp_path, deck, nodes=nodes)
    assert printed(log) & set(SPLITS) == set()
    assert "2 measures found nothing" in log
    assert set(RAMPS) <= printed(log)
    with pytest.raises(ngspice.SpiceRunError):
        ngspice.figures(log, SPLITS)


def test_vddh_below_one_volt_gives_no_split(tmp_path, deck):
    log = power_up(tmp_path, deck, vddh="0.9")
    assert printed(log) & set(SPLITS) == set()
    assert "4 measures found nothing" in log
    assert set(RAMPS) <= printed(log)


def test_missing_vddh_prints_nothing(tmp_path, deck):
    for log in (power_up(tmp_path, deck, vddh=None), cycle(tmp_path, deck, vddh=None)):
        assert printed(log) & set(NAMES + ["x_cycle_pct"]) == set()
        with pytest.raises(ngspice.SpiceRunError):
            ngspice.figures(log, NAMES)


# ----------------------------------------------------------------------------
# Decks of the two cells
# ----------------------------------------------------------------------------

def instances(text):
    """Cell named by each X line of a deck."""
    return [line.split()[-1] for line in text.splitlines() if line[:1].lower() == "x"]


# The tests of xc_tran.sp hold for these decks only while they change no more
# than the bench name (title, banner, raw file and message) and the cell.
@pytest.mark.parametrize("number", [1, 2])
def test_tran_deck_is_the_xc_deck_for_its_cell(number):
    text = (BENCHES / f"pu{number}_tran.sp").read_text()
    assert "xc" not in text
    assert text.splitlines()[0].split()[:2] == [f"pu{number}_tran", f"pos_lsup_pu_{number}"]
    assert instances(text) == [f"pos_lsup_pu_{number}"]
    back = text.replace(f"pos_lsup_pu_{number}", "pos_lsup_xc_1").replace(f"pu{number}_tran", "xc_tran")
    assert back == (BENCHES / "xc_tran.sp").read_text()


@pytest.mark.parametrize("bench, copies", [("powerup", 4), ("cycle", 1), ("ramps", 3), ("vddoff", 2)])
def test_decks_of_the_two_cells_differ_only_in_cell(bench, copies):
    first = (BENCHES / f"pu1_{bench}.sp").read_text()
    second = (BENCHES / f"pu2_{bench}.sp").read_text()
    assert instances(first) == ["pos_lsup_pu_1"] * copies
    assert instances(second) == ["pos_lsup_pu_2"] * copies
    assert second.replace("pos_lsup_pu_2", "pos_lsup_pu_1").replace("pu2_", "pu1_") == first


def test_race_step_as_in_xc_powerup():
    tstep = ".param tstep = 0.1n"
    assert tstep in (BENCHES / "pu1_powerup.sp").read_text()
    assert tstep in (BENCHES / "xc_powerup.sp").read_text()


# ----------------------------------------------------------------------------
# Slow ramps
# ----------------------------------------------------------------------------

# X is a share of VDDH told apart by the time of reading: 150 us for the
# 100 us ramp, 1.5 ms for the 1 ms ramp and 15 ms for the 10 ms ramp.
# VDDH draws a current in nA told apart the same way. A clock counts the
# microseconds that VDDH rises, and X takes its share only when read within
# 3 % of half again that time after the start, and {early} % otherwise, so
# a deck that reads too soon or ramps for another time is seen.
RAMP_STAND_IN = """
.subckt {cell} A X VDD VDDH VSS
Brise  VSS  rise  I = (time > 0 && ddt(v(VDDH)) > 1) ? 1u : 0
Crise  rise   VSS  1p
Rrise  rise   VSS  1e15
Bx     X      VSS  V = v(VDDH) * (abs(time - 1.5u * v(rise)) < 0.045u * v(rise) ? (time < 1m ? {short} : (time < 10m ? {mid} : {long})) : {early}) / 100
Bdraw  VDDH   VSS  I = (time < 1m ? {drawn_short} : (time < 10m ? {drawn_mid} : {drawn_long})) * 1n
.ends
"""
RAMP_FIGURES = ["x_100us_pct", "x_1ms_pct", "x_10ms_pct", "x_ramps_pct", "ivddh_ramps_na"]
DRAWN = {"drawn_short": 3, "drawn_mid": 5, "drawn_long": 4, "early": 40}


def ramps(tmp_path, deck, vddh=f"{VDDH}", **shares):
    cell = RAMP_STAND_IN.format(cell=f"pos_lsup_pu_{deck}", **(DRAWN | shares))
    return run(tmp_path, cell, f"pu{deck}_ramps.sp", vddh)


@pytest.mark.parametrize("short, mid, long", [(91, 95, 97), (97, 91, 95), (95, 97, 91)],
                         ids=["short_lowest", "mid_lowest", "long_lowest"])
def test_ramps_take_the_worst(tmp_path, deck, short, mid, long):
    figures = ngspice.figures(ramps(tmp_path, deck, short=short, mid=mid, long=long), RAMP_FIGURES)
    assert figures["x_100us_pct"] == pytest.approx(short, abs=0.01)
    assert figures["x_1ms_pct"] == pytest.approx(mid, abs=0.01)
    assert figures["x_10ms_pct"] == pytest.approx(long, abs=0.01)
    assert figures["x_ramps_pct"] == pytest.approx(91, abs=0.01)
    assert figures["ivddh_ramps_na"] == pytest.approx(5, rel=1e-3)


@pytest.mark.parametrize("drawn", [(7, 5, 4), (3, 7, 4), (3, 5, 7)], ids=["short", "mid", "long"])
def test_ramp_current_takes_the_largest(tmp_path, deck, drawn):
    currents = dict(zip(["drawn_short", "drawn_mid", "drawn_long"], drawn))
    figures = ngspice.figures(ramps(tmp_path, deck, short=95, mid=95, long=95, **currents), RAMP_FIGURES)
    assert figures["ivddh_ramps_na"] == pytest.approx(7, rel=1e-3)


def test_ramps_without_vddh_print_nothing(tmp_path, deck):
    log = ramps(tmp_path, deck, vddh=None, short=95, mid=95, long=95)
    assert printed(log) & set(RAMP_FIGURES) == set()
    with pytest.raises(ngspice.SpiceRunError):
        ngspice.figures(log, RAMP_FIGURES)


# ----------------------------------------------------------------------------
# VDD off with VDDH up
# ----------------------------------------------------------------------------

# With VDD up X follows A. A switch keeps A's level on 1 pF while VDD is up,
# and once VDD falls X reads {a0_off} or {a1_off} % by that level until the
# clock of CLOCKS passes {keep} us, and {lost} % after it.
VDDOFF_STAND_IN = """
.subckt {cell} A X VDD VDDH VSS
Shold  A     last  VDD  VSS  sample
Clast  last  VSS   1p
Rlast  last  VSS   1e15
.model sample sw vt=0.6 vh=0 ron=1 roff=1e15
Bx     X     VSS  V = v(VDDH) * (v(VDD) > 0.6 ? (v(A) > 0.6 ? {a1} : {a0}) : (v(since) > {keep} ? {lost} : (v(last) > 0.3 ? {a1_off} : {a0_off}))) / 100
{clocks}
.ends
"""
# VDD falls at 0.1 us, so the clock reads the hold plus 8.2 ns at the end
VDDOFF = {"a0_off": 3, "a1_off": 95, "lost": 50, "keep": 1030}
VDDOFF_FIGURES = ["x_on_a0_pct", "x_on_a1_pct", "x_off_a0_pct", "x_off_a1_pct"]


def vddoff(tmp_path, deck, vddh=f"{VDDH}", hold_time=None, **changes):
    cell = VDDOFF_STAND_IN.format(cell=f"pos_lsup_pu_{deck}", clocks=CLOCKS, **(SETTINGS | VDDOFF | changes))
    bench = timed(tmp_path, BENCHES / f"pu{deck}_vddoff.sp", "hold_time", hold_time)
    return run(tmp_path, cell, bench, vddh)


def test_vddoff_figures_by_hand(tmp_path, deck):
    figures = ngspice.figures(vddoff(tmp_path, deck), VDDOFF_FIGURES)
    assert figures["x_on_a0_pct"] == pytest.approx(2, abs=0.01)
    assert figures["x_on_a1_pct"] == pytest.approx(97, abs=0.01)
    assert figures["x_off_a0_pct"] == pytest.approx(3, abs=0.01)
    assert figures["x_off_a1_pct"] == pytest.approx(95, abs=0.01)


@pytest.mark.parametrize("hold_time, keep, low, high", [
    (None, 970, 50, 50), (None, 1030, 3, 95), ("100u", 97, 50, 50), ("100u", 103, 3, 95),
], ids=["1ms_lost", "1ms_kept", "100us_lost", "100us_kept"])
def test_vddoff_reads_after_the_hold(tmp_path, deck, hold_time, keep, low, high):
    figures = ngspice.figures(vddoff(tmp_path, deck, hold_time=hold_time, keep=keep), VDDOFF_FIGURES)
    assert figures["x_off_a0_pct"] == pytest.approx(low, abs=0.01)
    assert figures["x_off_a1_pct"] == pytest.approx(high, abs=0.01)


def test_vddoff_without_vddh_prints_nothing(tmp_path, deck):
    log = vddoff(tmp_path, deck, vddh=None)
    assert printed(log) & set(VDDOFF_FIGURES) == set()
    with pytest.raises(ngspice.SpiceRunError):
        ngspice.figures(log, VDDOFF_FIGURES)
