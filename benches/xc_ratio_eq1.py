#!/usr/bin/env python3
# ============================================================================
# xc_ratio_eq1.py  square-law switching ratio from hv device sweeps
# ============================================================================
import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
BENCHES = ROOT / "benches"
BUILD = ROOT / "build" / "ratio"
KIT = "ihp-sg13g2"

# corner       section    VDD   VDDH   temp
CORNERS = {
    "tt":        ("mos_tt",  1.20,  3.30,    25),
    "ss":        ("mos_ss",  1.08,  3.00,   125),
    "sf":        ("mos_sf",  1.08,  3.60,   125),
    "ss_cold":   ("mos_ss",  1.08,  3.00,   -40),
    "sf_cold":   ("mos_sf",  1.08,  3.60,   -40),
}

DC_CORNERS = ["tt", "ss", "sf", "ss_cold", "sf_cold"]

DEVICE_W = 1.0e-6
DEVICE_L = 0.45e-6
FIT_POINTS = 21


class BenchError(Exception):
    pass


# ----------------------------------------------------------------------------
# ngspice runs
# ----------------------------------------------------------------------------
def kit_root():
    pdk_root = os.environ.get("PDK_ROOT")
    if not pdk_root:
        raise BenchError("PDK_ROOT is not set, so the kit's models cannot be found")
    path = Path(pdk_root) / KIT
    if not path.is_dir():
        raise BenchError(f"kit {KIT} is not installed under {pdk_root}")
    return path


def prepare(folder):
    folder.mkdir(parents=True, exist_ok=True)
    init = (kit_root() / "libs.tech/ngspice/.spiceinit").read_text()
    (folder / ".spiceinit").write_text(init + "\nset num_threads=1\n")
    return folder


def set_line(text, pattern, replacement):
    text, count = re.subn(pattern, replacement, text, count=1, flags=re.MULTILINE)
    if count != 1:
        raise BenchError(f"deck line matching '{pattern}' not found")
    return text


def set_corner(text, corner):
    section, vdd, vddh, temp = CORNERS[corner]
    text, count = re.subn(r"^(\.lib\s+cornerMOS(?:lv|hv)\.lib\s+)mos_\w+", rf"\g<1>{section}", text, flags=re.MULTILINE)
    if count == 0:
        raise BenchError("deck has no .lib line for the kit's MOS corners")
    return set_line(text, r"^\.temp\s+\S+", f".temp {temp}")


def run_deck(folder, deck):
    environment = dict(os.environ, PDK=KIT)
    result = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, env=environment,
                            capture_output=True, text=True)
    (folder / "ngspice.log").write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        raise BenchError(f"ngspice failed in {folder}, see ngspice.log there")


def read_table(path, columns):
    try:
        text = Path(path).read_text()
    except OSError as error:
        raise BenchError(f"{path} cannot be read ({error.strerror})") from error
    if not text.strip():
        raise BenchError(f"{path} holds no data")
    try:
        table = np.loadtxt(text.splitlines(), ndmin=2)
    except ValueError as error:
        raise BenchError(f"{path} is not a numeric table ({error})") from error
    if table.shape[1] != columns:
        raise BenchError(f"{path} has {table.shape[1]} columns, {columns} expected")
    if not np.all(np.isfinite(table)):
        raise BenchError(f"{path} holds values that are not finite")
    return table


# ----------------------------------------------------------------------------
# threshold and gain extraction
# ----------------------------------------------------------------------------
def square_law(gate, current):
    """Tangent of sqrt(Id) against Vgs at its steepest point."""
    gate, current = np.asarray(gate, dtype=float), np.asarray(current, dtype=float)
    if gate.ndim != 1 or gate.shape != current.shape:
        raise BenchError("gate voltage and drain current sweeps differ in shape")
    if len(gate) < FIT_POINTS:
        raise BenchError(f"sweep has {len(gate)} points, at least {FIT_POINTS} are needed for the fit")
    if not (np.all(np.isfinite(gate)) and np.all(np.isfinite(current))):
        raise BenchError("sweep holds values that are not finite")
    if np.any(np.diff(gate) <= 0):
        raise BenchError("gate voltage of the sweep does not rise steadily")

    root = np.sqrt(np.abs(current))
    steepest = int(np.argmax(np.gradient(root, gate)))
    half = FIT_POINTS // 2
    window = slice(max(steepest - half, 0), steepest + half + 1)
    slope, offset = np.polyfit(gate[window], root[window], 1)
    if not slope > 0:
        raise BenchError("drain current does not rise with gate voltage, the device never conducts")
    threshold = -offset / slope
    if not gate[0] <= threshold <= gate[-1]:
        raise BenchError(f"extrapolated threshold {threshold:.3f} V lies outside the sweep")
    gain = 2.0 * slope ** 2 * DEVICE_L / DEVICE_W
    return threshold, gain


