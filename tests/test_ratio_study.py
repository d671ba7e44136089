# ============================================================================
# test_ratio_study.py  ratio study measurement on synthetic data
# ============================================================================
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))

import xc_ratio_eq1 as eq1
import xc_ratio_sweep as sweep
from xc_ratio_eq1 import BenchError

# dc sweep, 5 mV steps
GATE = np.linspace(0.0, 3.6, 721)
ASPECT = eq1.DEVICE_W / eq1.DEVICE_L
THERMAL = 0.02585
SLOPE_FACTOR = 1.5

# transient corner   value
VDD =                1.20
VDDH =               3.30
TIME_STEP =          5e-12
STOP =               32e-9


# ----------------------------------------------------------------------------
# Synthetic device curves
# ----------------------------------------------------------------------------

def device_current(gate, threshold, gain):
    """Square law above threshold with an EKV subthreshold tail."""
    scale = 2 * SLOPE_FACTOR * THERMAL
    overdrive = scale * np.logaddexp(0.0, (gate - threshold) / scale)
    return gain / 2 * ASPECT * overdrive ** 2


def segmented_current(gate, knees, slopes, centre):
    """sqrt(Id) straight between knees, zero below the first, flat above the last.

    A bump of one part in 10^4 in slope puts the steepest point at centre,
    because exact straight lines would leave the pick to rounding noise.
    """
    root = sum(slope * np.clip(gate - low, 0.0, high - low)
               for slope, low, high in zip(slopes, knees[:-1], knees[1:]))
    width = 0.1
    bump = np.tanh((np.clip(gate, centre - 0.4, centre + 0.4) - centre) / width) + np.tanh(0.4 / width)
    return (root + 1e-4 * max(slopes) * width * bump) ** 2


def dc_table(gate, current_n, current_p):
    return np.column_stack([gate, gate, -current_n, current_p])


# ----------------------------------------------------------------------------
# Synthetic transient
# ----------------------------------------------------------------------------

def triangle(time, begin, base, peak):
    return np.interp(time, [begin, begin + base / 2, begin + base], [0.0, peak, 0.0])


def transient(delays, rise=200e-12, fall=160e-12, levels=None, leakage=1e-9):
    """A, X and both supply currents for the six edges of the deck.

    Each X edge is a straight ramp centred on the A midpoint plus its delay
    and draws a triangle of VDDH current over the ramp (20 fC rising, 10 fC
    falling). Each A edge draws 2 fC from VDD. A 200 fC start-up pulse at
    1.5 ns lies in cycle 1, outside both energy windows.
    """
    levels = levels or [0.0, VDDH, 0.0, VDDH, 0.0, VDDH, 0.0]
    time = np.arange(round(STOP / TIME_STEP) + 1) * TIME_STEP
    input_time, input_level = [0.0], [0.0]
    output_time, output_level = [0.0], [levels[0]]
    current_vdd = np.zeros_like(time)
    current_vddh = leakage + triangle(time, 1.4e-9, 200e-12, 2e-3)

    for edge, delay in enumerate(delays):
        start = sweep.FIRST_EDGE + edge * sweep.PERIOD / 2
        rising = edge % 2 == 0
        input_time += [start, start + 50e-12]
        input_level += [0.0, VDD] if rising else [VDD, 0.0]
        current_vdd += triangle(time, start, 100e-12, 40e-6)

        middle = start + 25e-12 + delay
        ramp = (rise if rising else fall) / 0.8
        output_time += [middle - ramp / 2, middle + ramp / 2]
        output_level += [levels[edge], levels[edge + 1]]
        current_vddh += triangle(time, middle - ramp / 2, ramp, 160e-6 if rising else 100e-6)

    # supplies deliver, so ngspice reports negative source currents
    wave_a = np.interp(time, input_time, input_level)
    wave_x = np.interp(time, output_time, output_level)
    return np.column_stack([time, wave_a, wave_x, -current_vdd, -current_vddh])


STARTUP = [800e-12, 1000e-12]
LOW = np.array([0.0, -20e-9, -30e-9])
HIGH = np.array([VDDH, -5e-9, -100e-9])


