# ============================================================================
# test_block_decks.py  density and antenna verdict on deck output excerpts
# ============================================================================
from pathlib import Path

import pytest

from edits import edited
from poshcells import block_decks

CASES = Path(__file__).resolve().parent / "cases"
DENSITY_CLEAN = CASES / "decks_density_clean.lyrdb"
DENSITY_VIOLATION = CASES / "decks_density_violation.lyrdb"
DENSITY_WINDOWS = CASES / "decks_density_windows.lyrdb"
LOG_CLEAN = CASES / "decks_density_log_clean.txt"
LOG_VIOLATION = CASES / "decks_density_log_violation.txt"
ANTENNA_CLEAN = CASES / "decks_antenna_clean.lyrdb"
ANTENNA_VIOLATION = CASES / "decks_antenna_violation.lyrdb"
ANTENNA_LOG = CASES / "decks_antenna_log_clean.txt"
PENDING_NONE = CASES / "decks_pending_none.txt"
PENDING_OPEN = CASES / "decks_pending_open.txt"
PENDING_STALE = CASES / "decks_pending_stale.txt"
PENDING_UNKNOWN = CASES / "decks_pending_unknown.txt"

TOP = "readout_slice"
# windows narrower than the 79.2 x 83.16 um die of the cases, so every window rule is decided
NARROW = {"AFil_g_w": 40.0, "MFil_h_w": 40.0}
KIT = {"AFil_g_w": 800.0, "MFil_h_w": 800.0}
ACTIV_ROW = "Activ      Density % = 40.00%  [Min = 35.00%,  Max = 55.00%]"
WINDOW_BOX = "Using bbox (0,0;79.2,83.16) for density window origin."


def run(density=DENSITY_CLEAN, log=LOG_CLEAN, antenna=ANTENNA_CLEAN, antenna_log=ANTENNA_LOG,
        pending=PENDING_NONE, widths=NARROW):
    return block_decks.check(density, log, antenna, antenna_log, pending, TOP, widths)


def refused(match, **paths):
    with pytest.raises(block_decks.DecksError, match=match):
        run(**paths)


def pending_file(tmp_path, *rules):
    path = tmp_path / "pending"
    path.write_text("".join(f"plan:density:{rule}   held open by the test\n" for rule in rules))
    return path


# ----------------------------------------------------------------------------
# Clean run
# ----------------------------------------------------------------------------

def test_clean_passes():
    area, source, table, unmet, antenna = run()
    assert (area, source, unmet, antenna) == (6586.27, "layout extent", [], [])
    assert table["Activ"] == (40.0, 35.0, 55.0)
    assert table["GatPoly"] == (16.0, 15.0, None)
    assert table["LBE"] == (0.0, None, 20.0)


def test_summary_of_clean_run():
    text = block_decks.summary(*run(), TOP)
    assert "  Activ           40.00   35.00   55.00\n" in text
    assert "  LBE              0.00       -   20.00\n" in text
    assert text.endswith("antenna violations  0\nblock decks passed")


# ----------------------------------------------------------------------------
# Violations and pending rows
# ----------------------------------------------------------------------------

def test_violation_fails():
    refused(r"AFil.g violated \(Activ 23.91 % against min 35.00 %\)", density=DENSITY_VIOLATION, log=LOG_VIOLATION)


def test_violation_without_pending_file_fails():
    refused(r"AFil.g violated", density=DENSITY_VIOLATION, log=LOG_VIOLATION, pending=None)


def test_clean_run_without_pending_file_passes():
    assert run(pending=None)[3] == []


def test_violation_with_pending_row_is_open():
    figures = run(density=DENSITY_VIOLATION, log=LOG_VIOLATION, pending=PENDING_OPEN)
    assert figures[3] == [("AFil.g", "violated", "Activ 23.91 % against min 35.00 %", True)]
    text = block_decks.summary(*figures, TOP)
    assert "  AFil.g  open    violated     Activ 23.91 % against min 35.00 %\n" in text
    assert text.endswith("block decks passed, 1 rule open")


@pytest.mark.parametrize("stated, kept", [("23.91", True), ("23.90", False), ("23.92", False), ("14.96", False)])
def test_pending_row_held_to_its_figure(tmp_path, stated, kept):
    # the deck measured 23.91 %; a row stating another figure no longer tells the truth
    pending = tmp_path / "pending"
    pending.write_text(f"plan:density:AFil.g   unmet: Activ {stated} % against the least 35 %\n")
    if kept:
        assert run(density=DENSITY_VIOLATION, log=LOG_VIOLATION, pending=pending)[3][0][3]
    else:
        refused(f"states Activ {stated} %, the deck measured 23.91 %", density=DENSITY_VIOLATION,
                log=LOG_VIOLATION, pending=pending)


