#!/usr/bin/env python3
# ============================================================================
# xc_ratio_sweep.py  pos_lsup_xc_1 width-ratio sweep and corner figures
# ============================================================================
import math
import os
import sys
from concurrent.futures import ThreadPoolExecutor

import numpy as np

from xc_ratio_eq1 import BENCHES, BUILD, CORNERS, ROOT, BenchError, prepare, read_table, run_deck, set_corner, set_line

# run as a script, only benches/ is on the path
if str(ROOT) not in sys.path:
    sys.path.insert(0, str(ROOT))

from poshcells.spice import SpiceError, read_subckt

PERIOD = 10e-9
FIRST_EDGE = 2e-9
EDGES = 6
LN = 0.45e-6
WORKERS = min(4, os.cpu_count() or 1)

# sweep corners and sizes
SWEEP_CORNERS = ["ss", "sf", "ss_cold", "sf_cold"]
SWEEP_OUTPUT = dict(wno=0.5e-6, wpo=1.0e-6, wn0=0.5e-6, wp0=0.84e-6)
SWEEP_POINTS = (
    [(1.0, 1, lp) for lp in (0.45, 0.50, 0.55, 0.60, 0.65, 0.70, 0.75, 0.80, 0.85, 0.90, 0.95, 1.00, 1.20, 1.50, 2.00)]
    + [(2.0, 2, lp) for lp in (0.45, 0.55, 0.65, 0.80, 1.00, 1.50, 2.00)]
)

# chosen sizes
CELL = "pos_lsup_xc_1"
SCHEMATIC = ROOT / "cells" / f"{CELL}.spice"
DEVICES = ["MN0", "MP0", "MN1", "MN2", "MP1", "MP2", "MN3", "MP3"]
PAIRS = [("MN1", "MN2"), ("MP1", "MP2")]
CHOSEN_CORNERS = ["tt", "ss", "ff", "sf", "ss_cold", "sf_cold"]

# device    bench size
WIDTHS = dict(
    MN1=        "wn",
    MP1=        "wp",
    MN3=        "wno",
    MP3=        "wpo",
    MN0=        "wn0",
    MP0=        "wp0",
)

# device    deck length, um
DECK_LENGTHS = dict(
    MN0=        0.13,
    MP0=        0.13,
    MN1=        0.45,
    MN2=        0.45,
    MN3=        0.45,
    MP3=        0.45,
)

# limit             value
LIMITS = dict(
    tp=           1500e-12,
    edge=          600e-12,
    static=        200e-9,
    energy=       2000e-15,
)


def ratio(sizes):
    return (sizes["wn"] / LN) / (sizes["wp"] / sizes["lp"])


class NoSwitchingRatio(BenchError):
    pass


# ----------------------------------------------------------------------------
# chosen sizes from the schematic
# ----------------------------------------------------------------------------
def settings(device):
    return dict(device.params, ng=device.params.get("ng", 1), m=device.params.get("m", 1))


def describe(device):
    return " ".join(f"{key}={value:g}" for key, value in settings(device).items())


