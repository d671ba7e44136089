# ============================================================================
# test_pu_contention.py  VDDH contention figures on synthetic waveforms
# ============================================================================
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))

import pu_contention as contention
import xc_ratio_sweep as sweep
from test_ratio_study import FIRST_RISE, LOG, PERIOD, SWITCHING, STOP, VDDH, waves, write_raw
from xc_ratio_eq1 import BenchError

RAW = "pu1_tran.raw"
STEP = 5e-12
LEAKAGE = 1e-9
UA = 1e-6
PS = 1e-12
FC = 1e-15

# input edges 2 to 9 are those of cycles 2 to 5
MEASURED = range(2, 10)


# ----------------------------------------------------------------------------
# Synthetic supply currents
# ----------------------------------------------------------------------------

def triangle(time, start, width, height):
    """Zero outside start to start + width, height at its middle."""
    return height * np.clip(1 - np.abs(time - start - width / 2) / (width / 2), 0.0, None)


def crossing_time(edge):
    """The input's 50 % crossing, halfway up its 50 ps ramp."""
    return FIRST_RISE + edge * PERIOD / 2 + 25e-12


def bench_waves(pulses, stop=STOP):
    """Bench vectors with VDDH drawing LEAKAGE plus, per edge, triangles (start, width, height)
    timed from that edge's input crossing. VDD draws a tall pulse on every edge, so a figure
    taken from the wrong supply shows."""
    vectors = waves(SWITCHING, step=STEP, stop=stop)
    time = vectors["time"]
    drawn, low = np.full_like(time, LEAKAGE), np.zeros_like(time)
    for edge in range(10):
        cause = crossing_time(edge)
        for start, width, height in pulses(edge):
            drawn += triangle(time, cause + start, width, height)
        low += triangle(time, cause + 50 * PS, 100 * PS, 1000 * UA)
    vectors["i(vvddh)"] = -drawn
    vectors["i(vvdd)"] = -low
    return vectors


def same_pulse(rising, falling):
    return lambda edge: [rising if edge % 2 == 0 else falling]


def cycle_of(edge):
    return edge // 2 + 1


def switching(missed=None):
    """Bench vectors whose output misses the first or the last input edge, or none."""
    vectors = bench_waves(same_pulse((100 * PS, 400 * PS, 200 * UA), (200 * PS, 600 * PS, 80 * UA)))
    if missed == "last":
        vectors["v(x)"] = waves(SWITCHING[:-1] + [None], step=STEP)["v(x)"]
    if missed == "first":
        # high before the first falling edge, as a latch powered up in the wrong state
        vectors["v(x)"][vectors["time"] < FIRST_RISE + PERIOD / 2] = VDDH
    return vectors


def write_run(folder, raw, missed=None):
    # The bench measures cycles 2 to 5 only, so a run that misses the first edge
    # still prints its delays, and every run here has them in its log.
    write_raw(folder / raw, switching(missed))
    (folder / "run.log").write_text(LOG)


# ----------------------------------------------------------------------------
# Peak and charge of every edge
# ----------------------------------------------------------------------------

def test_edge_currents_by_hand():
    # rising: 200 uA triangle over 100 to 500 ps, so 0.5 x 200 uA x 400 ps = 40 fC
    # falling: 80 uA triangle over 200 to 800 ps, so 0.5 x 80 uA x 600 ps = 24 fC
    # both also draw 1 nA x 4 ns = 0.004 fC of leakage
    vectors = bench_waves(same_pulse((100 * PS, 400 * PS, 200 * UA), (200 * PS, 600 * PS, 80 * UA)))
    edges = contention.edge_currents(vectors)

    assert [(edge.cycle, edge.rising) for edge in edges] == [(cycle_of(edge), edge % 2 == 0) for edge in MEASURED]
    for edge in edges:
        peak, after, charge = (200, 300, 40.004) if edge.rising else (80, 500, 24.004)
        assert edge.peak_a == pytest.approx((peak + 1e-3) * UA, rel=1e-9)
        assert edge.peak_after_s == pytest.approx(after * PS, abs=1e-3 * PS)
        assert edge.charge_c == pytest.approx(charge * FC, rel=1e-6)


