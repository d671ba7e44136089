# ============================================================================
# test_bench_crosscheck.py  xc_tran figures, ngspice meas against numpy
# ============================================================================
import shutil
import subprocess
from pathlib import Path

import pytest

from poshcells.characterize import ngspice
from poshcells.waveform import read_raw, shifter_figures

ROOT    = Path(__file__).resolve().parents[1]
CONFIG  = ROOT / "signoff" / "poshcells.toml"
TYPICAL = "typ_1p20V_3p30V_25C"
NAMES   = ["tplh_ps", "tphl_ps", "tp_ps", "trise_ps", "tfall_ps", "voh_v", "vol_v", "ecycle_fj"]


@pytest.fixture(scope="module")
def both(tmp_path_factory):
    if shutil.which("signoff") is None:
        pytest.fail("signoff is not on PATH")
    out = tmp_path_factory.mktemp("xc_tran")
    done = subprocess.run(["signoff", "sim", str(CONFIG), "xc_tran", "--corner", TYPICAL, "--out", str(out)],
                          cwd=ROOT, capture_output=True, text=True)
    if done.returncode:
        pytest.fail(f"signoff sim exited {done.returncode}\n{done.stdout}{done.stderr}")

    # signoff keeps the run in its own folder per bench and corner
    folder = out / "spec" / "xc_tran" / TYPICAL
    for name in ("run.log", "xc_tran.raw"):
        if not (folder / name).is_file():
            pytest.fail(f"signoff sim left no {name} in {folder}")
    printed = ngspice.figures((folder / "run.log").read_text(), NAMES)
    computed = shifter_figures(read_raw(folder / "xc_tran.raw"))

    print(f"\n{'figure':<10} {'meas':>10} {'numpy':>10}")
    for name in NAMES:
        print(f"{name:<10} {printed[name]:>10.3f} {computed[name]:>10.3f}")
    return printed, computed


@pytest.mark.parametrize("name", ["tplh_ps", "tphl_ps", "tp_ps", "trise_ps", "tfall_ps", "ecycle_fj"])
def test_meas_and_numpy_agree(both, name):
    printed, computed = both
    assert computed[name] == pytest.approx(printed[name], rel=0.01)


# vol sits near 0 V, so the levels are held to 1 mV rather than a share
@pytest.mark.parametrize("name", ["voh_v", "vol_v"])
def test_meas_and_numpy_levels_agree(both, name):
    printed, computed = both
    assert computed[name] == pytest.approx(printed[name], abs=1e-3)
