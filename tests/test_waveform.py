# ============================================================================
# test_waveform.py  raw-file reader and shifter figures on synthetic waves
# ============================================================================
import re
from time import asctime

import numpy as np
import pytest

from poshcells.waveform import FIRST_RISE, PERIOD, WaveformError, read_raw, shifter_figures, switched_edges

VDD   = 1.2
VDDH  = 3.3
END   = 51e-9
SLEW  = 50e-12
RAMP  = 100e-12
KINDS = {"t": "time", "v": "voltage", "i": "current"}


# ----------------------------------------------------------------------------
# Synthetic shifter
# ----------------------------------------------------------------------------

def toggle(centres, level, ramp, fall=None, low=0.0):
    """Breakpoints of a wave that starts low and turns at each centre; fall is the falling ramp."""
    points, now = [(0.0, low)], low
    for centre in centres:
        after = level if now == low else low
        width = ramp if after == level or fall is None else fall
        points += [(centre - width / 2, now), (centre + width / 2, after)]
        now = after
    return points


def steps(turns, start=0.0):
    """Breakpoints of a wave that starts at start and ramps to each level about its centre; turns are
    (centre, level, ramp)."""
    points, now = [(0.0, start)], start
    for centre, after, ramp in turns:
        points += [(centre - ramp / 2, now), (centre + ramp / 2, after)]
        now = after
    return points


def output_centres(tplh=200e-12, tphl=500e-12):
    """Centres of the output ramps, one per input edge up to END."""
    edges = np.arange(FIRST_RISE, END, PERIOD / 2)
    delays = np.where(np.arange(len(edges)) % 2 == 0, tplh, tphl)
    return edges, edges + SLEW / 2 + delays