def least_ratio(vdd, vddh, vtn, vtp, mobility):
    """Equation 1, least (W/L)n/(W/L)p for the latch to flip."""
    if vdd <= vtn:
        raise BenchError(f"VDD {vdd:.2f} V is not above Vtn {vtn:.3f} V, so Equation 1 does not apply")
    if vddh <= vtp:
        raise BenchError(f"VDDH {vddh:.2f} V is not above |Vtp| {vtp:.3f} V, so Equation 1 does not apply")
    return mobility * ((vddh - vtp) / (vdd - vtn)) ** 2


def extract(data, vdd, vddh):
    data = np.asarray(data, dtype=float)
    if data.ndim != 2 or data.shape[1] != 4:
        raise BenchError("DC data needs 4 columns (scale, gate, Idn, Idp)")
    gate, current_n, current_p = data[:, 1], np.abs(data[:, 2]), np.abs(data[:, 3])
    vtn, gain_n = square_law(gate, current_n)
    vtp, gain_p = square_law(gate, current_p)

    # np.interp holds the end value outside the sweep
    for supply in (vdd, vddh):
        if not gate[0] <= supply <= gate[-1]:
            raise BenchError(f"supply {supply:.2f} V lies outside the gate sweep")
    mobility = gain_p / gain_n
    predicted = least_ratio(vdd, vddh, vtn, vtp, mobility)
    current_ratio = np.interp(vddh, gate, current_p) / np.interp(vdd, gate, current_n)
    return dict(vtn=vtn, vtp=vtp, gain_n=gain_n, gain_p=gain_p, mobility=mobility,
                predicted=predicted, current_ratio=current_ratio)


def dc_corner(corner):
    section, vdd, vddh, temp = CORNERS[corner]
    folder = prepare(BUILD / f"dc_{corner}")
    deck = folder / "xc_ratio_dc.sp"
    text = set_corner((BENCHES / "xc_ratio_dc.sp").read_text(), corner)
    deck.write_text(set_line(text, r"^\.param\s+vds\s*=.*$", f".param vds = {vddh:.2f}"))
    run_deck(folder, deck)

    data = read_table(folder / "xc_ratio_dc.dat", 4)
    return dict(corner=corner, vdd=vdd, vddh=vddh, temp=temp, **extract(data, vdd, vddh))


def main():
    try:
        rows = [dc_corner(corner) for corner in DC_CORNERS]
    except BenchError as error:
        sys.exit(f"xc_ratio_eq1: {error}")

    print("hv devices W=1.0u L=0.45u, |Vds|=VDDH, Vt and K' from the steepest tangent of sqrt(Id)")
    print(f"{'corner':<9}{'VDD':>6}{'VDDH':>6}{'T':>6}{'Vtn':>8}{'|Vtp|':>8}"
          f"{'Kn_uA/V2':>10}{'Kp_uA/V2':>10}{'up/un':>8}{'eq1_min':>9}{'Id_ratio':>10}")
    for row in rows:
        print(f"{row['corner']:<9}{row['vdd']:>6.2f}{row['vddh']:>6.2f}{row['temp']:>6d}"
              f"{row['vtn']:>8.3f}{row['vtp']:>8.3f}{row['gain_n'] * 1e6:>10.1f}{row['gain_p'] * 1e6:>10.1f}"
              f"{row['mobility']:>8.3f}{row['predicted']:>9.2f}{row['current_ratio']:>10.2f}")
    print("eq1_min: least (W/L)n/(W/L)p by Equation 1")
    print("Id_ratio: Idp(Vsg=VDDH) / Idn(Vgs=VDD) from the same sweeps, equal W/L")


if __name__ == "__main__":
    main()
