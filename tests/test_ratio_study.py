# ============================================================================
# test_ratio_study.py  ratio study judgement on synthetic data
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
VDD =                1.08
VDDH =               3.60
RAMP =               200e-12
STOP =               51e-9
PERIOD =             10e-9
FIRST_RISE =         1e-9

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
# Synthetic bench runs
# ----------------------------------------------------------------------------

def waves(delays, step=25e-12, stop=STOP):
    """The vectors xc_tran.sp writes, X ramping over 200 ps from each input edge plus its delay.

    A None delay leaves X where it is. Delays, edges and ramps sit on the time grid,
    so every crossing is exact: tplh = delay + 75 ps, and the 90 % crossing lies
    delay + 180 ps after the input edge.
    """
    time = np.arange(round(stop / step) + 1) * step
    input_time, input_level = [0.0], [0.0]
    output_time, output_level = [0.0], [0.0]
    level = 0.0
    for edge, delay in enumerate(delays):
        start = FIRST_RISE + edge * PERIOD / 2
        rising = edge % 2 == 0
        input_time += [start, start + 50e-12]
        input_level += [0.0, VDD] if rising else [VDD, 0.0]
        if delay is None:
            continue
        target = VDDH if rising else 0.0
        output_time += [start + delay, start + delay + RAMP]
        output_level += [level, target]
        level = target
    return {
        "time":    time,
        "v(a)":    np.interp(time, input_time, input_level),
        "v(x)":    np.interp(time, output_time, output_level),
        "v(vdd)":  np.full_like(time, VDD),
        "v(vddh)": np.full_like(time, VDDH),
        "i(vvdd)": np.full_like(time, -1e-9),
        "i(vvddh)": np.full_like(time, -2e-9),
    }


def write_raw(path, vectors):
    """An ngspice binary raw file of one real plot."""
    names = list(vectors)
    header = ["Title: synthetic xc_tran", "Date: none", "Plotname: Transient Analysis", "Flags: real",
              f"No. Variables: {len(names)}", f"No. Points: {len(vectors['time'])}", "Variables:"]
    header += [f"\t{index}\t{name}\t{'time' if name == 'time' else 'voltage'}" for index, name in enumerate(names)]
    header.append("Binary:")
    data = np.column_stack([vectors[name] for name in names]).astype("<f8").tobytes()
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_bytes(("\n".join(header) + "\n").encode() + data)


SWITCHING = [300e-12, 500e-12] * 5

LOG = """\
No. of Data Rows : 1
lh                  =  3.75000e-10 targ=  1.40000e-09 trig=  1.02500e-09
tplh_ps = 3.7500000000e+02
tphl_ps = 5.7500000000e+02
tp_ps = 4.7500000000e+02
trise_ps = 1.6000000000e+02
tfall_ps = 1.6000000000e+02
tedge_ps = 1.6000000000e+02
istat_a0_na = 1.0900000000e-01
istat_a1_na = 2.5100000000e-01
istat_na = 2.5100000000e-01
ecycle_fj = 3.0100000000e+02
"""


def write_run(folder, delays=SWITCHING, log=LOG):
    write_raw(folder / sweep.RAW, waves(delays))
    (folder / "run.log").write_text(log)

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
# DC data file
# ----------------------------------------------------------------------------

def test_read_table_by_hand(tmp_path):
    path = tmp_path / "xc_ratio_dc.dat"
    path.write_text(" 0.0 0.0 -1e-12 1e-12\n 5e-3 5e-3 -2e-12 2e-12\n")
    assert eq1.read_table(path, 4) == pytest.approx(np.array([[0.0, 0.0, -1e-12, 1e-12],
                                                               [5e-3, 5e-3, -2e-12, 2e-12]]))


@pytest.mark.parametrize("text, message", [
    ("0 0 0\n1e-3 0 0\n",                   "columns"),
    ("0 0 0 0 0\n1e-3 0 0 0 0\n",           "columns"),
    ("0 0 0 0\n1e-3 0 zero 0\n",            "numeric"),
    ("0 0 0 0\n1e-3 0 0\n",                 "numeric"),
    ("",                                    "no data"),
    ("0 0 nan 0\n1e-3 0 0 0\n",             "finite"),
    ("Error: no such vector\n",             "numeric"),
])
def test_read_table_rejects_garbled_file(tmp_path, text, message):
    path = tmp_path / "xc_ratio_dc.dat"
    path.write_text(text)
    with pytest.raises(BenchError, match=message):
        eq1.read_table(path, 4)


def test_read_table_missing_file(tmp_path):
    with pytest.raises(BenchError, match="cannot be read"):
        eq1.read_table(tmp_path / "xc_ratio_dc.dat", 4)


# ----------------------------------------------------------------------------
# One run
# ----------------------------------------------------------------------------