@pytest.mark.parametrize("rising, falling", [(200, 80), (80, 200)])
def test_rising_and_falling_reported_apart(rising, falling):
    vectors = bench_waves(same_pulse((100 * PS, 200 * PS, rising * UA), (100 * PS, 200 * PS, falling * UA)))
    run = contention.Run(contention.edge_currents(vectors), 10)
    assert run.peak(True).peak_a == pytest.approx(rising * UA, abs=2e-3 * UA)
    assert run.peak(False).peak_a == pytest.approx(falling * UA, abs=2e-3 * UA)
    assert run.charge(True).charge_c == pytest.approx(rising * UA * 100 * PS, abs=0.01 * FC)
    assert run.charge(False).charge_c == pytest.approx(falling * UA * 100 * PS, abs=0.01 * FC)


# ----------------------------------------------------------------------------
# Worst edge and largest point, either order
# ----------------------------------------------------------------------------

# (height uA, width ps) of the rising edges of cycles 2 to 5: the tallest pulse is
# not the one of most charge, so peak and charge pick different cycles
CYCLES = [(100, 400), (300, 100), (200, 200), (150, 600)]


@pytest.mark.parametrize("shapes, peak_cycle, charge_cycle", [
    (CYCLES,       3, 5),
    (CYCLES[::-1], 4, 2),
])
def test_worst_cycle_in_either_order(shapes, peak_cycle, charge_cycle):
    def pulses(edge):
        if edge % 2 or edge < 2:
            return [(100 * PS, 100 * PS, 10 * UA)]
        height, width = shapes[cycle_of(edge) - 2]
        return [(100 * PS, width * PS, height * UA)]

    run = contention.Run(contention.edge_currents(bench_waves(pulses)), 10)
    assert run.peak(True).cycle == peak_cycle
    assert run.peak(True).peak_a == pytest.approx(300 * UA, abs=2e-3 * UA)
    assert run.charge(True).cycle == charge_cycle
    assert run.charge(True).charge_c == pytest.approx(0.5 * 150 * UA * 600 * PS, abs=0.01 * FC)


@pytest.mark.parametrize("first, second, after", [
    (120, 60, 150),
    (60, 120, 550),
])
def test_peak_is_the_larger_of_two_pulses(first, second, after):
    pulses = lambda edge: [(100 * PS, 100 * PS, first * UA), (500 * PS, 100 * PS, second * UA)]
    for edge in contention.edge_currents(bench_waves(pulses)):
        assert edge.peak_a == pytest.approx(120 * UA, abs=2e-3 * UA)
        assert edge.peak_after_s == pytest.approx(after * PS, abs=1e-3 * PS)
        assert edge.charge_c == pytest.approx(0.5 * 180 * UA * 100 * PS, abs=0.01 * FC)


def test_current_returned_to_vddh_is_no_peak():
    # 300 uA flowing back into VDDH, then 100 uA drawn from it
    pulses = lambda edge: [(100 * PS, 100 * PS, -300 * UA), (500 * PS, 100 * PS, 100 * UA)]
    for edge in contention.edge_currents(bench_waves(pulses)):
        assert edge.peak_a == pytest.approx(100 * UA, abs=2e-3 * UA)
        assert edge.peak_after_s == pytest.approx(550 * PS, abs=1e-3 * PS)
        assert edge.charge_c == pytest.approx(-0.5 * 200 * UA * 100 * PS, abs=0.01 * FC)


@pytest.mark.parametrize("values, index", [
    ([1.0, 3.0, 2.0], 1),
    ([2.0, 3.0, 1.0], 1),
    ([3.0, 1.0, 2.0], 0),
    ([1.0, 2.0, 3.0], 2),
])
def test_window_peak_either_order(values, index):
    time = np.array([0.0, 1.0, 2.0])
    assert contention.window_peak(time, np.array(values), 0.0, 2.0) == (3.0, float(index))


def test_window_peak_interpolates_its_ends():
    # samples 0 and 10 at 0 s and 1 s: the window 0 to 0.25 s peaks at its end, 2.5
    time, values = np.array([0.0, 1.0]), np.array([0.0, 10.0])
    assert contention.window_peak(time, values, 0.0, 0.25) == pytest.approx((2.5, 0.25))


