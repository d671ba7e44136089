# ============================================================================
# ngspice.py  decks, runs and printed figures
# ============================================================================
import os
import re
import subprocess
from pathlib import Path

MODELS = "ihp-sg13g2/libs.tech/ngspice/models"
OSDI = "ihp-sg13g2/libs.tech/ngspice/osdi"
COMPACT = ("psp103.osdi", "psp103_nqs.osdi", "r3_cmc.osdi", "mosvar.osdi")
OPTIONS = "noinit klu method=gear reltol=1e-3 chgtol=1e-16 trtol=0.5 abstol=4e-10"
NUMBER = r"[-+]?(?:[0-9]+\.?[0-9]*|\.[0-9]+)(?:[eE][-+]?[0-9]+)?"
FIGURE = re.compile(rf"^\s*([a-z_][a-z0-9_]*)\s*=\s*({NUMBER})(?:\s|$)")
ERRORS = re.compile(r"\berror\b|\bfailed\b|\bfatal\b|\babort", re.IGNORECASE)


class SpiceRunError(Exception):
    pass


def pdk_root():
    root = Path(os.environ.get("PDK_ROOT", "/opt/pdk"))
    if not (root / MODELS).is_dir():
        raise SpiceRunError(f"no ihp-sg13g2 ngspice models under {root}")
    return root


def header(corner, options=OPTIONS):
    """Model sections of a corner, as signoff's own decks load them; benches run without options."""
    models = pdk_root() / MODELS
    lines = [
        f".lib {models}/cornerMOSlv.lib mos_{corner.process}",
        f".lib {models}/cornerMOShv.lib mos_{corner.process}",
        f".lib {models}/cornerRES.lib res_{corner.res}",
        f".lib {models}/cornerCAP.lib cap_{corner.cap}",
        f".temp {corner.temp:g}",
    ]
    if options:
        lines.append(f".option {options}")
    return "\n".join(lines)


def spiceinit():
    osdi = pdk_root() / OSDI
    lines = ["set num_threads=1", "set ng_nomodcheck", "set numdgt=10"]
    lines += [f"osdi {osdi / name}" for name in COMPACT]
    return "\n".join(lines) + "\n"


def figures(text, names):
    """The figures a run printed as 'name = number', each exactly once."""
    wanted = {name.lower() for name in names}
    found = {}
    for line in text.splitlines():
        if ERRORS.search(line):
            raise SpiceRunError(f"ngspice: {line.strip()}")
        words = line.split()
        if not words or words[0].lower() not in wanted:
            continue
        match = FIGURE.match(line.lower())
        if not match:
            raise SpiceRunError(f"unparsed ngspice line: {line.strip()}")
        name = match.group(1)
        if name in found:
            raise SpiceRunError(f"ngspice printed {name} twice")
        found[name] = float(match.group(2))
    missing = sorted(wanted - set(found))
    if missing:
        raise SpiceRunError(f"ngspice printed no {', '.join(missing)}")
    return found


def run(deck, folder, names):
    """Runs one deck in its own folder, on one thread, and reads its figures."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text(spiceinit())
    (folder / "deck.sp").write_text(deck)
    try:
        done = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=folder, capture_output=True,
                              text=True)
    except FileNotFoundError:
        raise SpiceRunError("ngspice is not on PATH") from None
    log = done.stdout + done.stderr
    (folder / "run.log").write_text(log)
    if done.returncode:
        raise SpiceRunError(f"ngspice exited {done.returncode} in {folder}")
    try:
        return figures(log, names)
    except SpiceRunError as error:
        raise SpiceRunError(f"{error} ({folder / 'run.log'})") from None
