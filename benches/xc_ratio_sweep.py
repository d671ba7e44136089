#!/usr/bin/env python3
# ============================================================================
# xc_ratio_sweep.py  pos_lsup_xc_1 width-ratio sweep, schematic and extracted
# ============================================================================
import json
import os
import re
import shutil
import subprocess
import sys
from dataclasses import dataclass

import xc_ratio_eq1 as eq1
from xc_ratio_eq1 import BUILD, ROOT, BenchError

# run as a script, only benches/ is on the path
if str(ROOT) not in sys.path:
    sys.path.insert(0, str(ROOT))

from poshcells.characterize import ngspice
from poshcells.characterize.corners import CornerError, read_corners, read_toml
from poshcells.waveform import WaveformError, read_raw, shifter_figures, switched_edges

CELL = "pos_lsup_xc_1"
CONFIG = ROOT / "signoff" / "poshcells.toml"
BENCH = ROOT / "benches" / "xc_tran.sp"
RAW = "xc_tran.raw"
STUDY = BUILD / "variants"
EDGES = 10
WORKERS = min(4, os.cpu_count() or 1)
PULL_DOWN_L = 0.45

# signoff corner               short name, as in xc_ratio_eq1.py
CORNERS = {
    "typ_1p20V_3p30V_25C":       "tt",
    "slow_1p08V_3p00V_125C":     "ss",
    "fast_1p32V_3p60V_m40C":     "ff",
    "skew_1p08V_3p60V_125C":     "sf",
    "slowcold_1p08V_3p00V_m40C": "ss_cold",
    "skewcold_1p08V_3p60V_m40C": "sf_cold",
}
SWEEP_CORNERS = ["slow_1p08V_3p00V_125C", "skew_1p08V_3p60V_125C",
                 "slowcold_1p08V_3p00V_m40C", "skewcold_1p08V_3p60V_m40C"]

# figures the bench prints for the chosen sizes
FIGURES = ("tplh_ps", "tphl_ps", "tp_ps", "trise_ps", "tfall_ps", "istat_a0_na", "istat_a1_na", "ecycle_fj")


@dataclass(frozen=True)
class Point:
    """One size variant, lengths in microns, pull-down width per finger."""
    pull_down_w: float
    fingers: int
    pull_up_w: float
    pull_up_l: float

    @property
    def name(self):
        def tag(value):
            return f"{value:g}".replace(".", "p")
        return (f"{CELL}_w{tag(self.pull_down_w)}x{self.fingers}"
                f"_p{tag(self.pull_up_w)}_l{tag(self.pull_up_l)}")

    @property
    def bench(self):
        return "xc_tran" + self.name.removeprefix(CELL)

    @property
    def ratio(self):
        return (self.pull_down_w * self.fingers / PULL_DOWN_L) / (self.pull_up_w / self.pull_up_l)

    def values(self):
        """PCell parameters as the generator takes them."""
        return {"pull_down_w": f"{self.pull_down_w:g}u", "pull_down_fingers": str(self.fingers),
                "pull_up_w": f"{self.pull_up_w:g}u", "pull_up_l": f"{self.pull_up_l:g}u"}


# sweep points
ONE_FINGER = (0.40, 0.45, 0.50, 0.55, 0.60, 0.65, 0.70, 0.75, 0.80, 0.85, 0.90, 0.95, 1.00, 1.20, 1.50, 2.00)
TWO_FINGERS = (0.45, 0.55, 0.65, 0.80, 1.00, 1.50, 2.00)
CHOSEN = Point(1.0, 3, 0.30, 0.45)
POINTS = ([Point(1.0, 1, 0.30, length) for length in ONE_FINGER]
          + [Point(1.0, 2, 0.30, length) for length in TWO_FINGERS]
          + [CHOSEN])


@dataclass
class Run:
    edges: int
    tp_ps: float = None

    @property
    def switched(self):
        return self.edges == EDGES


class NoSwitchingRatio(BenchError):
    pass


