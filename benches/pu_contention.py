#!/usr/bin/env python3
# ============================================================================
# pu_contention.py  VDDH contention and delay of the pu and xc shifters
# ============================================================================
import os
import re
import shutil
import sys
from dataclasses import dataclass

import numpy as np

import xc_ratio_sweep as sweep
from xc_ratio_eq1 import ROOT, BenchError

# run as a script, only benches/ is on the path
if str(ROOT) not in sys.path:
    sys.path.insert(0, str(ROOT))

from poshcells.waveform import Bench, WaveformError, _integral, crossing, level, read_raw, switched_edges, vector

BUILD = ROOT / "build" / "contention"
CONFIG = ROOT / "signoff" / "poshcells.toml"
WORKERS = 3
EDGES = 10

# contention windows, from the input's 50 % crossing
PEAK_WINDOW = 1e-9
CHARGE_WINDOW = 4e-9

# cell             bench
BENCHES = {
    "pos_lsup_xc_1": "xc_tran",
    "pos_lsup_pu_1": "pu1_tran",
    "pos_lsup_pu_2": "pu2_tran",
}
CORNERS = ["skew_1p08V_3p60V_125C", "skewcold_1p08V_3p60V_m40C"]
NETLISTS = ("schematic", "extracted")
FIGURES = ("tplh_ps", "tphl_ps", "tp_ps")

# pull-down sweep of the pu cells, schematic only
WIDTH_CELLS = ["pos_lsup_pu_1", "pos_lsup_pu_2"]
WIDTH_CORNER = "skew_1p08V_3p60V_125C"
FINGER_W = 0.6
FINGERS = (1, 2, 3, 4, 5)
PULL_DOWNS = ("XMN1", "XMN2")
STUDY = BUILD / "widths"


@dataclass(frozen=True)
class EdgeCurrent:
    """VDDH current of one input edge, after the input's 50 % crossing."""
    cycle: int
    rising: bool
    peak_a: float
    peak_after_s: float
    charge_c: float


@dataclass(frozen=True)
class Variant:
    cell: str
    fingers: int

    @property
    def name(self):
        return f"{self.cell}_mn{self.fingers}"

    @property
    def bench(self):
        return f"{BENCHES[self.cell]}_mn{self.fingers}"


# ----------------------------------------------------------------------------
# contention figures
# ----------------------------------------------------------------------------
def window_peak(time, values, start, stop):
    """Largest value of the linearly interpolated wave from start to stop, and when."""
    inside = (time > start) & (time < stop)
    points = np.concatenate(([start], time[inside], [stop]))
    samples = np.interp(points, time, values)
    index = int(np.argmax(samples))
    return float(samples[index]), float(points[index])


def edge_currents(waves, bench=Bench()):
    """Peak and charge drawn from VDDH for every input edge of the measured cycles."""
    time = vector(waves, "time")
    if np.any(np.diff(time) <= 0):
        raise WaveformError("time does not rise steadily")
    wave_in = vector(waves, bench.input)
    drawn = -vector(waves, bench.high_supply[1])
    low = level(waves, bench.low_supply[0])

    edges = []
    for cycle in bench.cycles:
        for rising in (True, False):
            edge = bench.first_rise + (cycle - 1) * bench.period + (0 if rising else bench.period / 2)
            cause = crossing(time, wave_in, low / 2, rising, edge, edge + bench.period / 2)
            if cause + CHARGE_WINDOW > time[-1]:
                raise WaveformError(f"run ends at {time[-1] * 1e9:.3f} ns, inside the charge window"
                                    f" of the edge at {edge * 1e9:.3f} ns")
            peak, when = window_peak(time, drawn, cause, cause + PEAK_WINDOW)
            charge = _integral(time, drawn, cause, cause + CHARGE_WINDOW)
            edges.append(EdgeCurrent(cycle, rising, peak, when - cause, charge))
    return edges


def worst(edges, rising, key):
    """Edge of one direction with the largest figure named by key."""
    chosen = [edge for edge in edges if edge.rising == rising]
    if not chosen:
        raise BenchError(f"no {'rising' if rising else 'falling'} input edge to judge")
    return max(chosen, key=lambda edge: getattr(edge, key))


@dataclass
class Run:
    edges: list
    switched: int
    figures: dict = None

    def peak(self, rising):
        return worst(self.edges, rising, "peak_a")

    def charge(self, rising):
        return worst(self.edges, rising, "charge_c")


