# ============================================================================
# timing_report.py  setup and hold slack of a routed block
# ============================================================================
import argparse
import math
import re
import sys

from poshcells import flowlog

PROGRAM = "python3 -m poshcells.timing_report"

CHECKS = ("setup", "hold")
ERROR = re.compile(r"\[ERROR |^\s*Error:")
SLACK_LINE = re.compile(r"timing (\S+) (setup|hold) (-?\d+(?:\.\d+)?|unconstrained)$")
ENDPOINT_LINE = re.compile(r"timing endpoints (\d+)$")


class TimingError(Exception):
    pass


# ----------------------------------------------------------------------------
# Log
# ----------------------------------------------------------------------------

def read_log(path):
    """Slack in ns per corner and check, in log order, and the end-point count."""
    lines = flowlog.read_lines(path, "timing log", TimingError)
    flowlog.refuse_errors(lines, path, ERROR, TimingError)
    slacks = {}
    endpoints = None
    for number, line in enumerate(lines, 1):
        text = line.strip()
        if text.split(" ", 1)[0] != "timing":
            continue
        where = f"{path} line {number}"

        match = ENDPOINT_LINE.match(text)
        if match:
            if endpoints is not None:
                raise TimingError(f"{where} gives the end-point count a second time")
            endpoints = int(match.group(1))
            continue

        match = SLACK_LINE.match(text)
        if not match:
            raise TimingError(f"{where}: cannot read '{text}' as a slack line")
        corner, check, value = match.groups()
        figures = slacks.setdefault(corner, {})
        if check in figures:
            raise TimingError(f"{where} gives {corner} {check} slack a second time")
        if value == "unconstrained":
            raise TimingError(f"{where}: {corner} {check} has no constrained path")
        figures[check] = float(value)

    if not slacks:
        raise TimingError(f"{path} holds no timing lines")
    for corner, figures in slacks.items():
        for check in CHECKS:
            if check not in figures:
                raise TimingError(f"{path} gives no {check} slack for corner {corner}")
    if endpoints is None:
        raise TimingError(f"{path} gives no end-point count")
    if not endpoints:
        raise TimingError(f"{path} counts no timing end points")
    return slacks, endpoints


def worst(slacks, check):
    corner = min(slacks, key=lambda name: slacks[name][check])
    return corner, slacks[corner][check]


# ----------------------------------------------------------------------------
# Check
# ----------------------------------------------------------------------------

def check(path, corners=None):
    """Slack figures of a timing log; raises TimingError if any is negative."""
    slacks, endpoints = read_log(path)
    if corners is not None:
        missing = [name for name in corners if name not in slacks]
        extra = [name for name in slacks if name not in corners]
        if missing:
            raise TimingError(f"{path} gives no slack for corner {', '.join(missing)}")
        if extra:
            raise TimingError(f"{path} gives slack for corner {', '.join(extra)}, which was not asked for")

    # A slack that rounded to -0.000000 keeps its sign and fails.
    failures = [f"{corner} {check} slack {figures[check]:.6f} ns is negative"
                for corner, figures in slacks.items() for check in CHECKS
                if math.copysign(1.0, figures[check]) < 0]
    if failures:
        raise TimingError(f"{path}: " + "; ".join(failures))
    return slacks, endpoints


def summary(slacks, endpoints):
    worst_setup = worst(slacks, "setup")
    worst_hold = worst(slacks, "hold")
    width = max(len(name) for name in list(slacks) + ["corner", "worst"])
    lines = [f"timing slack in ns, {endpoints} end points",
             f"  {'corner':<{width}}  {'setup':>11}  {'hold':>11}"]
    lines += [f"  {name:<{width}}  {figures['setup']:>11.6f}  {figures['hold']:>11.6f}"
              for name, figures in slacks.items()]
    lines += [f"  {'worst':<{width}}  {worst_setup[1]:>11.6f}  {worst_hold[1]:>11.6f}",
              f"worst setup at {worst_setup[0]}, worst hold at {worst_hold[0]}",
              "timing report passed"]
    return "\n".join(lines)


def main(arguments=None):
    parser = argparse.ArgumentParser(prog=PROGRAM, description="Fail unless every corner of a routed block "
                                     "meets setup and hold, as flow/timing.tcl reports them.")
    parser.add_argument("log", help="output of openroad flow/timing.tcl, stdout and stderr together")
    parser.add_argument("--corners", nargs="+", metavar="CORNER",
                        help="corners the log must give, no more and no fewer")
    options = parser.parse_args(arguments)
    try:
        figures = check(options.log, options.corners)
    except TimingError as error:
        print(f"timing_report: {error}", file=sys.stderr)
        return 1
    print(summary(*figures))
    return 0


if __name__ == "__main__":
    sys.exit(main())