# ----------------------------------------------------------------------------
# variants, benches and configuration
# ----------------------------------------------------------------------------
def variant_deck(text, name):
    """The bench deck with only its instance of the cell renamed."""
    lines = text.splitlines(keepends=True)
    found = [index for index, line in enumerate(lines)
             if line[:1].lower() == "x" and line.split()[-1:] == [CELL]]
    if len(found) != 1:
        raise BenchError(f"{BENCH.name} instantiates {CELL} {len(found)} times, the study needs one instance")
    index = found[0]
    lines[index] = re.sub(rf"\b{CELL}(\s*)$", rf"{name}\1", lines[index])
    return "".join(lines)


def toml_value(value):
    if isinstance(value, str):
        return json.dumps(value)
    if isinstance(value, bool):
        return "true" if value else "false"
    if isinstance(value, (int, float)):
        return repr(value)
    if isinstance(value, dict):
        return "{" + ", ".join(f"{key} = {toml_value(item)}" for key, item in value.items()) + "}"
    if isinstance(value, (list, tuple)):
        return "[" + ", ".join(toml_value(item) for item in value) + "]"
    raise BenchError(f"cannot write {value!r} to the study configuration")


def config_text(points, corners, library, folder):
    """Signoff configuration of the variants, corners as the project's."""
    relative = folder.relative_to(ROOT).as_posix()
    lines = ["# written by benches/xc_ratio_sweep.py", 'kind = "cells"', 'kit  = "ihp-sg13g2"',
             'name = "xc_ratio"', "", "[library]",
             f"cells     = {toml_value([point.name for point in points])}",
             f'layout    = "{relative}/cells/{{cell}}.gds"',
             f'schematic = "{relative}/cells/{{cell}}.spice"',
             f'lef       = ["{relative}/cells/{{cell}}.lef", "lef/poshcells_site.lef"]']
    lines += [f"{key:<9} = {toml_value(library[key])}" for key in ("joined", "bias") if key in library]
    for corner in corners:
        lines += ["", "[[corner]]", f"name    = {toml_value(corner.name)}",
                  f"process = {toml_value(corner.process)}", f"vdd     = {toml_value(corner.vdd)}",
                  f"temp    = {toml_value(corner.temp)}", f"res     = {toml_value(corner.res)}",
                  f"cap     = {toml_value(corner.cap)}", f"params  = {toml_value(corner.params)}"]
    for point in points:
        lines += ["", "[[bench]]", f"name = {toml_value(point.bench)}",
                  f'deck = "{relative}/benches/{point.bench}.sp"']
    return "\n".join(lines) + "\n"


def project():
    try:
        corners = read_corners(CONFIG, ROOT)
        library = read_toml(CONFIG).get("library", {})
    except CornerError as error:
        raise BenchError(str(error)) from None
    missing = [name for name in CORNERS if name not in {corner.name for corner in corners}]
    if missing:
        raise BenchError(f"{CONFIG.name} has no corner {', '.join(missing)}")
    return corners, library


def generate(points, folder=STUDY):
    """Layouts and schematics by the PCell generator, one bench per variant and the configuration."""
    corners, library = project()
    text = BENCH.read_text()
    shutil.rmtree(folder, ignore_errors=True)
    (folder / "benches").mkdir(parents=True)

    for point in points:
        (folder / "benches" / f"{point.bench}.sp").write_text(variant_deck(text, point.name))
    listing = folder / "variants.json"
    listing.write_text(json.dumps({point.name: point.values() for point in points}, indent=1))
    draw = [os.environ.get("KLAYOUT", "klayout"), "-zz", "-r", str(ROOT / "benches" / "xc_ratio_cells.py"),
            "-rd", f"out={folder / 'cells'}", "-rd", f"variants={listing}"]
    if run_logged(draw, folder / "cells.log") != 0:
        raise BenchError(f"the variants could not be drawn, see {folder / 'cells.log'}")

    config = folder / "xc_ratio.toml"
    config.write_text(config_text(points, corners, library, folder))
    return config