def read_run(folder, raw, log=None):
    """Contention figures, switched edges and, once every edge switched, the bench's delays."""
    try:
        waves = read_raw(folder / raw)
        edges = edge_currents(waves)
        switched = sum(switched_edges(waves, EDGES))
    except WaveformError as error:
        where = f", see {log}" if log else ""
        raise BenchError(f"run {folder} cannot be read: {error}{where}") from None
    run = Run(edges, switched)
    if switched == EDGES:
        run.figures = sweep.printed_figures(folder / "run.log", FIGURES)
    return run


# ----------------------------------------------------------------------------
# variant schematics and benches
# ----------------------------------------------------------------------------
def device_line(text, device):
    lines = [line for line in text.splitlines() if line.split()[:1] == [device]]
    if len(lines) != 1:
        raise BenchError(f"schematic has {len(lines)} lines for {device}, one is needed")
    return lines[0]


def size(line, key):
    match = re.search(rf"\b{key}=([0-9.]+)u?\b", line)
    if not match:
        raise BenchError(f"no {key}= on '{line}'")
    return float(match.group(1))


def ratio(text):
    """(W/L)n of MN1 over (W/L)p of MP1, as in the xc study."""
    pull_down, pull_up = device_line(text, "XMN1"), device_line(text, "XMP1")
    return (size(pull_down, "w") / size(pull_down, "l")) / (size(pull_up, "w") / size(pull_up, "l"))


def variant_schematic(text, cell, fingers):
    """The cell's schematic renamed, with MN1 and MN2 made of the given number of fingers."""
    text, count = re.subn(rf"^(\.subckt\s+){cell}\b", rf"\g<1>{cell}_mn{fingers}", text, flags=re.MULTILINE)
    if count != 1:
        raise BenchError(f"schematic has {count} .subckt lines for {cell}")
    for device in PULL_DOWNS:
        line = device_line(text, device)
        if abs(size(line, "w") / size(line, "ng") - FINGER_W) > 1e-9:
            raise BenchError(f"{device} of {cell} is not made of {FINGER_W} um fingers")
        changed = re.sub(r"\bw=\S+", f"w={FINGER_W * fingers:.2f}u", line)
        changed = re.sub(r"\bng=\d+", f"ng={fingers}", changed)
        text = text.replace(line, changed)
    return text


def variant_deck(text, cell, name):
    """The bench with its one instance of the cell renamed."""
    text, count = re.subn(rf"^(X\S*\s.*\s){cell}([ \t]*)$", rf"\g<1>{name}\2", text, flags=re.MULTILINE | re.IGNORECASE)
    if count != 1:
        raise BenchError(f"bench instantiates {cell} {count} times, one instance is needed")
    return text


def generate(variants, folder=STUDY):
    corners, library = sweep.project()
    corners = [corner for corner in corners if corner.name == WIDTH_CORNER]
    shutil.rmtree(folder, ignore_errors=True)
    (folder / "cells").mkdir(parents=True)
    (folder / "benches").mkdir()

    for variant in variants:
        schematic = (ROOT / "cells" / f"{variant.cell}.spice").read_text()
        deck = (ROOT / "benches" / f"{BENCHES[variant.cell]}.sp").read_text()
        (folder / "cells" / f"{variant.name}.spice").write_text(
            variant_schematic(schematic, variant.cell, variant.fingers))
        (folder / "benches" / f"{variant.bench}.sp").write_text(variant_deck(deck, variant.cell, variant.name))

    # The xc study's configuration writer is reused and its two naming lines are retitled.
    # Its layout and LEF paths name files that do not exist, which schematic runs never read.
    text = sweep.config_text(variants, corners, library, folder)
    for old, new in (("benches/xc_ratio_sweep.py", "benches/pu_contention.py"),
                     ('name = "xc_ratio"', 'name = "pu_width"')):
        if text.count(old) != 1:
            raise BenchError(f"study configuration has no single '{old}' line to retitle")
        text = text.replace(old, new)
    config = folder / "pu_width.toml"
    config.write_text(text)
    return config


# ----------------------------------------------------------------------------
# signoff runs
# ----------------------------------------------------------------------------
def simulate(config, benches, corners, out, schematic):
    """Every bench at every corner; the exit status is not used, as in the xc study."""
    shutil.rmtree(out, ignore_errors=True)
    command = [os.environ.get("SIGNOFF", "signoff"), "sim", str(config), *benches,
               "--corner", ",".join(corners), "--out", str(out), "-j", str(WORKERS)]
    if schematic:
        command.append("--schematic")
    out.parent.mkdir(parents=True, exist_ok=True)
    log = out.with_suffix(".log")
    sweep.run_logged(command, log)
    return log


# ----------------------------------------------------------------------------
# reports
# ----------------------------------------------------------------------------
def delay_text(run, name, width):
    return f"{run.figures[name]:>{width}.0f}" if run.figures else f"{'-':>{width}}"