def chosen_sizes(path=SCHEMATIC):
    """Bench sizes in metres, read from the cell's schematic."""
    try:
        subckt = read_subckt(path, CELL)
    except SpiceError as error:
        raise BenchError(str(error)) from None

    devices = {}
    for device in subckt.devices:
        name = device.name.upper().removeprefix("X")
        if name in devices:
            raise BenchError(f"schematic {path} has {name} twice")
        devices[name] = device
    missing = [name for name in DEVICES if name not in devices]
    if missing:
        raise BenchError(f"schematic {path} has no {', '.join(missing)}, which the bench deck holds")
    extra = [name for name in devices if name not in DEVICES]
    if extra:
        raise BenchError(f"schematic {path} has {', '.join(extra)}, which the bench deck lacks")

    # one deck size per pair
    for first, second in PAIRS:
        if settings(devices[first]) != settings(devices[second]):
            raise BenchError(f"schematic {path} sizes {first} ({describe(devices[first])}) and {second}"
                             f" ({describe(devices[second])}) apart, the deck gives both one size")

    # lengths, fingers and multipliers the deck writes out
    for name, length in DECK_LENGTHS.items():
        if not math.isclose(devices[name].length, length):
            raise BenchError(f"schematic {path} gives {name} l={devices[name].length:g}u,"
                             f" the deck has l={length:g}u")
    for name in DEVICES:
        for key in ("ng", "m"):
            value = settings(devices[name])[key]
            if value != 1 and not (key == "ng" and name in ("MN1", "MN2")):
                raise BenchError(f"schematic {path} gives {name} {key}={value:g}, the deck has 1")
    fingers = settings(devices["MN1"])["ng"]
    if fingers < 1:
        raise BenchError(f"schematic {path} gives MN1 ng={fingers}, not one finger or more")

    sizes = {key: devices[name].width * 1e-6 for name, key in WIDTHS.items()}
    return dict(sizes, fingers=int(fingers), lp=devices["MP1"].length * 1e-6)


# ----------------------------------------------------------------------------
# one transient and static run
# ----------------------------------------------------------------------------
def in_microns(value):
    return f"{value * 1e6:g}u"


def deck_text(corner, sizes):
    section, vdd, vddh, temp = CORNERS[corner]
    text = set_corner((BENCHES / "xc_ratio_tran.sp").read_text(), corner)
    text = set_line(text, r"^\.param\s+vdd\s*=.*$", f".param vdd = {vdd:.2f}  vddh = {vddh:.2f}")
    return set_line(text, r"^\.param\s+wn\s*=.*$",
                    f".param wn = {in_microns(sizes['wn'])}  fingers = {sizes['fingers']}"
                    f"  wp = {in_microns(sizes['wp'])}  lp = {in_microns(sizes['lp'])}"
                    f"  wno = {in_microns(sizes['wno'])}  wpo = {in_microns(sizes['wpo'])}"
                    f"  wn0 = {in_microns(sizes['wn0'])}  wp0 = {in_microns(sizes['wp0'])}")


def simulate(corner, sizes, name):
    section, vdd, vddh, temp = CORNERS[corner]
    folder = prepare(BUILD / name)
    deck = folder / "xc_ratio_tran.sp"
    deck.write_text(deck_text(corner, sizes))
    run_deck(folder, deck)
    return measure(*load_run(folder), vdd, vddh)


def load_run(folder):
    data = read_table(folder / "xc_ratio_tran.dat", 5)
    low = read_point(folder / "xc_ratio_low.dat")
    high = read_point(folder / "xc_ratio_high.dat")
    return data, low, high


def read_point(path):
    table = read_table(path, 4)
    if len(table) != 1:
        raise BenchError(f"{path} has {len(table)} rows, one row expected")

    # the first value is the op plot's scale, not a written vector
    return table[0, 1:]


def crossings(time, wave, level, rising, start, stop):
    above = wave >= level
    index = np.nonzero(above[1:] != above[:-1])[0]
    index = index[above[index + 1] == rising]
    found = time[index] + (level - wave[index]) * (time[index + 1] - time[index]) / (wave[index + 1] - wave[index])
    return found[(found >= start) & (found <= stop)]


