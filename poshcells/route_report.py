# ============================================================================
# route_report.py  routing overflow and violations of a flow run
# ============================================================================
import argparse
import re
import sys

from poshcells import flowlog

PROGRAM = "python3 -m poshcells.route_report"

CONGESTION_TITLE = "[INFO GRT-0096] Final congestion report:"
CONGESTION_HEADER = re.compile(r"Layer\s+Resource\s+Demand\s+Usage \(%\)\s+Max H / Max V / Total Overflow$")
CONGESTION_ROW = re.compile(r"(\S+)\s+(\d+)\s+(\d+)\s+(\d+(?:\.\d+)?)%\s+(\d+)\s*/\s*(\d+)\s*/\s*(\d+)$")
RULE = re.compile(r"-{20,}$")
ERROR = re.compile(r"\[ERROR [A-Z]+-\d+\]|^Error: ")
CONGESTED = "Global routing finished with congestion"

ITERATION_COUNT = re.compile(r"\[INFO DRT-0199\]\s+Number of violations = (\d+)\.$")
ROUTE_DONE = "[INFO DRT-0198] Complete detail routing."
ITERATION_START = "[INFO DRT-0195] Start "
VIOLATION_START = re.compile(r"violation type: \S.*$")
VIOLATION_DETAIL = re.compile(r"(srcs:.*|congestion information:.*|comment:.*"
                              r"|bbox = \( *-?[\d.]+, *-?[\d.]+ *\) - \( *-?[\d.]+, *-?[\d.]+ *\) on Layer \S+)$")


class RouteError(Exception):
    pass


def read_lines(path, what):
    return flowlog.read_lines(path, what, RouteError)


def refuse_errors(lines, path):
    flowlog.refuse_errors(lines, path, ERROR, RouteError)


# ----------------------------------------------------------------------------
# Global route
# ----------------------------------------------------------------------------

def congestion_table(lines, start, path):
    """Layer rows and the total row of the table after the title on line start."""
    position = start + 1

    def take(pattern, what):
        nonlocal position
        if position >= len(lines):
            raise RouteError(f"{path} ends in the congestion table where {what} was expected")
        line = lines[position].strip()
        match = pattern.match(line)
        if not match:
            raise RouteError(f"{path} line {position + 1}: cannot read '{line}' as {what}")
        position += 1
        return match

    take(CONGESTION_HEADER, "the congestion header")
    take(RULE, "a rule")
    layers = []
    while position < len(lines) and not RULE.match(lines[position].strip()):
        match = take(CONGESTION_ROW, "a layer row")
        layers.append((match.group(1), int(match.group(5)), int(match.group(6)), int(match.group(7))))
    take(RULE, "a rule")
    total = take(CONGESTION_ROW, "the total row")
    if total.group(1) != "Total":
        raise RouteError(f"{path} line {position}: the congestion table ends in '{total.group(1)}', not Total")
    if not layers:
        raise RouteError(f"{path} line {start + 1}: the congestion table has no layer rows")

    for column, title in ((1, "max H"), (2, "max V"), (3, "total")):
        stated = int(total.group(column + 4))
        summed = sum(layer[column] for layer in layers)
        if stated != summed:
            raise RouteError(f"{path} line {position}: Total row gives {title} overflow {stated}, "
                             f"the layers add up to {summed}")
    return layers, int(total.group(7))


def read_global_route(path):
    """Every final congestion table of a global-route log, in order."""
    lines = read_lines(path, "global-route log")
    refuse_errors(lines, path)

    # incremental global routes print no table, only this message
    for number, line in enumerate(lines, 1):
        if CONGESTED in line:
            raise RouteError(f"{path} line {number}: {line.strip()}")

    tables = [congestion_table(lines, number, path)
              for number, line in enumerate(lines) if line.strip() == CONGESTION_TITLE]
    if not tables:
        raise RouteError(f"{path} holds no final congestion report (global_route must run with -verbose)")
    return tables


def worst_table(tables):
    return max(tables, key=lambda table: table[1])


# ----------------------------------------------------------------------------
# Detailed route
# ----------------------------------------------------------------------------