def edge_text(run, rising):
    peak, charge = run.peak(rising), run.charge(rising)
    return f"{peak.peak_a * 1e6:>8.1f}{peak.peak_after_s * 1e12:>6.0f}{charge.charge_c * 1e15:>8.1f}"


def print_compare(results):
    print(f"VDDH current after the input's 50 % crossing, worst of cycles 2 to 5:"
          f" peak within {PEAK_WINDOW * 1e9:g} ns (uA, ps after the crossing),"
          f" charge within {CHARGE_WINDOW * 1e9:g} ns (fC)")
    print(f"{'':<27}{'':<11}{'':<15}{'':>21}{'rising input':^22}{'falling input':^22}")
    print(f"{'corner':<27}{'netlist':<11}{'cell':<15}{'tplh':>7}{'tphl':>7}{'tp':>7}"
          + f"{'peak':>8}{'at':>6}{'charge':>8}" * 2)
    for corner in CORNERS:
        for kind in NETLISTS:
            for cell in BENCHES:
                run = results[kind][cell, corner]
                print(f"{corner:<27}{kind:<11}{cell:<15}" + "".join(delay_text(run, name, 7) for name in FIGURES)
                      + edge_text(run, True) + edge_text(run, False))
    print("delays in ps as the bench prints them; a peak at 1000 ps lies on the end of its window")
    print()


def print_widths(results, ratios):
    print(f"pull-down sweep at {WIDTH_CORNER}, schematic only: MN1 and MN2 of {FINGER_W} um fingers")
    print(f"{'':<15}{'':>4}{'':>7}{'':>7}{'':>7}{'rising input':^22}{'falling input':^22}")
    print(f"{'cell':<15}{'ng':>4}{'ratio':>7}{'edges':>7}{'tp':>7}" + f"{'peak':>8}{'at':>6}{'charge':>8}" * 2)
    for variant, run in results.items():
        print(f"{variant.cell:<15}{variant.fingers:>4d}{ratios[variant]:>7.2f}{f'{run.switched}/{EDGES}':>7}"
              + delay_text(run, "tp_ps", 7) + edge_text(run, True) + edge_text(run, False))
    print(f"edges that crossed 10 % and 90 % of VDDH of {EDGES}, tp in ps where all did")
    print()
    for cell in WIDTH_CELLS:
        points = [(ratios[variant], run.switched == EDGES) for variant, run in results.items() if variant.cell == cell]
        try:
            least, failing = sweep.switching_boundary(points)
        except sweep.NoSwitchingRatio:
            print(f"{cell}: no width switched")
            continue
        fingers = next(variant.fingers for variant in results if variant.cell == cell and ratios[variant] == least)
        failing = f"{failing:.2f}" if failing is not None else "none"
        print(f"{cell}: least switching width {fingers} x {FINGER_W} um, ratio {least:.2f}, largest failing ratio {failing}")
    print()


# ----------------------------------------------------------------------------
# study parts
# ----------------------------------------------------------------------------
def compare():
    results = {}
    for kind in NETLISTS:
        out = BUILD / f"compare_{kind}"
        log = simulate(CONFIG, list(BENCHES.values()), CORNERS, out, kind == "schematic")
        results[kind] = {(cell, corner): read_run(sweep.run_folder(out, bench, corner), f"{bench}.raw", log)
                         for cell, bench in BENCHES.items() for corner in CORNERS}
        for (cell, corner), run in results[kind].items():
            if run.switched != EDGES:
                raise BenchError(f"{cell} switched {run.switched} of {EDGES} edges at {corner} on the {kind}")
    print_compare(results)


def widths():
    variants = [Variant(cell, fingers) for cell in WIDTH_CELLS for fingers in FINGERS]
    config = generate(variants)
    ratios = {variant: ratio((STUDY / "cells" / f"{variant.name}.spice").read_text()) for variant in variants}
    out = BUILD / "widths_schematic"
    log = simulate(config, [variant.bench for variant in variants], [WIDTH_CORNER], out, schematic=True)
    results = {variant: read_run(sweep.run_folder(out, variant.bench, WIDTH_CORNER), f"{BENCHES[variant.cell]}.raw", log)
               for variant in variants}
    print_widths(results, ratios)


def main():
    mode = sys.argv[1] if len(sys.argv) > 1 else "all"
    if mode not in ("all", "compare", "widths"):
        sys.exit("usage: pu_contention.py [compare | widths]")
    try:
        if mode in ("all", "compare"):
            compare()
        if mode in ("all", "widths"):
            widths()
    except BenchError as error:
        sys.exit(f"pu_contention: {error}")


if __name__ == "__main__":
    main()
