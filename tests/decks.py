# ============================================================================
# decks.py  a bench deck run on stand-in cells, and what it printed
# ============================================================================
import shutil
import subprocess

import pytest

from poshcells.characterize import ngspice


def run_deck(tmp_path, bench, cell, parameters):
    """The deck with its title first, then the parameters and the cell; the log of ngspice."""
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not on PATH")
    title, _, body = bench.read_text().partition("\n")
    deck = "\n".join([title, *parameters, cell, body])
    (tmp_path / "deck.sp").write_text(deck)
    done = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=tmp_path, capture_output=True, text=True)
    return done.stdout + done.stderr


def printed(log):
    """Names of the lines 'name = number' in a log."""
    found = (ngspice.FIGURE.match(line.lower()) for line in log.splitlines())
    return {match.group(1) for match in found if match}