def measured(delays, **options):
    return sweep.measure(transient(delays, **options), LOW, HIGH, VDD, VDDH)


# ----------------------------------------------------------------------------
# Threshold and gain extraction
# ----------------------------------------------------------------------------

def test_square_law_recovers_threshold_and_gain():
    threshold, gain = eq1.square_law(GATE, device_current(GATE, 0.55, 80e-6))
    assert threshold == pytest.approx(0.55, abs=0.010)
    assert gain == pytest.approx(80e-6, rel=0.05)


@pytest.mark.parametrize("knees, slopes, centre, threshold", [
    ([0.55, 1.55, 2.55], [0.02, 0.01], 1.05, 0.55),
    ([0.55, 1.55, 2.55], [0.01, 0.02], 2.05, 1.05),
    ([0.55, 1.00, 1.10, 2.00], [0.01, 0.02, 0.01], 1.05, 0.775),
])
def test_square_law_takes_steepest_segment(knees, slopes, centre, threshold):
    # tangents cross zero at 1.55 - 0.01 / 0.02 V and 1.00 - 0.0045 / 0.02 V, and the
    # 0.1 V steep segment holds exactly the 21 points of the fit
    found, gain = eq1.square_law(GATE, segmented_current(GATE, knees, slopes, centre))
    assert found == pytest.approx(threshold, abs=0.010)
    assert gain == pytest.approx(2 * 0.02 ** 2 / ASPECT, rel=0.05)


@pytest.mark.parametrize("points, accepted", [
    (eq1.FIT_POINTS,     True),
    (eq1.FIT_POINTS - 1, False),
])
def test_square_law_shortest_sweep(points, accepted):
    # from one step below a hard 0.55 V threshold
    gate = GATE[109:109 + points]
    current = 40e-6 * ASPECT * np.maximum(gate - 0.55, 0.0) ** 2
    if accepted:
        threshold, gain = eq1.square_law(gate, current)
        assert threshold == pytest.approx(0.55, abs=0.010)
        assert gain == pytest.approx(80e-6, rel=0.05)
    else:
        with pytest.raises(BenchError, match="points"):
            eq1.square_law(gate, current)


@pytest.mark.parametrize("case", ["off", "leakage", "nan", "empty", "mismatched", "unsorted"])
def test_square_law_rejects_bad_curve(case):
    gate, current = GATE.copy(), device_current(GATE, 0.55, 80e-6)
    if case == "off":
        current = np.zeros_like(GATE)
    elif case == "leakage":
        current = np.full_like(GATE, 1e-12)
    elif case == "nan":
        current[400] = np.nan
    elif case == "empty":
        gate, current = np.array([]), np.array([])
    elif case == "mismatched":
        current = current[:-1]
    elif case == "unsorted":
        gate[300], gate[301] = gate[301], gate[300]
    with pytest.raises(BenchError):
        eq1.square_law(gate, current)


@pytest.mark.parametrize("threshold, accepted", [
    (0.01, True),
    (-0.01, False),
])
def test_square_law_threshold_inside_sweep(threshold, accepted):
    current = 40e-6 * ASPECT * np.maximum(GATE - threshold, 0.0) ** 2
    if accepted:
        assert eq1.square_law(GATE, current)[0] == pytest.approx(threshold, abs=1e-6)
    else:
        with pytest.raises(BenchError, match="outside"):
            eq1.square_law(GATE, current)


# ----------------------------------------------------------------------------
# Equation 1 and the extracted table
# ----------------------------------------------------------------------------

def test_equation_one_by_hand():
    # 0.30 * ((3.60 - 0.45) / (1.08 - 0.50))^2 = 0.30 * 5.431^2 = 8.849
    assert eq1.least_ratio(1.08, 3.60, 0.50, 0.45, 0.30) == pytest.approx(8.849, rel=1e-3)


@pytest.mark.parametrize("vdd, vddh, accepted", [
    (0.501, 3.60, True),
    (0.500, 3.60, False),
    (1.08,  0.451, True),
    (1.08,  0.450, False),
])
def test_equation_one_needs_headroom(vdd, vddh, accepted):
    if accepted:
        assert eq1.least_ratio(vdd, vddh, 0.50, 0.45, 0.30) > 0
    else:
        with pytest.raises(BenchError):
            eq1.least_ratio(vdd, vddh, 0.50, 0.45, 0.30)


