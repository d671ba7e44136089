# ============================================================================
# test_route_report.py  routing report check on flow log excerpts
# ============================================================================
from pathlib import Path

import pytest

from edits import edited
from poshcells import route_report

CASES = Path(__file__).resolve().parent / "cases"
GRT_ZERO = CASES / "route_grt_zero.txt"
GRT_OVERFLOW = CASES / "route_grt_overflow.txt"
GRT_FAILED = CASES / "route_grt_failed.txt"
DRT_ZERO = CASES / "route_drt_zero.txt"
DRT_VIOLATION = CASES / "route_drt_violation.txt"
DRC_ZERO = CASES / "route_drc_zero.rpt"
DRC_VIOLATION = CASES / "route_drc_violation.rpt"

METAL2_ZERO = "Metal2           10329           675            6.53%             0 /  0 /  0"
TOTAL_ZERO = "Total            40258          1409            3.50%             0 /  0 /  0"
FINAL_ZERO = "[INFO DRT-0199]   Number of violations = 0."


def run(grt=GRT_ZERO, drt=DRT_ZERO, drc=DRC_ZERO):
    return route_report.check(grt, drt, drc)


def refused(match, **paths):
    with pytest.raises(route_report.RouteError, match=match):
        run(**paths)


# ----------------------------------------------------------------------------
# Clean run
# ----------------------------------------------------------------------------

def test_zero_passes():
    layers, overflow, violations, tables = run()
    assert [layer[0] for layer in layers] == ["Metal1", "Metal2", "Metal3", "Metal4", "Metal5"]
    assert all(layer[1:] == (0, 0, 0) for layer in layers)
    assert (overflow, violations, tables) == (0, 0, 1)


def test_command_line_prints_figures(capsys):
    assert route_report.main(["--grt", str(GRT_ZERO), "--drt", str(DRT_ZERO), "--drc", str(DRC_ZERO)]) == 0
    out = capsys.readouterr().out
    assert "  Metal3       0       0       0\n" in out
    assert "  Total        0       0       0\n" in out
    assert "detailed-route violations  0\n" in out
    assert out.endswith("route report passed\n")


def test_command_line_fails_with_message(capsys):
    assert route_report.main(["--grt", str(GRT_OVERFLOW), "--drt", str(DRT_ZERO), "--drc", str(DRC_ZERO)]) == 1
    captured = capsys.readouterr()
    assert captured.out == ""
    assert "route_report: global-route overflow 1 (Metal2 1)" in captured.err


# ----------------------------------------------------------------------------
# One past zero
# ----------------------------------------------------------------------------

def test_overflow_one_fails():
    refused(r"global-route overflow 1 \(Metal2 1\)", grt=GRT_OVERFLOW)


def test_overflow_in_max_h_column_fails(tmp_path):
    row = "Metal3            9856           734            7.45%             0 /  0 /  0"
    grt = edited(tmp_path, GRT_ZERO, row, row[:-12] + "1 /  0 /  1")
    grt = edited(tmp_path, grt, TOTAL_ZERO, TOTAL_ZERO[:-12] + "1 /  0 /  1")
    refused(r"global-route overflow 1 \(Metal3 1\)", grt=grt)


def test_violation_one_fails():
    refused("1 detailed-route violations", drt=DRT_VIOLATION, drc=DRC_VIOLATION)


def test_failed_global_route_fails():
    refused("GRT-0116", grt=GRT_FAILED)


def test_congestion_message_without_table_figures_fails(tmp_path):
    grt = edited(tmp_path, GRT_ZERO, "Repair antennas...\n",
                 "[WARNING GRT-0115] Global routing finished with congestion.\nRepair antennas...\n")
    refused("finished with congestion", grt=grt)


@pytest.mark.parametrize("line", ["[ERROR DRT-0305] Net clk of signal type CLOCK is not routable.",
                                  "Error: detail_route.tcl, 87 Design has unrouted nets."])
def test_error_in_detailed_route_log_fails(tmp_path, line):
    drt = edited(tmp_path, DRT_ZERO, "write_db", f"{line}\nwrite_db")
    refused("reports an error", drt=drt)


# ----------------------------------------------------------------------------
# Disagreements
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("row, total", [
    (METAL2_ZERO[:-12] + "0 /  1 /  1", TOTAL_ZERO),
    (METAL2_ZERO, TOTAL_ZERO[:-12] + "0 /  0 /  1"),
    (METAL2_ZERO, TOTAL_ZERO[:-12] + "1 /  0 /  0"),
    (METAL2_ZERO[:-12] + "0 /  1 /  0", TOTAL_ZERO),
])
def test_rows_and_total_disagree(tmp_path, row, total):
    grt = edited(tmp_path, GRT_ZERO, METAL2_ZERO, row)
    grt = edited(tmp_path, grt, TOTAL_ZERO, total)
    refused("Total row gives", grt=grt)


