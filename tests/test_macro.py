# ============================================================================
# test_macro.py  the KLayout macro registers the library
# ============================================================================
import subprocess
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent


def test_macro_registers_every_pcell():
    run = subprocess.run(["klayout", "-zz", "-rm", str(ROOT / "klayout/pymacros/poshcells.lym"),
                          "-r", str(ROOT / "tests/cases/library_names.py")],
                         capture_output=True, text=True, timeout=120)
    assert run.returncode == 0, run.stderr
    line = [text for text in run.stdout.splitlines() if text.startswith("pcells:")]
    assert line, run.stdout
    names = set(line[0].split()[1:])
    assert {"pos_mos", "pos_diffusion", "pos_tie", "pos_cross_pair", "pos_pin",
            "pos_lsup_xc_1", "pos_tap_dh", "pos_fill_dh"} <= names