def measure(data, low, high, vdd, vddh):
    data = np.asarray(data, dtype=float)
    low, high = np.asarray(low, dtype=float), np.asarray(high, dtype=float)
    if data.ndim != 2 or data.shape[1] != 5:
        raise BenchError("transient data needs 5 columns (time, A, X, I(VDD), I(VDDH))")
    if low.shape != (3,) or high.shape != (3,):
        raise BenchError("static data needs X, I(VDD) and I(VDDH)")
    if not (np.all(np.isfinite(data)) and np.all(np.isfinite(low)) and np.all(np.isfinite(high))):
        raise BenchError("transient or static data holds values that are not finite")

    time, wave_a, wave_x = data[:, 0], data[:, 1], data[:, 2]
    if np.any(np.diff(time) <= 0):
        raise BenchError("transient time does not rise steadily")

    # a run cut short would integrate a partial cycle
    end = FIRST_EDGE - 1e-9 + 3 * PERIOD
    if time[0] > FIRST_EDGE or time[-1] < end:
        raise BenchError(f"transient data spans {time[0] * 1e9:.3f} ns to {time[-1] * 1e9:.3f} ns,"
                         f" not {FIRST_EDGE * 1e9:.0f} ns to {end * 1e9:.0f} ns")

    power = -(vdd * data[:, 3] + vddh * data[:, 4])
    result = dict(switched=0, tplh=[], tphl=[], rise=[], fall=[])

    # per edge
    for edge in range(EDGES):
        rising = edge % 2 == 0
        start = FIRST_EDGE + edge * PERIOD / 2
        stop = start + PERIOD / 2
        input_mid = crossings(time, wave_a, 0.5 * vdd, rising, start, stop)
        if len(input_mid) == 0:
            raise BenchError(f"input A does not cross VDD/2 after input edge {edge + 1}")
        lower = crossings(time, wave_x, 0.1 * vddh, rising, start, stop)
        upper = crossings(time, wave_x, 0.9 * vddh, rising, start, stop)
        if len(lower) == 0 or len(upper) == 0:
            continue
        result["switched"] += 1

        # timing from cycles 2 and 3 only, cycle 1 is start-up
        if edge < 2:
            continue
        output_mid = crossings(time, wave_x, 0.5 * vddh, rising, start, stop)
        if len(output_mid) == 0:
            raise BenchError(f"X crosses 10% and 90% but not VDDH/2 after input edge {edge + 1}")
        output_mid = output_mid[0]
        if rising:
            result["tplh"].append(output_mid - input_mid[0])
            result["rise"].append(upper[0] - lower[0])
        else:
            result["tphl"].append(output_mid - input_mid[0])
            result["fall"].append(lower[0] - upper[0])

    # energy per cycle after start-up
    cycles = []
    for cycle in (1, 2):
        window = (time >= FIRST_EDGE - 1e-9 + cycle * PERIOD) & (time <= FIRST_EDGE - 1e-9 + (cycle + 1) * PERIOD)
        cycles.append(np.trapezoid(power[window], time[window]))
    result["energy"] = float(np.mean(cycles))

    # static, input held
    result["static_low"] = -(low[1] + low[2])
    result["static_high"] = -(high[1] + high[2])
    result["static_ok"] = low[0] < 0.1 * vddh and high[0] > 0.9 * vddh

    if result["switched"] == EDGES:
        result["tplh"] = float(np.mean(result["tplh"]))
        result["tphl"] = float(np.mean(result["tphl"]))
        result["tp"] = (result["tplh"] + result["tphl"]) / 2
        result["rise"] = float(np.mean(result["rise"]))
        result["fall"] = float(np.mean(result["fall"]))
    return result


def within_limits(result):
    return (result["tp"] < LIMITS["tp"]
            and max(result["rise"], result["fall"]) < LIMITS["edge"]
            and max(result["static_low"], result["static_high"]) < LIMITS["static"]
            and result["energy"] < LIMITS["energy"])


# ----------------------------------------------------------------------------
# ratio sweep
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


def sweep_point(job):
    corner, wn, fingers, lp = job
    sizes = dict(SWEEP_OUTPUT, wn=wn * 1e-6, fingers=fingers, wp=0.30e-6, lp=lp * 1e-6)
    return sizes, simulate(corner, sizes, f"sweep_{corner}_wn{wn:.1f}_lp{lp:.2f}")