def test_extract_by_hand():
    # VDD only 0.15 V above Vtn, so the EKV tail raises Idn above the square law
    vdd, vddh = 0.70, 3.00
    table = dc_table(GATE, device_current(GATE, 0.55, 80e-6), device_current(GATE, 0.60, 25e-6))
    row = eq1.extract(table, vdd, vddh)

    # Idn = 40u x W/L x (0.0776 ln(1 + e^(0.15 / 0.0776)))^2 and Idp = 12.5u x W/L x 2.40^2
    assert row["vtn"] == pytest.approx(0.55, abs=0.010)
    assert row["vtp"] == pytest.approx(0.60, abs=0.010)
    assert row["gain_n"] == pytest.approx(80e-6, rel=0.05)
    assert row["gain_p"] == pytest.approx(25e-6, rel=0.05)
    assert row["mobility"] == pytest.approx(0.3125, rel=0.02)
    assert row["predicted"] == pytest.approx(0.3125 * (2.40 / 0.15) ** 2, rel=0.02)
    assert row["current_ratio"] == pytest.approx(69.9, rel=0.01)


@pytest.mark.parametrize("vdd, vddh", [
    (1.08, 3.605),
    (-0.005, 3.00),
])
def test_extract_supply_outside_sweep(vdd, vddh):
    table = dc_table(GATE, device_current(GATE, 0.55, 80e-6), device_current(GATE, 0.60, 25e-6))
    with pytest.raises(BenchError, match="sweep"):
        eq1.extract(table, vdd, vddh)


def test_extract_rejects_wrong_columns():
    table = dc_table(GATE, device_current(GATE, 0.55, 80e-6), device_current(GATE, 0.60, 25e-6))
    with pytest.raises(BenchError, match="columns"):
        eq1.extract(table[:, 1:], 1.08, 3.00)


# ----------------------------------------------------------------------------
# Data files
# ----------------------------------------------------------------------------

def write_run(folder, tran=None, low=None, high=None):
    if tran is None:
        table = transient(STARTUP + [300e-12, 500e-12] * 2)
        tran = "\n".join(" ".join(f"{value:.8e}" for value in row) for row in table)

    # op output leads with one value that is not a written vector
    texts = {
        "xc_ratio_tran.dat": tran,
        "xc_ratio_low.dat":  low if low is not None else " 1.2e+00  1.0e-09 -2.0e-08 -3.0e-08\n",
        "xc_ratio_high.dat": high if high is not None else " 5.5e-08  3.3e+00 -5.0e-09 -1.0e-07\n",
    }
    for name, text in texts.items():
        (folder / name).write_text(text)


def test_load_run_reads_deck_output(tmp_path):
    write_run(tmp_path)
    data, low, high = sweep.load_run(tmp_path)
    assert data.shape == (6401, 5)
    assert low == pytest.approx([1.0e-09, -2.0e-08, -3.0e-08], rel=1e-9, abs=0)
    assert high == pytest.approx([3.3, -5.0e-09, -1.0e-07], rel=1e-9, abs=0)


@pytest.mark.parametrize("files, message", [
    (dict(tran="0 0 0 0\n1e-9 0 0 0\n"),            "columns"),
    (dict(tran="0 0 0 0 0 0\n1e-9 0 0 0 0 0\n"),    "columns"),
    (dict(tran="0 0 0 0 0\n1e-9 0 zero 0 0\n"),     "numeric"),
    (dict(tran="0 0 0 0 0\n1e-9 0 0 0\n"),          "numeric"),
    (dict(tran=""),                                 "no data"),
    (dict(tran="0 0 nan 0 0\n1e-9 0 0 0 0\n"),      "finite"),
    (dict(low="1.0e-09 -2.0e-08 -3.0e-08\n"),       "columns"),
    (dict(high="1 2 3 4\n1 2 3 4\n"),               "one row"),
    (dict(high="Error: no such vector\n"),          "numeric"),
])
def test_load_run_rejects_garbled_file(tmp_path, files, message):
    write_run(tmp_path, **files)
    with pytest.raises(BenchError, match=message):
        sweep.load_run(tmp_path)