# ----------------------------------------------------------------------------
# signoff runs and their raw files
# ----------------------------------------------------------------------------
def run_logged(command, log):
    result = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
    log.write_text(" ".join(command) + "\n" + result.stdout + result.stderr)
    return result.returncode


def signoff(*arguments):
    return [os.environ.get("SIGNOFF", "signoff"), *arguments, "-j", str(WORKERS)]


def check_layouts(config):
    """LVS of every variant, so that an extracted run simulates the circuit it names."""
    out = BUILD / "lvs"
    log = out.with_suffix(".log")
    if run_logged(signoff("run", str(config), "--only", "lvs", "--out", str(out)), log) != 0:
        raise BenchError(f"LVS of the variants failed, see {log}")


def simulate(config, benches, corners, out, schematic):
    """Every bench at every corner, leaving one folder per run under out."""
    # a raw file left by an earlier study must not stand in for a run that did not happen
    shutil.rmtree(out, ignore_errors=True)
    command = signoff("sim", str(config), *benches, "--corner", ",".join(corners), "--out", str(out))
    if schematic:
        command.append("--schematic")

    # The exit status is not used. A run whose cell does not switch fails its measures, so signoff voids
    # it and exits with 1, though its raw file is complete; read_run fails on a missing or cut one.
    log = out.with_suffix(".log")
    run_logged(command, log)
    return log


def run_folder(out, bench, corner):
    return out / "spec" / bench / corner


def read_run(folder, log=None):
    """Switched edges and tp of one run; a run that cannot be read is an error."""
    try:
        waves = read_raw(folder / RAW)
        switched = switched_edges(waves, EDGES)
        tp = shifter_figures(waves)["tp_ps"] if all(switched) else None
    except WaveformError as error:
        where = f", see {log}" if log else ""
        raise BenchError(f"run {folder} cannot be read: {error}{where}") from None
    return Run(sum(switched), tp)


def printed_figures(path, names=FIGURES):
    """Values the bench printed once each as 'name = number' in its ngspice log."""
    try:
        return ngspice.figures(path.read_text(), names)
    except OSError as error:
        raise BenchError(f"{path} cannot be read ({error.strerror})") from None
    except ngspice.SpiceRunError as error:
        raise BenchError(f"{path}: {error}") from None


def collect(out, points, corners, log=None):
    return {(point, corner): read_run(run_folder(out, point.bench, corner), log)
            for point in points for corner in corners}


# ----------------------------------------------------------------------------
# least switching ratio
# ----------------------------------------------------------------------------
def switching_boundary(points):
    """Least listed ratio at and above which every point switched, and largest failing ratio."""
    if not points:
        raise BenchError("no sweep points to judge")
    failing = [value for value, switched in points if not switched]
    largest = max(failing, default=None)
    passing = [value for value, switched in points if switched and (largest is None or value > largest)]
    if not passing:
        raise NoSwitchingRatio(f"no listed ratio above the largest failing ratio {largest:.2f} switched")
    return min(passing), largest


def boundary_text(points):
    """Largest failing ratio, least switching ratio and the chosen ratio's margin over it, as printed."""
    try:
        least, largest = switching_boundary(points)
    except NoSwitchingRatio:
        return f"{max(value for value, _ in points):.2f}", "none", "-"
    failing = f"{largest:.2f}" if largest is not None else "none"
    return failing, f"{least:.2f}", f"{CHOSEN.ratio / least:.2f}"


# ----------------------------------------------------------------------------
# reports
# ----------------------------------------------------------------------------
def print_points(title, results, points, corners):
    print(title)
    print(f"{'WN/finger':>10}{'ng':>4}{'WP':>6}{'LP':>6}{'ratio':>8}"
          + "".join(f"{CORNERS[corner]:>10}" for corner in corners))
    for point in sorted(points, key=lambda each: (each.ratio, each.fingers)):
        cells = []
        for corner in corners:
            run = results[point, corner]
            cells.append(f"{run.tp_ps:10.0f}" if run.switched else f"{f'{run.edges}/{EDGES}':>10}")
        print(f"{point.pull_down_w:>10.2f}{point.fingers:>4d}{point.pull_up_w:>6.2f}{point.pull_up_l:>6.2f}"
              f"{point.ratio:>8.2f}" + "".join(cells))
    print(f"tp in ps where all {EDGES} edges switched, else edges switched of {EDGES}")
    print()


