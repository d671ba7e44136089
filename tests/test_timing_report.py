# ============================================================================
# test_timing_report.py  slack check on timing logs
# ============================================================================
from pathlib import Path

import pytest

from edits import edited
from poshcells import timing_report

CASES = Path(__file__).resolve().parent / "cases"
CORNERS = CASES / "timing_corners.txt"
DEFAULT = CASES / "timing_default.txt"
SETUP_NEGATIVE = CASES / "timing_setup_negative.txt"
HOLD_NEGATIVE = CASES / "timing_hold_negative.txt"
ZERO = CASES / "timing_zero.txt"
WORST_TYP_FIRST = CASES / "timing_worst_typ_first.txt"
WORST_SLOW_FIRST = CASES / "timing_worst_slow_first.txt"
HOLD_MISSING = CASES / "timing_hold_missing.txt"
GARBLED = CASES / "timing_garbled.txt"
ERROR = CASES / "timing_error.txt"
EMPTY = CASES / "timing_empty.txt"
DUPLICATE = CASES / "timing_duplicate.txt"
UNCONSTRAINED = CASES / "timing_unconstrained.txt"

FAST_HOLD = "timing fast hold 0.065019"


def refused(match, path, corners=None):
    with pytest.raises(timing_report.TimingError, match=match):
        timing_report.check(path, corners)


# ----------------------------------------------------------------------------
# Passing logs
# ----------------------------------------------------------------------------

def test_three_corners_pass():
    slacks, endpoints = timing_report.check(CORNERS, ["typ", "slow", "fast"])
    assert list(slacks) == ["typ", "slow", "fast"]
    assert slacks["typ"] == {"setup": 14.638471, "hold": 0.153058}
    assert slacks["fast"]["hold"] == 0.065019
    assert endpoints == 46


def test_default_corner_passes():
    slacks, _ = timing_report.check(DEFAULT, ["default"])
    assert slacks == {"default": {"setup": 14.638471, "hold": 0.153058}}


def test_zero_slack_passes():
    slacks, _ = timing_report.check(ZERO)
    assert slacks["typ"]["setup"] == 0.0
    assert slacks["fast"]["hold"] == 0.0


def test_command_line_prints_table(capsys):
    assert timing_report.main([str(CORNERS), "--corners", "typ", "slow", "fast"]) == 0
    out = capsys.readouterr().out
    assert "  corner        setup         hold\n" in out
    assert "  typ       14.638471     0.153058\n" in out
    assert "  worst     13.762587     0.065019\n" in out
    assert "worst setup at slow, worst hold at fast\n" in out
    assert out.endswith("timing report passed\n")


def test_command_line_fails_with_message(capsys):
    assert timing_report.main([str(HOLD_NEGATIVE)]) == 1
    captured = capsys.readouterr()
    assert captured.out == ""
    assert "timing_report: " in captured.err
    assert "fast hold slack -0.001000 ns is negative" in captured.err


# ----------------------------------------------------------------------------
# Just past zero
# ----------------------------------------------------------------------------

def test_negative_setup_fails():
    refused(r"slow setup slack -0\.001000 ns is negative", SETUP_NEGATIVE)


def test_negative_hold_fails():
    refused(r"fast hold slack -0\.001000 ns is negative", HOLD_NEGATIVE)


def test_negative_zero_fails(tmp_path):
    # a slack under half a femtosecond is printed as -0.000000
    log = edited(tmp_path, CORNERS, FAST_HOLD, "timing fast hold -0.000000")
    refused(r"fast hold slack -0\.000000 ns is negative", log)


def test_every_negative_slack_is_named(tmp_path):
    log = edited(tmp_path, SETUP_NEGATIVE, FAST_HOLD, "timing fast hold -0.002000")
    refused(r"slow setup slack -0\.001000 ns is negative; fast hold slack -0\.002000 ns", log)


# ----------------------------------------------------------------------------
# Worst corner
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("path", [WORST_TYP_FIRST, WORST_SLOW_FIRST])
def test_worst_of_unequal_corners(path):
    slacks, _ = timing_report.check(path)
    assert timing_report.worst(slacks, "setup") == ("typ", 1.0)
    assert timing_report.worst(slacks, "hold") == ("slow", 0.1)


@pytest.mark.parametrize("path", [WORST_TYP_FIRST, WORST_SLOW_FIRST])
def test_worst_row_of_unequal_corners(path):
    text = timing_report.summary(*timing_report.check(path))
    assert "  worst      1.000000     0.100000\n" in text
    assert "worst setup at typ, worst hold at slow\n" in text


# ----------------------------------------------------------------------------
# Missing and garbled
# ----------------------------------------------------------------------------

def test_missing_hold_line():
    refused("no hold slack for corner slow", HOLD_MISSING)


def test_missing_setup_line(tmp_path):
    log = edited(tmp_path, CORNERS, "timing typ setup 14.638471\n", "")
    refused("no setup slack for corner typ", log)


def test_missing_endpoint_count(tmp_path):
    log = edited(tmp_path, CORNERS, "timing endpoints 46\n", "")
    refused("no end-point count", log)


def test_zero_endpoints(tmp_path):
    log = edited(tmp_path, CORNERS, "timing endpoints 46", "timing endpoints 0")
    refused("counts no timing end points", log)


def test_garbled_value():
    refused(r"line 3: cannot read 'timing slow setup 13\.76O587'", GARBLED)


@pytest.mark.parametrize("new", ["timing fast hold", "timing fast hold 0.065019 ns", "timing fast hold +0.065019",
                                 "timing fast hold nan", "timing fast hold 6.5e-2", "timing fast slack 0.065019",
                                 "timing fast  hold 0.065019"])
def test_garbled_slack_line(tmp_path, new):
    log = edited(tmp_path, CORNERS, FAST_HOLD, new)
    refused("cannot read", log)


def test_garbled_endpoint_count(tmp_path):
    log = edited(tmp_path, CORNERS, "timing endpoints 46", "timing endpoints many")
    refused("cannot read", log)


def test_error_log():
    refused(r"line 1 reports an error: \[ERROR STA-1670\]", ERROR)


@pytest.mark.parametrize("line", ["[ERROR STA-0164] /tmp/broken.lib line 2, syntax error",
                                  "Error: timing.tcl, 71 STA-0164"])
def test_error_line_among_full_slack_lines(tmp_path, line):
    log = edited(tmp_path, CORNERS, FAST_HOLD, f"{FAST_HOLD}\n{line}")
    refused("line 7 reports an error", log)


def test_empty_log():
    refused("holds no timing lines", EMPTY)


def test_missing_log(tmp_path):
    refused("timing log .*nothing.* is missing", tmp_path / "nothing")


def test_duplicate_line():
    refused("line 7 gives fast hold slack a second time", DUPLICATE)


def test_duplicate_endpoint_count(tmp_path):
    log = edited(tmp_path, CORNERS, "timing endpoints 46", "timing endpoints 46\ntiming endpoints 46")
    refused("end-point count a second time", log)


def test_unconstrained_corner():
    refused("default setup has no constrained path", UNCONSTRAINED)


# ----------------------------------------------------------------------------
# Corner list
# ----------------------------------------------------------------------------

def test_corner_missing():
    refused("no slack for corner slowcold", CORNERS, ["typ", "slow", "fast", "slowcold"])


def test_corner_extra():
    refused("slack for corner fast, which was not asked for", CORNERS, ["typ", "slow"])


def test_command_line_corner_missing(capsys):
    assert timing_report.main([str(DEFAULT), "--corners", "typ"]) == 1
    assert "no slack for corner typ" in capsys.readouterr().err