def sweep():
    print(f"ratio sweep, WP=0.30u, output inverter WNO={SWEEP_OUTPUT['wno'] * 1e6:.2f}u"
          f" WPO={SWEEP_OUTPUT['wpo'] * 1e6:.2f}u, 10 fF load")
    print(f"{'corner':<9}{'WN':>6}{'ng':>4}{'LP':>6}{'ratio':>8}{'edges':>7}{'tp_ps':>8}")
    jobs = [(corner, *point) for corner in SWEEP_CORNERS for point in SWEEP_POINTS]
    outcome = {corner: [] for corner in SWEEP_CORNERS}
    with ThreadPoolExecutor(WORKERS) as pool:
        for (corner, wn, fingers, lp), (sizes, result) in zip(jobs, pool.map(sweep_point, jobs)):
            switched = result["switched"] == EDGES
            tp = f"{result['tp'] * 1e12:8.0f}" if switched else f"{'-':>8}"
            print(f"{corner:<9}{wn:>6.1f}{fingers:>4d}{lp:>6.2f}{ratio(sizes):>8.2f}"
                  f"{result['switched']:>5d}/{EDGES}{tp}")
            outcome[corner].append((ratio(sizes), switched))

    # least ratio above which every listed point switched
    print()
    for corner, points in outcome.items():
        try:
            least, largest = switching_boundary(points)
        except NoSwitchingRatio:
            least, largest = None, max(value for value, switched in points)
        largest = f"{largest:.2f}" if largest is not None else "none"
        least = f"{least:.2f}" if least is not None else "none in the list"
        print(f"{corner:<9}least switching ratio {least:>6}   largest failing ratio {largest:>6}")
    print()


# ----------------------------------------------------------------------------
# chosen sizes at every corner
# ----------------------------------------------------------------------------
def corners():
    sizes = chosen_sizes()
    print(f"chosen sizes WN={sizes['wn'] * 1e6:.2f}u ({sizes['fingers']} fingers) WP={sizes['wp'] * 1e6:.2f}u"
          f" LP={sizes['lp'] * 1e6:.2f}u WNO={sizes['wno'] * 1e6:.2f}u WPO={sizes['wpo'] * 1e6:.2f}u,"
          f" ratio {ratio(sizes):.2f}")
    print(f"{'corner':<9}{'edges':>7}{'tplh_ps':>9}{'tphl_ps':>9}{'tp_ps':>7}{'rise_ps':>9}{'fall_ps':>9}"
          f"{'Ilow_nA':>9}{'Ihigh_nA':>10}{'E_fJ':>7}{'limits':>8}")
    failures = 0
    for corner in CHOSEN_CORNERS:
        result = simulate(corner, sizes, f"chosen_{corner}")
        if result["switched"] != EDGES or not result["static_ok"]:
            print(f"{corner:<9}{result['switched']:>5d}/{EDGES}  does not switch or hold")
            failures += 1
            continue
        passed = within_limits(result)
        failures += not passed
        print(f"{corner:<9}{result['switched']:>5d}/{EDGES}{result['tplh'] * 1e12:>9.0f}{result['tphl'] * 1e12:>9.0f}"
              f"{result['tp'] * 1e12:>7.0f}{result['rise'] * 1e12:>9.0f}{result['fall'] * 1e12:>9.0f}"
              f"{result['static_low'] * 1e9:>9.3f}{result['static_high'] * 1e9:>10.3f}"
              f"{result['energy'] * 1e15:>7.0f}{'met' if passed else 'missed':>8}")
    return failures


def main():
    mode = sys.argv[1] if len(sys.argv) > 1 else "all"
    if mode not in ("all", "sweep", "corners"):
        sys.exit("usage: xc_ratio_sweep.py [sweep | corners]")
    failures = 0
    try:
        if mode in ("all", "sweep"):
            sweep()
        if mode in ("all", "corners"):
            failures = corners()
    except BenchError as error:
        sys.exit(f"xc_ratio_sweep: {error}")
    sys.exit(1 if failures else 0)


if __name__ == "__main__":
    main()