def print_summary(results, predicted, points, corners):
    print("largest failing ratio, least listed ratio at and above which every point switched,"
          f" and the margin of {CHOSEN.ratio:.2f} over it")
    print(f"{'':<9}{'':>7}{'schematic':^24}{'extracted':^24}")
    print(f"{'corner':<9}{'eq1':>7}" + f"{'failing':>8}{'least':>8}{'margin':>8}" * 2)
    for corner in corners:
        line = f"{CORNERS[corner]:<9}{predicted[corner]:>7.2f}"
        for kind in ("schematic", "extracted"):
            texts = boundary_text([(point.ratio, results[kind][point, corner].switched) for point in points])
            line += "".join(f"{text:>8}" for text in texts)
        print(line)
    print("eq1: least ratio by Equation 1, from xc_ratio_eq1.py")
    print()


def print_chosen(figures, corners):
    print(f"chosen sizes, {CELL} on its schematic in {CONFIG.name}, ratio {CHOSEN.ratio:.2f}")
    print(f"{'corner':<9}{'tplh_ps':>9}{'tphl_ps':>9}{'tp_ps':>7}{'rise_ps':>9}{'fall_ps':>9}"
          f"{'Ilow_nA':>9}{'Ihigh_nA':>10}{'E_fJ':>7}")
    for corner in corners:
        row = figures[corner]
        print(f"{CORNERS[corner]:<9}{row['tplh_ps']:>9.0f}{row['tphl_ps']:>9.0f}{row['tp_ps']:>7.0f}"
              f"{row['trise_ps']:>9.0f}{row['tfall_ps']:>9.0f}{row['istat_a0_na']:>9.3f}"
              f"{row['istat_a1_na']:>10.3f}{row['ecycle_fj']:>7.0f}")
    print()


# ----------------------------------------------------------------------------
# study parts
# ----------------------------------------------------------------------------
def sweep():
    config = generate(POINTS)
    check_layouts(config)
    results = {}
    for kind in ("schematic", "extracted"):
        out = BUILD / f"sweep_{kind}"
        log = simulate(config, [point.bench for point in POINTS], SWEEP_CORNERS, out, kind == "schematic")
        results[kind] = collect(out, POINTS, SWEEP_CORNERS, log)
        print_points(f"ratio sweep, {kind}, bench {BENCH.name}", results[kind], POINTS, SWEEP_CORNERS)
    predicted = {corner: eq1.dc_corner(CORNERS[corner])["predicted"] for corner in SWEEP_CORNERS}
    print_summary(results, predicted, POINTS, SWEEP_CORNERS)


def chosen():
    """Bench figures of the library cell on its schematic at every corner; each run must switch."""
    out = BUILD / "chosen_schematic"
    log = simulate(CONFIG, [BENCH.stem], list(CORNERS), out, schematic=True)
    figures = {}
    for corner in CORNERS:
        folder = run_folder(out, BENCH.stem, corner)
        if not read_run(folder, log).switched:
            raise BenchError(f"{CELL} does not switch at {corner}, see {folder}")
        figures[corner] = printed_figures(folder / "run.log")
    print_chosen(figures, CORNERS)


def main():
    mode = sys.argv[1] if len(sys.argv) > 1 else "all"
    if mode not in ("all", "sweep", "chosen"):
        sys.exit("usage: xc_ratio_sweep.py [sweep | chosen]")
    try:
        if mode in ("all", "sweep"):
            sweep()
        if mode in ("all", "chosen"):
            chosen()
    except BenchError as error:
        sys.exit(f"xc_ratio_sweep: {error}")


if __name__ == "__main__":
    main()