def test_read_run_by_hand(tmp_path):
    write_run(tmp_path)
    run = sweep.read_run(tmp_path)
    assert run.edges == sweep.EDGES
    assert run.switched

    # tplh = 300 + 75 ps and tphl = 500 + 75 ps
    assert run.tp_ps == pytest.approx(475, abs=0.01)


@pytest.mark.parametrize("edge, crossing, edges", [
    (4, 4.995e-9, 10),
    (4, 5.005e-9, 9),
    (5, 4.995e-9, 10),
    (5, 5.005e-9, 9),
])
def test_read_run_half_period_limit(tmp_path, edge, crossing, edges):
    # the second crossing (90 % rising, 10 % falling) 5 ps inside or past half a period
    delays = list(SWITCHING)
    delays[edge] = crossing - 0.9 * RAMP
    write_raw(tmp_path / sweep.RAW, waves(delays, step=5e-12))
    run = sweep.read_run(tmp_path)
    assert run.edges == edges
    assert run.switched == (edges == sweep.EDGES)
    assert (run.tp_ps is None) == (edges != sweep.EDGES)


def test_read_run_latch_that_never_flips_back(tmp_path):
    write_raw(tmp_path / sweep.RAW, waves([300e-12] + [None] * 9))
    run = sweep.read_run(tmp_path)
    assert run.edges == 1
    assert not run.switched
    assert run.tp_ps is None


@pytest.mark.parametrize("case, message", [
    ("missing",   "No such file"),
    ("cut",       "data bytes"),
    ("header",    "header ends"),
    ("short",     "run ends at 50.000 ns"),
    ("no output", r"no vector v\(x\)"),
    ("nan",       "not finite"),
])
def test_read_run_unreadable_is_an_error(tmp_path, case, message):
    path = tmp_path / sweep.RAW
    vectors = waves(SWITCHING, stop=50e-9 if case == "short" else STOP)
    if case == "no output":
        vectors["v(y)"] = vectors.pop("v(x)")
    if case == "nan":
        vectors["v(x)"][1000] = np.nan
    if case != "missing":
        write_raw(path, vectors)
    if case == "cut":
        path.write_bytes(path.read_bytes()[:-800])
    if case == "header":
        path.write_bytes(path.read_bytes().split(b"Binary:")[0])
    with pytest.raises(BenchError, match=f"cannot be read: .*{message}.*see run.log"):
        sweep.read_run(tmp_path, log="run.log")


# ----------------------------------------------------------------------------
# signoff commands
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("schematic", [True, False])
def test_simulate_command(tmp_path, monkeypatch, schematic):
    monkeypatch.setenv("SIGNOFF", "echo")
    log = sweep.simulate("study.toml", ["xc_tran_a", "xc_tran_b"], sweep.SWEEP_CORNERS[:2], tmp_path / "out", schematic)
    command = log.read_text().splitlines()[0].split()
    assert command[:5] == ["echo", "sim", "study.toml", "xc_tran_a", "xc_tran_b"]
    assert command[command.index("--corner") + 1] == ",".join(sweep.SWEEP_CORNERS[:2])
    assert command[command.index("-j") + 1] == str(sweep.WORKERS)
    assert command[command.index("--out") + 1] == str(tmp_path / "out")
    assert ("--schematic" in command) == schematic
    assert 1 <= sweep.WORKERS <= 4


def test_check_layouts_failure(tmp_path, monkeypatch):
    monkeypatch.setattr(sweep, "BUILD", tmp_path)
    monkeypatch.setenv("SIGNOFF", "false")
    with pytest.raises(BenchError, match="LVS of the variants failed"):
        sweep.check_layouts("study.toml")


# ----------------------------------------------------------------------------
# Printed figures
# ----------------------------------------------------------------------------

def test_printed_figures_by_hand(tmp_path):
    (tmp_path / "run.log").write_text(LOG)
    assert sweep.printed_figures(tmp_path / "run.log") == pytest.approx(dict(
        tplh_ps=375, tphl_ps=575, tp_ps=475, trise_ps=160, tfall_ps=160,
        istat_a0_na=0.109, istat_a1_na=0.251, ecycle_fj=301))


@pytest.mark.parametrize("old, new, message", [
    ("tp_ps = ",                 "tp = ",                     "printed no tp_ps"),
    ("ecycle_fj = 3.01",         "ecycle_fj = 3.01e+02\necycle_fj = 3.01", "ecycle_fj twice"),
    ("istat_a0_na = 1.09",       "istat_a0_na = one",         "unparsed"),
    ("trise_ps = 1.6000000000e+02", "trise_ps = nan",         "unparsed"),
])
def test_printed_figures_refuse_garbled_log(tmp_path, old, new, message):
    assert old in LOG
    (tmp_path / "run.log").write_text(LOG.replace(old, new))
    with pytest.raises(BenchError, match=message):
        sweep.printed_figures(tmp_path / "run.log")