@pytest.mark.parametrize("name", ["xc_ratio_tran.dat", "xc_ratio_low.dat", "xc_ratio_high.dat"])
def test_load_run_missing_file(tmp_path, name):
    write_run(tmp_path)
    (tmp_path / name).unlink()
    with pytest.raises(BenchError, match="cannot be read"):
        sweep.load_run(tmp_path)


# ----------------------------------------------------------------------------
# Crossings
# ----------------------------------------------------------------------------

# ramp up over 1 ns to 2 ns and down over 4 ns to 5 ns, sampled off the corners
RAMP_TIME = (np.arange(30) * 0.2 + 0.05) * 1e-9
RAMP = np.interp(RAMP_TIME, [0.0, 1e-9, 2e-9, 4e-9, 5e-9, 6e-9], [0.0, 0.0, 1.0, 1.0, 0.0, 0.0])


def test_crossings_interpolate_midpoint():
    # 1.45 ns at 0.45 and 1.65 ns at 0.65, so 0.5 falls a quarter of the way
    assert RAMP[7] == pytest.approx(0.45) and RAMP[8] == pytest.approx(0.65)
    assert sweep.crossings(RAMP_TIME, RAMP, 0.5, True, 0.0, 6e-9) == pytest.approx([1.5e-9], abs=1e-15)
    assert sweep.crossings(RAMP_TIME, RAMP, 0.5, False, 0.0, 6e-9) == pytest.approx([4.5e-9], abs=1e-15)
    assert sweep.crossings(RAMP_TIME, RAMP, 0.1, True, 0.0, 6e-9) == pytest.approx([1.1e-9], abs=1e-15)


def test_crossings_tell_edges_apart():
    assert len(sweep.crossings(RAMP_TIME, RAMP, 0.5, True, 3e-9, 6e-9)) == 0
    assert len(sweep.crossings(RAMP_TIME, RAMP, 0.5, False, 0.0, 3e-9)) == 0


@pytest.mark.parametrize("start, stop, count", [
    (1.499e-9, 1.501e-9, 1),
    (1.501e-9, 6e-9,     0),
    (0.0,      1.499e-9, 0),
    (2e-9,     4e-9,     0),
])
def test_crossings_window(start, stop, count):
    assert len(sweep.crossings(RAMP_TIME, RAMP, 0.5, True, start, stop)) == count


def test_crossings_never_reached():
    assert len(sweep.crossings(RAMP_TIME, RAMP, 1.5, True, 0.0, 6e-9)) == 0
    assert len(sweep.crossings(RAMP_TIME, RAMP, -0.5, False, 0.0, 6e-9)) == 0



# ----------------------------------------------------------------------------
# Transient figures
# ----------------------------------------------------------------------------

def test_measure_by_hand():
    result = measured(STARTUP + [300e-12, 500e-12] * 2)
    assert result["switched"] == 6
    assert result["tplh"] * 1e12 == pytest.approx(300, rel=0.01)
    assert result["tphl"] * 1e12 == pytest.approx(500, rel=0.01)
    assert result["tp"] * 1e12 == pytest.approx(400, rel=0.01)
    assert result["rise"] * 1e12 == pytest.approx(200, rel=0.01)
    assert result["fall"] * 1e12 == pytest.approx(160, rel=0.01)

    # 1.2 V x 2 x 2 fC + 3.3 V x (20 fC + 10 fC + 1 nA x 10 ns) per cycle
    assert result["energy"] * 1e15 == pytest.approx(103.833, rel=0.01)


def test_measure_swapped_delays_and_edges():
    result = measured(STARTUP + [500e-12, 300e-12] * 2, rise=160e-12, fall=200e-12)
    assert result["tplh"] * 1e12 == pytest.approx(500, rel=0.01)
    assert result["tphl"] * 1e12 == pytest.approx(300, rel=0.01)
    assert result["rise"] * 1e12 == pytest.approx(160, rel=0.01)
    assert result["fall"] * 1e12 == pytest.approx(200, rel=0.01)