def read_detail_route(path):
    """Violation count at the end of the last detailed route in the log."""
    lines = read_lines(path, "detailed-route log")
    refuse_errors(lines, path)
    finished = [number for number, line in enumerate(lines) if line.strip() == ROUTE_DONE]
    if not finished:
        raise RouteError(f"{path} holds no finished detailed route ('{ROUTE_DONE}')")

    last = finished[-1]
    earlier = finished[-2] if len(finished) > 1 else -1
    # the count must follow the start of the last iteration
    count = None
    for number in range(earlier + 1, last):
        line = lines[number].strip()
        if line.startswith(ITERATION_START):
            count = None
        elif "Number of violations" in line:
            match = ITERATION_COUNT.match(line)
            if not match:
                raise RouteError(f"{path} line {number + 1}: cannot read '{line}' as a violation count")
            count = int(match.group(1))
    if count is None:
        raise RouteError(f"{path} gives no violation count for the last iteration before line {last + 1} "
                         f"'{ROUTE_DONE}'")
    return count


def read_drc_report(path):
    """Violations listed in the detailed router's DRC report."""
    lines = read_lines(path, "detailed-route DRC report")
    count = 0
    for number, line in enumerate(lines, 1):
        text = line.strip()
        if not text:
            continue
        if VIOLATION_START.match(text):
            count += 1
        elif not (count and VIOLATION_DETAIL.match(text)):
            raise RouteError(f"{path} line {number}: cannot read '{text}'")
    return count


# ----------------------------------------------------------------------------
# Check
# ----------------------------------------------------------------------------

def check(grt_path, drt_path, drc_path):
    """Figures of a routed run; raises RouteError unless both are zero."""
    tables = read_global_route(grt_path)
    layers, overflow = worst_table(tables)
    violations = read_detail_route(drt_path)
    listed = read_drc_report(drc_path)
    if listed != violations:
        raise RouteError(f"{drc_path} lists {listed} violations, {drt_path} counts {violations}")

    failures = []
    crowded = [f"{name} {total}" for name, _, _, total in layers if total]
    if overflow or crowded:
        failures.append(f"global-route overflow {overflow} ({', '.join(crowded)}) in {grt_path}")
    if violations:
        failures.append(f"{violations} detailed-route violations in {drt_path} and {drc_path}")
    if failures:
        raise RouteError("; ".join(failures))
    return layers, overflow, violations, len(tables)


def summary(layers, overflow, violations, tables):
    width = max(len(name) for name, _, _, _ in layers + [("Total", 0, 0, 0)])
    lines = [f"global-route overflow ({tables} final congestion report{'s' if tables > 1 else ''})",
             f"  {'layer':<{width}}  {'max H':>6}  {'max V':>6}  {'total':>6}"]
    lines += [f"  {name:<{width}}  {horizontal:>6}  {vertical:>6}  {total:>6}"
              for name, horizontal, vertical, total in layers]
    horizontal = sum(layer[1] for layer in layers)
    vertical = sum(layer[2] for layer in layers)
    lines += [f"  {'Total':<{width}}  {horizontal:>6}  {vertical:>6}  {overflow:>6}",
              f"detailed-route violations  {violations}",
              "route report passed"]
    return "\n".join(lines)


def main(arguments=None):
    parser = argparse.ArgumentParser(prog=PROGRAM, description="Fail unless a flow run routed without "
                                     "global-route overflow and without detailed-route violations.")
    parser.add_argument("--grt", required=True, help="global-route log, logs/PLATFORM/DESIGN/VARIANT/5_1_grt.log")
    parser.add_argument("--drt", required=True, help="detailed-route log, logs/PLATFORM/DESIGN/VARIANT/5_2_route.log")
    parser.add_argument("--drc", required=True,
                        help="detailed-route DRC report, reports/PLATFORM/DESIGN/VARIANT/5_route_drc.rpt")
    options = parser.parse_args(arguments)
    try:
        figures = check(options.grt, options.drt, options.drc)
    except RouteError as error:
        print(f"route_report: {error}", file=sys.stderr)
        return 1
    print(summary(*figures))
    return 0


if __name__ == "__main__":
    sys.exit(main())