# ----------------------------------------------------------------------------
# Window limits
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("start, peak_counted, charge_counted", [
    (-20,  False, False),
    (980,  True,  True),
    (1000, False, True),
])
def test_peak_window_ends_one_ns_after_the_crossing(start, peak_counted, charge_counted):
    # 20 ps pulses ending on the crossing, ending on the 1 ns limit, and starting on it,
    # so that every sample of the last lies past the limit
    pulses = lambda edge: [(start * PS, 20 * PS, 150 * UA)]
    pulse = 0.5 * 150 * UA * 20 * PS if charge_counted else 0.0
    for edge in contention.edge_currents(bench_waves(pulses)):
        if peak_counted:
            assert edge.peak_a == pytest.approx(150 * UA, abs=2e-3 * UA)
            assert edge.peak_after_s == pytest.approx((start + 10) * PS, abs=1e-3 * PS)
        else:
            assert edge.peak_a == pytest.approx(LEAKAGE, rel=1e-6)
        assert edge.charge_c == pytest.approx(pulse + LEAKAGE * 4e-9, rel=1e-6)


@pytest.mark.parametrize("start, counted", [
    (3780, True),
    (4000, False),
])
def test_charge_window_ends_four_ns_after_the_crossing(start, counted):
    pulses = lambda edge: [(start * PS, 200 * PS, 150 * UA)]
    pulse = 0.5 * 150 * UA * 200 * PS if counted else 0.0
    for edge in contention.edge_currents(bench_waves(pulses)):
        assert edge.charge_c == pytest.approx(pulse + LEAKAGE * 4e-9, rel=1e-6)


# ----------------------------------------------------------------------------
# Runs and their raw files
# ----------------------------------------------------------------------------

def test_read_run_by_hand(tmp_path):
    write_raw(tmp_path / RAW, bench_waves(same_pulse((100 * PS, 400 * PS, 200 * UA), (200 * PS, 600 * PS, 80 * UA))))
    (tmp_path / "run.log").write_text(LOG)
    run = contention.read_run(tmp_path, RAW)
    assert run.switched == 10
    assert run.figures == pytest.approx(dict(tplh_ps=375, tphl_ps=575, tp_ps=475))
    assert run.peak(True).peak_a == pytest.approx(200.001 * UA, rel=1e-9)
    assert run.charge(False).charge_c == pytest.approx(24.004 * FC, rel=1e-6)


def test_read_run_latch_that_never_flips_back(tmp_path):
    # no run.log, because a run that did not switch every edge has no delays to read
    vectors = bench_waves(same_pulse((100 * PS, 400 * PS, 200 * UA), (200 * PS, 600 * PS, 80 * UA)))
    vectors["v(x)"] = waves([300e-12] + [None] * 9, step=STEP)["v(x)"]
    write_raw(tmp_path / RAW, vectors)
    run = contention.read_run(tmp_path, RAW)
    assert run.switched == 1
    assert run.figures is None
    assert run.peak(True).peak_a == pytest.approx(200.001 * UA, rel=1e-9)


@pytest.mark.parametrize("missed, switched", [
    ("first", contention.EDGES - 1),
    ("last",  contention.EDGES - 1),
    (None,    contention.EDGES),
])
def test_delays_only_once_every_edge_switched(tmp_path, missed, switched):
    write_run(tmp_path, RAW, missed)
    run = contention.read_run(tmp_path, RAW)
    assert run.switched == switched
    if missed is None:
        assert run.figures == pytest.approx(dict(tplh_ps=375, tphl_ps=575, tp_ps=475))
        assert contention.delay_text(run, "tp_ps", 7) == "    475"
    else:
        assert run.figures is None
        assert contention.delay_text(run, "tp_ps", 7) == "      -"