def test_measure_energy_tracks_supplies():
    # 1.2 V x 4 fC + 3.3 V x (30 fC + 1 uA x 10 ns)
    result = measured(STARTUP + [300e-12, 500e-12] * 2, leakage=1e-6)
    assert result["energy"] * 1e15 == pytest.approx(136.8, rel=0.01)


def test_measure_energy_averages_two_cycles():
    # 30 fC more at 25 ns adds 3.3 V x 30 fC = 99 fJ to cycle 3 only, so the mean rises by 49.5 fJ
    data = transient(STARTUP + [300e-12, 500e-12] * 2)
    data[:, 4] -= triangle(data[:, 0], 25e-9, 200e-12, 300e-6)
    result = sweep.measure(data, LOW, HIGH, VDD, VDDH)
    assert result["energy"] * 1e15 == pytest.approx(153.333, rel=0.01)


@pytest.mark.parametrize("edge, level, switched", [
    (4, 0.85 * VDDH, 4),
    (5, 0.15 * VDDH, 5),
    (0, 0.85 * VDDH, 4),
])
def test_measure_short_swing_not_switched(edge, level, switched):
    # a rising edge short of 90 % also leaves the falling edge after it short of 90 %
    levels = [0.0, VDDH, 0.0, VDDH, 0.0, VDDH, 0.0]
    levels[edge + 1] = level
    result = measured(STARTUP + [300e-12, 500e-12] * 2, levels=levels)
    assert result["switched"] == switched
    assert "tp" not in result


def test_measure_static_by_hand():
    result = measured(STARTUP + [300e-12, 500e-12] * 2)
    assert result["static_low"] * 1e9 == pytest.approx(50, rel=1e-6)
    assert result["static_high"] * 1e9 == pytest.approx(105, rel=1e-6)
    assert result["static_ok"]


@pytest.mark.parametrize("output_low, output_high, held", [
    (0.1 * VDDH - 1e-3, 0.9 * VDDH + 1e-3, True),
    (0.1 * VDDH + 1e-3, 0.9 * VDDH + 1e-3, False),
    (0.1 * VDDH - 1e-3, 0.9 * VDDH - 1e-3, False),
    (VDDH,              0.0,               False),
])
def test_measure_static_rail(output_low, output_high, held):
    low, high = LOW.copy(), HIGH.copy()
    low[0], high[0] = output_low, output_high
    result = sweep.measure(transient(STARTUP + [300e-12, 500e-12] * 2), low, high, VDD, VDDH)
    assert result["static_ok"] == held


@pytest.mark.parametrize("case, message", [
    ("columns",      "columns"),
    ("nan",          "finite"),
    ("unsorted",     "time"),
    ("no input",     "input"),
    ("held input",   "edge 2"),
    ("static",       "static"),
])
def test_measure_rejects_bad_data(case, message):
    data, low = transient(STARTUP + [300e-12, 500e-12] * 2), LOW
    if case == "columns":
        data = data[:, :4]
    elif case == "nan":
        data[3000, 2] = np.nan
    elif case == "unsorted":
        data[[3000, 3001]] = data[[3001, 3000]]
    elif case == "no input":
        data[:, 1] = 0.0
    elif case == "held input":
        data[(data[:, 0] >= 7e-9) & (data[:, 0] < 12.1e-9), 1] = VDD
    elif case == "static":
        low = LOW[:2]
    with pytest.raises(BenchError, match=message):
        sweep.measure(data, low, HIGH, VDD, VDDH)


@pytest.mark.parametrize("first, last, accepted", [
    (2.000e-9, 31.005e-9, True),
    (2.005e-9, 32.000e-9, False),
    (0.000e-9, 30.995e-9, False),
    (0.000e-9, 25.000e-9, False),
])
def test_measure_needs_both_energy_windows(first, last, accepted):
    # the energy windows run from 11 ns to 31 ns
    data = transient(STARTUP + [300e-12, 500e-12] * 2)
    data = data[(data[:, 0] >= first - 1e-15) & (data[:, 0] <= last + 1e-15)]
    if accepted:
        assert sweep.measure(data, LOW, HIGH, VDD, VDDH)["switched"] == 6
    else:
        with pytest.raises(BenchError, match="spans"):
            sweep.measure(data, LOW, HIGH, VDD, VDDH)