def test_printed_figures_missing_log(tmp_path):
    with pytest.raises(BenchError, match="cannot be read"):
        sweep.printed_figures(tmp_path / "run.log")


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


@pytest.mark.parametrize("points, texts", [
    ([(3.33, False), (3.70, True), (10.0, True)],    ("3.33", "3.70", "2.70")),
    ([(4.00, True), (3.70, True)],                   ("none", "3.70", "2.70")),
    ([(3.33, False), (3.70, False)],                 ("3.70", "none", "-")),
    ([(3.33, True), (3.70, False)],                  ("3.70", "none", "-")),
])
@pytest.mark.parametrize("order", ["ascending", "descending"])
def test_boundary_text(points, texts, order):
    points = sorted(points, reverse=order == "descending")
    assert sweep.boundary_text(points) == texts


# ----------------------------------------------------------------------------
# Study parts on synthetic runs
# ----------------------------------------------------------------------------

LOW = sweep.Point(1.0, 1, 0.30, 0.40)
MIDDLE = sweep.Point(1.0, 1, 0.30, 0.50)
HIGH = sweep.Point(1.0, 1, 0.30, 0.60)
SLOW, SKEW = sweep.SWEEP_CORNERS[:2]


def fake_simulate(least, skipped=()):
    """Runs that switch from the least ratio of their netlist and corner up."""
    points = {point.bench: point for point in sweep.POINTS} | {sweep.BENCH.stem: sweep.CHOSEN}

    def simulate(config, benches, corners, out, schematic):
        kind = "schematic" if schematic else "extracted"
        for bench in benches:
            for corner in corners:
                if (points[bench], corner, kind) in skipped:
                    continue
                switched = points[bench].ratio >= least[kind, corner]
                write_run(sweep.run_folder(out, bench, corner), SWITCHING if switched else [300e-12] + [None] * 9)
        return out.with_suffix(".log")
    return simulate


@pytest.fixture
def study(tmp_path, monkeypatch):
    monkeypatch.setattr(sweep, "BUILD", tmp_path)
    monkeypatch.setattr(sweep, "POINTS", [LOW, MIDDLE, HIGH, sweep.CHOSEN])
    monkeypatch.setattr(sweep, "SWEEP_CORNERS", [SLOW, SKEW])
    monkeypatch.setattr(sweep.eq1, "dc_corner", lambda corner: dict(predicted={"ss": 6.21, "sf": 9.09}[corner]))
    monkeypatch.setattr(sweep, "generate", lambda points: "config")
    monkeypatch.setattr(sweep, "check_layouts", lambda config: None)
    return monkeypatch


def test_sweep_summary(study, capsys):
    # ratios 2.96, 3.70, 4.44 and 10.0
    least = {("schematic", SLOW): 3.5, ("extracted", SLOW): 4.0, ("schematic", SKEW): 11.0, ("extracted", SKEW): 3.0}
    study.setattr(sweep, "simulate", fake_simulate(least))
    sweep.sweep()
    lines = capsys.readouterr().out.splitlines()
    assert "ss          6.21    2.96    3.70    2.70    3.70    4.44    2.25" in lines
    assert "sf          9.09   10.00    none       -    2.96    3.70    2.70" in lines
    assert "      1.00   1  0.30  0.50    3.70       475      1/10" in lines


def test_sweep_missing_run_is_an_error(study):
    least = {(kind, corner): 3.5 for kind in ("schematic", "extracted") for corner in (SLOW, SKEW)}
    study.setattr(sweep, "simulate", fake_simulate(least, skipped=[(MIDDLE, SKEW, "extracted")]))
    with pytest.raises(BenchError, match=f"{MIDDLE.bench}/{SKEW} cannot be read"):
        sweep.sweep()


def test_chosen_figures(study, capsys):
    least = {(kind, corner): 5.0 for kind in ("schematic", "extracted") for corner in sweep.CORNERS}
    study.setattr(sweep, "simulate", fake_simulate(least))
    sweep.chosen()
    lines = capsys.readouterr().out.splitlines()
    assert "ss_cold        375      575    475      160      160    0.109     0.251    301" in lines
    assert len(lines) == 2 + len(sweep.CORNERS) + 1


def test_chosen_must_switch(study):
    least = {(kind, corner): 5.0 for kind in ("schematic", "extracted") for corner in sweep.CORNERS}
    least["schematic", "fast_1p32V_3p60V_m40C"] = 11.0
    study.setattr(sweep, "simulate", fake_simulate(least))
    with pytest.raises(BenchError, match="does not switch at fast_1p32V_3p60V_m40C"):
        sweep.chosen()