@pytest.mark.parametrize("case, message", [
    ("missing",      "No such file"),
    ("cut",          "data bytes"),
    ("header",       "header ends"),
    ("no current",   r"no vector i\(vvddh\)"),
    ("no input",     r"no vector v\(a\)"),
    ("stuck input",  "does not rise through"),
    ("short",        "inside the charge window"),
])
def test_read_run_unreadable_is_an_error(tmp_path, case, message):
    path = tmp_path / RAW
    vectors = bench_waves(same_pulse((100 * PS, 400 * PS, 200 * UA), (200 * PS, 600 * PS, 80 * UA)),
                          stop=50e-9 if case == "short" else STOP)
    if case == "no current":
        del vectors["i(vvddh)"]
    if case == "no input":
        del vectors["v(a)"]
    if case == "stuck input":
        vectors["v(a)"][:] = 0.0
    if case != "missing":
        write_raw(path, vectors)
    if case == "cut":
        path.write_bytes(path.read_bytes()[:-800])
    if case == "header":
        path.write_bytes(path.read_bytes().split(b"Binary:")[0])
    with pytest.raises(BenchError, match=f"cannot be read: .*{message}.*see run.log"):
        contention.read_run(tmp_path, RAW, log="run.log")


def test_read_run_without_delays_is_an_error(tmp_path):
    write_raw(tmp_path / RAW, bench_waves(same_pulse((100 * PS, 400 * PS, 200 * UA), (200 * PS, 600 * PS, 80 * UA))))
    (tmp_path / "run.log").write_text(LOG.replace("tphl_ps = ", "tphl = "))
    with pytest.raises(BenchError, match="printed no tphl_ps"):
        contention.read_run(tmp_path, RAW)


# ----------------------------------------------------------------------------
# Runs one edge short
# ----------------------------------------------------------------------------

def fake_simulate(short):
    """Signoff runs that switch every edge, except the run named short, which misses the first."""
    def simulate(config, benches, corners, out, schematic):
        kind = "schematic" if schematic else "extracted"
        for bench in benches:
            for corner in corners:
                missed = "first" if (bench, corner, kind) == short else None
                write_run(sweep.run_folder(out, bench, corner), f"{bench}.raw", missed)
        return out.with_suffix(".log")
    return simulate


def test_compare_of_every_edge(tmp_path, monkeypatch, capsys):
    monkeypatch.setattr(contention, "BUILD", tmp_path)
    monkeypatch.setattr(contention, "simulate", fake_simulate(None))
    contention.compare()
    rows = [line for line in capsys.readouterr().out.splitlines() if line.startswith("skew")]
    assert len(rows) == len(contention.CORNERS) * len(contention.NETLISTS) * len(contention.BENCHES)
    assert all(row.split()[3:6] == ["375", "575", "475"] for row in rows)


@pytest.mark.parametrize("short", [
    ("xc_tran",  "skew_1p08V_3p60V_125C",     "schematic"),
    ("pu2_tran", "skewcold_1p08V_3p60V_m40C", "extracted"),
], ids=["xc_schematic", "pu2_cold_extracted"])
def test_compare_refuses_a_run_one_edge_short(tmp_path, monkeypatch, short):
    bench, corner, kind = short
    cell = next(name for name, deck in contention.BENCHES.items() if deck == bench)
    monkeypatch.setattr(contention, "BUILD", tmp_path)
    monkeypatch.setattr(contention, "simulate", fake_simulate(short))
    with pytest.raises(BenchError, match=f"{cell} switched 9 of 10 edges at {corner} on the {kind}"):
        contention.compare()


def test_widths_report_no_delay_one_edge_short(tmp_path, capsys):
    # pos_lsup_pu_1 with one finger misses the first edge, so it is the failing ratio
    variants = [contention.Variant(cell, fingers) for cell in contention.WIDTH_CELLS for fingers in (1, 2)]
    results = {}
    for variant in variants:
        folder = tmp_path / variant.name
        write_run(folder, RAW, "first" if variant == variants[0] else None)
        results[variant] = contention.read_run(folder, RAW)
    contention.print_widths(results, {variant: float(variant.fingers) for variant in variants})

    lines = capsys.readouterr().out.splitlines()
    rows = {tuple(words[:2]): words[2:5] for words in map(str.split, lines)
            if words and words[0] in contention.WIDTH_CELLS}
    assert rows[("pos_lsup_pu_1", "1")] == ["1.00", "9/10", "-"]
    assert rows[("pos_lsup_pu_1", "2")] == ["2.00", "10/10", "475"]
    assert "pos_lsup_pu_1: least switching width 2 x 0.6 um, ratio 2.00, largest failing ratio 1.00" in lines
    assert "pos_lsup_pu_2: least switching width 1 x 0.6 um, ratio 1.00, largest failing ratio none" in lines