def shifter(tplh=200e-12, tphl=500e-12, end=END, inverted=False, **changes):
    """Waves of a bench run, tplh and tphl given whole or per cycle."""
    edges = np.arange(FIRST_RISE, end, PERIOD / 2)
    rise, fall = np.resize(tplh, len(edges)), np.resize(tphl, len(edges))
    delays = [(rise if number % 2 == 0 else fall)[number // 2] for number in range(len(edges))]
    centres = edges + SLEW / 2
    output = toggle(centres + delays, VDDH, RAMP)
    if inverted:
        output = [(when, VDDH - value) for when, value in output]
    points = {"v(a)": toggle(centres, VDD, SLEW), "v(x)": output,
              "v(vdd)": [(0.0, VDD)], "v(vddh)": [(0.0, VDDH)],
              "i(vvdd)": [(0.0, -20e-6)], "i(vvddh)": [(0.0, -100e-6)]}
    points.update(changes)
    return sample(points, end)


def sample(points, end):
    """Every wave on the union of all breakpoints, so crossings come out exact."""
    grid = {0.0, end} | {when for wave in points.values() for when, value in wave if when < end}
    time = np.array(sorted(grid))
    waves = {"time": time}
    for name, wave in points.items():
        when, value = zip(*wave)
        waves[name] = np.interp(time, when, value)
    return waves


def write_raw(path, waves, form="binary"):
    names = list(waves)
    table = np.column_stack([waves[name] for name in names])
    lines = ["Title: * synthetic shifter", f"Date: {asctime()}", "Plotname: Transient Analysis",
             "Flags: real", f"No. Variables: {len(names)}", f"No. Points: {len(table)}", "Variables:"]
    lines += [f"\t{index}\t{name}\t{KINDS[name[0]]}" for index, name in enumerate(names)]
    if form == "binary":
        path.write_bytes(("\n".join(lines) + "\nBinary:\n").encode() + table.astype("<f8").tobytes())
        return path
    lines.append("Values:")
    for point, row in enumerate(table):
        lines.append(f" {point}\t{row[0]:.15e}")
        lines += [f"\t{value:.15e}" for value in row[1:]]
        lines.append("")
    path.write_text("\n".join(lines) + "\n")
    return path


def figures(tmp_path, waves, form="binary"):
    return shifter_figures(read_raw(write_raw(tmp_path / "run.raw", waves, form)))


# ----------------------------------------------------------------------------
# Raw files
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("form", ["binary", "ascii"])
def test_raw_round_trip(tmp_path, form):
    waves = shifter()
    read = read_raw(write_raw(tmp_path / "run.raw", waves, form))
    assert list(read) == list(waves)
    # ascii carries 16 digits, as ngspice writes it
    for name in waves:
        np.testing.assert_allclose(read[name], waves[name], rtol=1e-15, atol=0)


@pytest.mark.parametrize("form, old, new", [
    ("binary", "Plotname: Transient Analysis", "Plotname Transient Analysis"),
    ("binary", "No. Points: {points}", "No. Points: {points}x"),
    ("binary", "Flags: real", "Flags: complex"),
    ("binary", "No. Variables: 7", "No. Variables: 6"),
    ("binary", "No. Variables: 7", "No. Variables: 8"),
    ("ascii", "No. Variables: 7", "No. Variables: 8"),
    ("ascii", "\t3.300000000000000e+00\n", "\t3.3OOe+00\n"),
    ("ascii", "\t3.300000000000000e+00\n", "\tnan\n"),
])
def test_raw_garbled(tmp_path, form, old, new):
    waves = shifter()
    path = write_raw(tmp_path / "run.raw", waves, form)
    points = len(waves["time"])
    data = path.read_bytes()
    old, new = old.format(points=points).encode(), new.format(points=points).encode()
    assert old in data
    path.write_bytes(data.replace(old, new, 1))
    with pytest.raises(WaveformError):
        read_raw(path)


def test_raw_binary_cut_short(tmp_path):
    path = write_raw(tmp_path / "run.raw", shifter())
    path.write_bytes(path.read_bytes()[:-8])
    with pytest.raises(WaveformError, match="data bytes"):
        read_raw(path)


def test_raw_missing_file(tmp_path):
    with pytest.raises(WaveformError, match="cannot read"):
        read_raw(tmp_path / "none.raw")


def test_missing_vector(tmp_path):
    waves = shifter()
    del waves["i(vvddh)"]
    with pytest.raises(WaveformError, match="no vector i\\(vvddh\\)"):
        figures(tmp_path, waves)


# ----------------------------------------------------------------------------
# Bench figures
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("form", ["binary", "ascii"])
@pytest.mark.parametrize("tplh, tphl", [(200e-12, 500e-12), (500e-12, 200e-12)])
def test_edges_told_apart(tmp_path, form, tplh, tphl):
    got = figures(tmp_path, shifter(tplh, tphl), form)
    assert got["tplh_ps"] == pytest.approx(tplh * 1e12)
    assert got["tphl_ps"] == pytest.approx(tphl * 1e12)
    assert got["trise_ps"] == pytest.approx(0.8 * RAMP * 1e12)
    assert got["tfall_ps"] == pytest.approx(0.8 * RAMP * 1e12)


def test_tp_mean_by_hand(tmp_path):
    # cycle 1 is settling, so its 900 ps stays out of the mean
    got = figures(tmp_path, shifter(tplh=[900e-12, 200e-12, 210e-12, 220e-12, 230e-12]))
    assert got["tplh_ps"] == pytest.approx(215)
    assert got["tp_ps"] == pytest.approx((215 + 500) / 2)


def test_energy_by_hand(tmp_path):
    got = figures(tmp_path, shifter())
    # 20 uA at 1.2 V and 100 uA at 3.3 V over one 10 ns period
    assert got["ecycle_fj"] == pytest.approx((VDD * 20e-6 + VDDH * 100e-6) * PERIOD * 1e15)


def test_energy_window_by_hand(tmp_path):
    # 1 mA pulses of 1 ns on VDDH: the one in cycle 1 is start-up, the one in cycle 5 counts a quarter
    pulse = [(0.0, 0.0)]
    for start in (4e-9, 44e-9):
        pulse += [(start, 0.0), (start + 1e-12, -1e-3), (start + 1e-9, -1e-3), (start + 1e-9 + 1e-12, 0.0)]
    got = figures(tmp_path, shifter(**{"i(vvdd)": [(0.0, 0.0)], "i(vvddh)": pulse}))
    assert got["ecycle_fj"] == pytest.approx(VDDH * 1e-3 * 1e-9 / 4 * 1e15)


def test_rise_and_fall_ramps_told_apart(tmp_path):
    edges = np.arange(FIRST_RISE, END, PERIOD / 2) + SLEW / 2
    delays = np.where(np.arange(len(edges)) % 2 == 0, 200e-12, 500e-12)
    got = figures(tmp_path, shifter(**{"v(x)": toggle(edges + delays, VDDH, 100e-12, fall=300e-12)}))
    assert got["trise_ps"] == pytest.approx(80)
    assert got["tfall_ps"] == pytest.approx(240)


def test_edges_follow_the_output_swing(tmp_path):
    # X swings from 0.3 V to 3.0 V, so its 10-90% points lie at 0.57 V and 2.73 V, and its
    # mid-point at VDDH/2
    edges = np.arange(FIRST_RISE, END, PERIOD / 2) + SLEW / 2
    delays = np.where(np.arange(len(edges)) % 2 == 0, 200e-12, 500e-12)
    got = figures(tmp_path, shifter(**{"v(x)": toggle(edges + delays, 3.0, 100e-12, low=0.3)}))
    assert (got["vol_v"], got["voh_v"]) == pytest.approx((0.3, 3.0))
    assert got["trise_ps"] == pytest.approx(80)
    assert got["tplh_ps"] == pytest.approx(200)


def test_output_below_half_vddh(tmp_path):
    centres = np.arange(FIRST_RISE, END, PERIOD / 2) + SLEW / 2 + 200e-12
    with pytest.raises(WaveformError, match="rise through"):
        figures(tmp_path, shifter(**{"v(x)": toggle(centres, 0.45 * VDDH, RAMP)}))


# A run past cycle 5 holds the crossing of the next half period, which must not count.
@pytest.mark.parametrize("end", [END, END + 2 * PERIOD])
def test_inverted_output(tmp_path, end):
    with pytest.raises(WaveformError, match="rise through 1.65 between 11.000 ns and 16.000 ns"):
        figures(tmp_path, shifter(inverted=True, end=end))


def test_run_cut_before_cycle_five_ends(tmp_path):
    with pytest.raises(WaveformError, match="run spans"):
        figures(tmp_path, shifter(end=49.9e-9))


def test_supply_not_constant(tmp_path):
    dip = [(0.0, VDDH), (30e-9, VDDH), (30.1e-9, VDDH - 0.05), (30.2e-9, VDDH)]
    with pytest.raises(WaveformError, match="v\\(vddh\\) is not constant"):
        figures(tmp_path, shifter(**{"v(vddh)": dip}))


# A supply may move by a millionth of its level, taken as at least 1 V.
@pytest.mark.parametrize("name, level", [("v(vdd)", VDD), ("v(vddh)", VDDH)])
@pytest.mark.parametrize("share, constant", [(0.9e-6, True), (1.1e-6, False)], ids=["inside", "past"])
def test_supply_constancy_limit(tmp_path, name, level, share, constant):
    dip = [(0.0, level), (30e-9, level), (30.1e-9, level - share * level), (30.2e-9, level)]
    waves = shifter(**{name: dip})
    if constant:
        assert figures(tmp_path, waves)["tplh_ps"] == pytest.approx(200)
    else:
        with pytest.raises(WaveformError, match=re.escape(f"{name} is not constant")):
            figures(tmp_path, waves)


# ----------------------------------------------------------------------------
# Output levels
# ----------------------------------------------------------------------------

# X high at 3.2 V and low at 0.1 V but for one cycle each, 2.9 V and 0.4 V;
# the worse high level falls in cycle 2 and the worse low one in cycle 5, or
# the other way round.
@pytest.mark.parametrize("form", ["binary", "ascii"])
@pytest.mark.parametrize("high_cycle, low_cycle", [(2, 5), (5, 2)], ids=["high_first", "low_first"])
def test_worst_levels_by_hand(tmp_path, form, high_cycle, low_cycle):
    edges, centres = output_centres()
    levels = []
    for number in range(len(edges)):
        # edge 2k - 2 starts the high half of cycle k, edge 2k - 1 the low half before cycle k + 1
        cycle = number // 2 + 1
        if number % 2 == 0:
            levels.append(2.9 if cycle == high_cycle else 3.2)
        else:
            levels.append(0.4 if cycle + 1 == low_cycle else 0.1)
    output = steps([(centre, level, RAMP) for centre, level in zip(centres, levels)], start=0.1)
    got = figures(tmp_path, shifter(**{"v(x)": output}), form)
    assert (got["voh_v"], got["vol_v"]) == pytest.approx((2.9, 0.4))
    # the 10-90% points of the worst swing, 0.65 V and 2.65 V, on each cycle's own ramp
    spans = [(2.9 if cycle == high_cycle else 3.2) - (0.4 if cycle == low_cycle else 0.1) for cycle in range(2, 6)]
    assert got["trise_ps"] == pytest.approx(np.mean([2.0 / span * RAMP * 1e12 for span in spans]))


def test_levels_from_the_last_ns_only(tmp_path):
    # X sits 0.3 V off each rail until 1 ns before every input edge, then steps onto it in 1 ps
    edges, centres = output_centres()
    turns = []
    for number, (edge, centre) in enumerate(zip(edges, centres)):
        near, far = (3.0, VDDH) if number % 2 == 0 else (0.3, 0.0)
        turns += [(centre, near, RAMP), (edge + PERIOD / 2 - 1e-9 - 0.5e-12, far, 1e-12)]
    got = figures(tmp_path, shifter(**{"v(x)": steps(turns)}))
    assert (got["voh_v"], got["vol_v"]) == pytest.approx((VDDH, 0.0), abs=1e-9)


# ----------------------------------------------------------------------------
# Switched edges
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("late, switched", [(-1e-12, True), (1e-12, False)])
def test_switched_within_half_period(tmp_path, late, switched):
    # a slow rise from the first edge reaching 90% about half a period later
    top = FIRST_RISE + PERIOD / 2 + late
    output = [(0.0, 0.0), (FIRST_RISE, 0.0), (top, 0.9 * VDDH), (top + 1e-9, VDDH)]
    waves = shifter(end=FIRST_RISE + 2 * PERIOD, **{"v(x)": output})
    assert switched_edges(read_raw(write_raw(tmp_path / "run.raw", waves)), 2) == [switched, False]


def test_switched_edges_run_too_short(tmp_path):
    with pytest.raises(WaveformError, match="half period"):
        switched_edges(shifter(end=30e-9), 6)