def test_pending_row_without_figure_fails(tmp_path):
    pending = tmp_path / "pending"
    pending.write_text("plan:density:AFil.g   unmet: too little Activ\n")
    refused(r"states no figure 'Activ NN.NN %'", density=DENSITY_VIOLATION, log=LOG_VIOLATION, pending=pending)


def test_stale_pending_row_fails():
    refused(r"plan:density:GFil.g \(line 5\) is stale", density=DENSITY_VIOLATION, log=LOG_VIOLATION,
            pending=PENDING_STALE)


def test_pending_row_for_unknown_rule_fails():
    refused("plan:density:M6.j .* names a rule the density deck does not have", density=DENSITY_VIOLATION,
            log=LOG_VIOLATION, pending=PENDING_UNKNOWN)


def test_pending_row_for_antenna_rule_fails(tmp_path):
    refused("plan:density:Ant.a .* does not have", antenna=ANTENNA_VIOLATION,
            pending=pending_file(tmp_path, "Ant.a"))


def test_antenna_violation_fails():
    refused("antenna Ant.b_Metal2 1 violations", antenna=ANTENNA_VIOLATION)


@pytest.mark.parametrize("text", ["plan:density:AFil.g\n", "plan:density:AFil.g  Activ 23.91 % a\nplan:density:AFil.g  Activ 23.91 % b\n"])
def test_pending_row_without_reason_or_twice_fails(tmp_path, text):
    pending = tmp_path / "pending"
    pending.write_text(text)
    refused("gives no reason|already on line 1", density=DENSITY_VIOLATION, log=LOG_VIOLATION, pending=pending)


# ----------------------------------------------------------------------------
# Limits
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("density, match", [("34.99", "does not list AFil.g"), ("35.00", None),
                                            ("55.00", None), ("55.01", "does not list AFil.g1")])
def test_global_limit_against_report(tmp_path, density, match):
    log = edited(tmp_path, LOG_CLEAN, ACTIV_ROW, ACTIV_ROW.replace("40.00%", f"{density}%"))
    if match:
        refused(match, log=log)
    else:
        assert run(log=log)[3] == []


@pytest.mark.parametrize("ratio, agrees", [("23.915", True), ("23.917", False), ("23.905", True), ("23.903", False)])
def test_report_figure_against_log(tmp_path, ratio, agrees):
    density = edited(tmp_path, DENSITY_VIOLATION, "ratio_percent     : 23.911", f"ratio_percent     : {ratio}")
    if agrees:
        assert run(density=density, log=LOG_VIOLATION, pending=PENDING_OPEN)[3][0][3]
    else:
        refused(f"gives AFil.g at {ratio} %", density=density, log=LOG_VIOLATION, pending=PENDING_OPEN)


@pytest.mark.parametrize("width, decided", [(79.2, True), (79.21, False)])
def test_window_just_past_die(tmp_path, width, decided):
    widths = {"AFil_g_w": width, "MFil_h_w": 40.0}
    if decided:
        assert run(widths=widths)[3] == []
    else:
        refused(r"AFil.g2 not decided \(the 79.21 um window exceeds the 79.20 x 83.16 um die\); AFil.g3",
                widths=widths)


@pytest.mark.parametrize("box", [WINDOW_BOX, WINDOW_BOX.replace("79.2,83.16", "83.16,79.2")])
def test_window_wider_than_die_on_either_side(tmp_path, box):
    log = edited(tmp_path, LOG_CLEAN, WINDOW_BOX, box)
    refused("M1Fil.h not decided", log=log, widths={"AFil_g_w": 40.0, "MFil_h_w": 80.0})


def test_undecided_windows_with_pending_rows_are_open(tmp_path):
    rules = [rule for rule in block_decks.WINDOW_RULES]
    unmet = run(widths=KIT, pending=pending_file(tmp_path, *rules))[3]
    assert [rule for rule, _, _, _ in unmet] == rules
    assert all(state == "not decided" and open_row for _, state, _, open_row in unmet)


@pytest.mark.parametrize("rule, first, second, worst", [("M1Fil.h", "20.500", "12.250", "12.25"),
                                                        ("M1Fil.h", "12.250", "20.500", "12.25"),
                                                        ("M1Fil.k", "20.500", "12.250", "20.50"),
                                                        ("M1Fil.k", "12.250", "20.500", "20.50")])
def test_worst_window(tmp_path, rule, first, second, worst):
    density = DENSITY_WINDOWS.read_text().replace("20.500", "FIRST").replace("12.250", "SECOND")
    density = density.replace("FIRST", first).replace("SECOND", second).replace("M1Fil.h", rule)
    path = tmp_path / DENSITY_WINDOWS.name
    path.write_text(density)
    unmet = run(density=path, pending=pending_file(tmp_path, rule))[3]
    assert unmet == [(rule, "violated", f"Metal1 2 windows, worst {worst} % against the "
                      f"{'min' if rule.endswith('h') else 'max'}", True)]