# ----------------------------------------------------------------------------
# Pull-down variants
# ----------------------------------------------------------------------------

SCHEMATIC = """\
.subckt pos_lsup_pu_1 A X VDD VDDH VSS
XMN1 N1 A VSS VSS sg13_hv_nmos w=3.00u l=0.45u ng=5 m=1
XMN2 N2 A_N VSS VSS sg13_hv_nmos w=3.00u l=0.45u ng=5 m=1
XMP1 S1 N2 VDDH VDDH sg13_hv_pmos w=0.30u l=0.45u ng=1 m=1
XMN3 X N1 VSS VSS sg13_hv_nmos w=0.50u l=0.45u ng=1 m=1
.ends
"""


def test_variant_schematic_by_hand():
    text = contention.variant_schematic(SCHEMATIC, "pos_lsup_pu_1", 2)
    assert text.splitlines() == [
        ".subckt pos_lsup_pu_1_mn2 A X VDD VDDH VSS",
        "XMN1 N1 A VSS VSS sg13_hv_nmos w=1.20u l=0.45u ng=2 m=1",
        "XMN2 N2 A_N VSS VSS sg13_hv_nmos w=1.20u l=0.45u ng=2 m=1",
        "XMP1 S1 N2 VDDH VDDH sg13_hv_pmos w=0.30u l=0.45u ng=1 m=1",
        "XMN3 X N1 VSS VSS sg13_hv_nmos w=0.50u l=0.45u ng=1 m=1",
        ".ends",
    ]
    # (1.20 / 0.45) / (0.30 / 0.45)
    assert contention.ratio(text) == pytest.approx(4.0)


@pytest.mark.parametrize("old, new, message", [
    ("w=3.00u l=0.45u ng=5", "w=3.00u l=0.45u ng=3", "0.6 um fingers"),
    ("XMN2 N2",              "XMN1 N2",              "2 lines for XMN1"),
    (".subckt pos_lsup_pu_1 ", ".subckt pos_lsup_pu_2 ", "0 .subckt lines"),
])
def test_variant_schematic_refuses_other_cells(old, new, message):
    with pytest.raises(BenchError, match=message):
        contention.variant_schematic(SCHEMATIC.replace(old, new, 1), "pos_lsup_pu_1", 2)


@pytest.mark.parametrize("deck, count", [
    ("Xdut   a  x  vdd  vddh  0  pos_lsup_pu_1\n", 1),
    ("Xdut a x vdd vddh 0 pos_lsup_pu_1\nXtwo a y vdd vddh 0 pos_lsup_pu_1\n", 2),
    ("Xdut a x vdd vddh 0 pos_lsup_pu_2\n", 0),
])
def test_variant_deck_renames_one_instance(deck, count):
    if count == 1:
        assert contention.variant_deck(deck, "pos_lsup_pu_1", "pos_lsup_pu_1_mn3") == \
            "Xdut   a  x  vdd  vddh  0  pos_lsup_pu_1_mn3\n"
    else:
        with pytest.raises(BenchError, match=f"{count} times"):
            contention.variant_deck(deck, "pos_lsup_pu_1", "pos_lsup_pu_1_mn3")


# ----------------------------------------------------------------------------
# signoff command
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("schematic", [True, False])
def test_simulate_command(tmp_path, monkeypatch, schematic):
    monkeypatch.setenv("SIGNOFF", "echo")
    log = contention.simulate("study.toml", ["pu1_tran", "pu2_tran"], contention.CORNERS, tmp_path / "out", schematic)
    command = log.read_text().splitlines()[0].split()
    assert command[:5] == ["echo", "sim", "study.toml", "pu1_tran", "pu2_tran"]
    assert command[command.index("--corner") + 1] == ",".join(contention.CORNERS)
    assert command[command.index("-j") + 1] == "3"
    assert command[command.index("--out") + 1] == str(tmp_path / "out")
    assert ("--schematic" in command) == schematic