@pytest.mark.parametrize("first, second", [(GRT_ZERO, GRT_OVERFLOW), (GRT_OVERFLOW, GRT_ZERO)])
def test_worst_of_two_tables(tmp_path, first, second):
    grt = tmp_path / "5_1_grt.log"
    grt.write_text(first.read_text() + second.read_text())
    refused(r"global-route overflow 1 \(Metal2 1\)", grt=grt)


def test_two_clean_tables_pass(tmp_path):
    grt = tmp_path / "5_1_grt.log"
    grt.write_text(GRT_ZERO.read_text() * 2)
    assert run(grt=grt)[1:] == (0, 0, 2)


@pytest.mark.parametrize("drt, drc", [(DRT_ZERO, DRC_VIOLATION), (DRT_VIOLATION, DRC_ZERO)])
def test_log_and_drc_report_disagree(drt, drc):
    refused("lists", drt=drt, drc=drc)


@pytest.mark.parametrize("first, second, passes", [(DRT_VIOLATION, DRT_ZERO, True), (DRT_ZERO, DRT_VIOLATION, False)])
def test_last_detailed_route_counts(tmp_path, first, second, passes):
    # an antenna repair reruns detailed_route in the same log
    drt = tmp_path / "5_2_route.log"
    drt.write_text(first.read_text() + second.read_text())
    if passes:
        assert run(drt=drt)[2] == 0
    else:
        refused("1 detailed-route violations", drt=drt, drc=DRC_VIOLATION)


# ----------------------------------------------------------------------------
# Missing and garbled
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("which, what", [("grt", "global-route log"), ("drt", "detailed-route log"),
                                         ("drc", "detailed-route DRC report")])
def test_missing_file(tmp_path, which, what):
    refused(f"{what} .*nothing.* is missing", **{which: tmp_path / "nothing"})


def test_missing_congestion_table(tmp_path):
    grt = edited(tmp_path, GRT_ZERO, "[INFO GRT-0096] Final congestion report:", "")
    refused("no final congestion report", grt=grt)


def test_missing_total_row(tmp_path):
    grt = edited(tmp_path, GRT_ZERO, TOTAL_ZERO + "\n", "")
    refused("the total row", grt=grt)


def test_missing_final_count(tmp_path):
    drt = edited(tmp_path, DRT_ZERO, FINAL_ZERO + "\n", "")
    refused("no violation count", drt=drt)
    drt = edited(tmp_path, DRT_ZERO, "[INFO DRT-0198] Complete detail routing.", "")
    refused("no finished detailed route", drt=drt)


def test_count_only_in_an_earlier_run(tmp_path):
    drt = tmp_path / "5_2_route.log"
    second = DRT_ZERO.read_text().replace(FINAL_ZERO + "\n", "").replace("Number of violations = 119.", "")
    second = second.replace("Number of violations = 54.", "")
    drt.write_text(DRT_ZERO.read_text() + second)
    refused("no violation count", drt=drt)


@pytest.mark.parametrize("old, new", [
    (METAL2_ZERO, METAL2_ZERO[:-1] + "x"),
    (METAL2_ZERO, METAL2_ZERO.replace(" / ", " ")),
    (METAL2_ZERO, METAL2_ZERO.replace("6.53%", "6.53")),
    (TOTAL_ZERO, TOTAL_ZERO.replace("Total", "Sum")),
    ("Layer         Resource        Demand ", "Layer         Capacity        Demand "),
])
def test_garbled_congestion_table(tmp_path, old, new):
    grt = edited(tmp_path, GRT_ZERO, old, new)
    refused("cannot read|not Total", grt=grt)


@pytest.mark.parametrize("new", ["[INFO DRT-0199]   Number of violations = none.",
                                 "[INFO DRT-0199]   Number of violations = -1."])
def test_garbled_violation_count(tmp_path, new):
    drt = edited(tmp_path, DRT_ZERO, FINAL_ZERO, new)
    refused("violation count", drt=drt)


@pytest.mark.parametrize("old, new", [
    ("violation type: Short", "violation: Short"),
    ("bbox = (86.4100, 115.5800)", "bbox = (86.4100 115.5800)"),
    ("\tsrcs:", "\tsources:"),
])
def test_garbled_drc_report(tmp_path, old, new):
    drc = edited(tmp_path, DRC_VIOLATION, old, new)
    refused("cannot read", drt=DRT_VIOLATION, drc=drc)


def test_drc_report_detail_before_any_violation(tmp_path):
    drc = tmp_path / "5_route_drc.rpt"
    drc.write_text("\tsrcs: net:_126_\n")
    refused("cannot read", drc=drc)