# ----------------------------------------------------------------------------
# Missing and garbled
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("which, what", [("density", "density report"), ("log", "density log"),
                                         ("antenna", "antenna report"), ("antenna_log", "antenna log"),
                                         ("pending", "pending file")])
def test_missing_file(tmp_path, which, what):
    refused(f"{what} .*nothing.* is missing", **{which: tmp_path / "nothing"})


@pytest.mark.parametrize("source, which", [(DENSITY_VIOLATION, "density"), (ANTENNA_CLEAN, "antenna")])
def test_garbled_report(tmp_path, source, which):
    report = edited(tmp_path, source, "</report-database>", "")
    refused("is not a report database", **{which: report})


@pytest.mark.parametrize("old, new, match", [
    ("<category>'AFil.g'</category>", "<category>'AFil.g1'</category>", "undeclared category 'AFil.g1'"),
    ("<name>Slt.i_M3</name>", "<name>AFil.g</name>", "declares category 'AFil.g' twice"),
    ("<top-cell>readout_slice</top-cell>", "<top-cell>other</top-cell>", "top cell 'other'"),
    ("rule_decks/density.drc'", "rule_decks/antenna.drc'", "not written by density.drc"),
    ("ratio_percent     : 23.911", "ratio_percent     : low", "0 ratio_percent values"),
])
def test_garbled_density_report(tmp_path, old, new, match):
    density = edited(tmp_path, DENSITY_VIOLATION, old, new)
    refused(match, density=density, log=LOG_VIOLATION, pending=PENDING_OPEN)


def test_category_the_deck_does_not_have(tmp_path):
    # the boundary sanity markers come only with -rd density_sanity=true
    density = edited(tmp_path, DENSITY_CLEAN, " <categories>\n",
                     " <categories>\n  <category>\n   <name>DEN.BND.1</name>\n  </category>\n")
    refused("categories the deck does not have: DEN.BND.1", density=density)


@pytest.mark.parametrize("source, which, rule", [(ANTENNA_CLEAN, "antenna", "Ant.h"),
                                                 (DENSITY_CLEAN, "density", "Slt.i_TM2")])
def test_report_lacking_a_declared_category(tmp_path, source, which, rule):
    text = source.read_text()
    start = text.index(f"   <name>{rule}</name>") - len("  <category>\n")
    end = text.index("  </category>\n", start) + len("  </category>\n")
    report = tmp_path / source.name
    report.write_text(text[:start] + text[end:])
    refused(f"lacks {rule}, which every run declares", **{which: report})


def test_density_table_lacking_a_layer(tmp_path):
    row = "Metal3     Density % = 40.00%  [Min = 35.00%,  Max = 60.00%]"
    log = edited(tmp_path, LOG_CLEAN, row, "")
    refused("table lacks Metal3", log=log)


@pytest.mark.parametrize("old, new, match", [
    (ACTIV_ROW, ACTIV_ROW.replace("40.00%  ", "40.00  "), "cannot read .* as a density row"),
    (ACTIV_ROW, ACTIV_ROW.replace("[Min = 35.00%,  Max = 55.00%]", "[]"), "as a density row"),
    (ACTIV_ROW, ACTIV_ROW.replace("Activ", "Metal9"), "layer Metal9 which the deck does not have"),
    ("GatPoly    Density %", "Activ      Density %", "layer Activ twice"),
    ("KLayout DRC run for density table completed in 1.06 seconds", "Executing rule LBE.i", "completion line"),
    ("Total Area     = 6586.27 um^2", "Total Area     = 6586.72 um^2", "disagrees with chip area"),
    (WINDOW_BOX, "", "window box 0 times"),
    ("Memory Usage (390788K) : Executing rule AFil.g", "Executing rule AFil.g", "line 6: cannot read"),
])
def test_garbled_density_log(tmp_path, old, new, match):
    log = edited(tmp_path, LOG_CLEAN, old, new)
    refused(match, log=log)


def test_global_limit_missing_from_table(tmp_path):
    log = edited(tmp_path, LOG_CLEAN, "[Min = 15.00%]", "[Max = 15.00%]")
    refused("gives no min for GatPoly, which GFil.g sets", log=log)


def test_antenna_log_lacking_last_step(tmp_path):
    antenna_log = edited(tmp_path, ANTENNA_LOG, "Executing rule Ant.i", "Executing rule Ant.h")
    refused("lacks the deck's last step", antenna_log=antenna_log)