def test_ratio_by_hand():
    # (3.00 / 0.45) / (0.30 / 0.45) = 10.0 and (1.0 / 0.45) / (0.30 / 0.90) = 6.67
    assert sweep.ratio(dict(wn=3.0e-6, wp=0.30e-6, lp=0.45e-6)) == pytest.approx(10.0, rel=1e-9)
    assert sweep.ratio(dict(wn=1.0e-6, wp=0.30e-6, lp=0.90e-6)) == pytest.approx(6.667, rel=1e-3)


# ----------------------------------------------------------------------------
# Limits
# ----------------------------------------------------------------------------

MET = dict(tp=1499e-12, rise=599e-12, fall=599e-12, static_low=199e-9, static_high=199e-9, energy=1999e-15)


@pytest.mark.parametrize("changes", [
    dict(tp=1501e-12),
    dict(rise=601e-12),
    dict(fall=601e-12),
    dict(rise=601e-12, fall=100e-12),
    dict(rise=100e-12, fall=601e-12),
    dict(static_low=201e-9),
    dict(static_high=201e-9),
    dict(static_low=201e-9, static_high=1e-9),
    dict(static_low=1e-9, static_high=201e-9),
    dict(energy=2001e-15),
    dict(tp=sweep.LIMITS["tp"]),
    dict(energy=sweep.LIMITS["energy"]),
    dict(tp=float("nan")),
])
def test_limit_missed(changes):
    assert not sweep.within_limits(dict(MET, **changes))


@pytest.mark.parametrize("changes", [
    dict(),
    dict(rise=100e-12),
    dict(fall=100e-12),
    dict(static_low=1e-9),
    dict(static_high=1e-9),
])
def test_limit_met(changes):
    assert sweep.within_limits(dict(MET, **changes))


# ----------------------------------------------------------------------------
# Least switching ratio
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("points, least, largest", [
    ([(3.33, False), (3.70, True), (4.07, True)],                              3.70, 3.33),
    ([(3.70, True), (4.07, True)],                                             3.70, None),
    ([(3.0, False), (3.5, True), (4.0, False), (4.5, True), (5.0, True)],      4.5,  4.0),
    ([(6.67, True), (6.67, False), (7.04, True), (3.33, False)],               7.04, 6.67),
])
@pytest.mark.parametrize("order", ["ascending", "descending", "listed"])
def test_switching_boundary(points, least, largest, order):
    if order != "listed":
        points = sorted(points, reverse=order == "descending")
    assert sweep.switching_boundary(points) == (least, largest)


@pytest.mark.parametrize("points", [
    [(3.33, False), (3.70, False)],
    [(3.33, True), (3.70, False)],
    [(3.70, False), (3.33, True)],
])
def test_switching_boundary_none_switches(points):
    with pytest.raises(sweep.NoSwitchingRatio, match="3.70"):
        sweep.switching_boundary(points)


def test_switching_boundary_empty():
    with pytest.raises(BenchError, match="no sweep points"):
        sweep.switching_boundary([])


def test_sweep_summary_lines(monkeypatch, capsys):
    outcomes = {0.45: False, 0.50: False, 0.55: True}
    monkeypatch.setattr(sweep, "SWEEP_CORNERS", ["ss", "sf"])
    monkeypatch.setattr(sweep, "SWEEP_POINTS", [(1.0, 1, lp) for lp in outcomes])

    # ss switches from LP = 0.55 um, sf never
    def sweep_point(job):
        corner, wn, fingers, lp = job
        sizes = dict(wn=wn * 1e-6, fingers=fingers, wp=0.30e-6, lp=lp * 1e-6)
        switched = outcomes[lp] and corner == "ss"
        return sizes, dict(switched=sweep.EDGES if switched else 2, tp=900e-12)

    monkeypatch.setattr(sweep, "sweep_point", sweep_point)
    sweep.sweep()
    lines = capsys.readouterr().out.splitlines()
    assert "ss       least switching ratio   4.07   largest failing ratio   3.70" in lines
    assert "sf       least switching ratio none in the list   largest failing ratio   4.07" in lines
