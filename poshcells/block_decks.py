# ============================================================================
# block_decks.py  kit's density and antenna decks on a filled block
# ============================================================================
import argparse
import os
import re
import shutil
import subprocess
import sys
import time
import xml.etree.ElementTree as ElementTree
from pathlib import Path

from poshcells.tech import TechError, read_rule_values

PROGRAM = "python3 -m poshcells.block_decks"

KIT = "ihp-sg13g2"
RULE_DECKS = "libs.tech/klayout/tech/drc/rule_decks"
RULE_VALUES = ("libs.tech/klayout/tech/drc/rule_decks/sg13g2_tech_default.json",
               "libs.tech/klayout/python/sg13g2_pycell_lib/sg13g2_tech_mod.json")
PENDING_PREFIX = "plan:density:"
# a stated figure is the table's, rounded to 0.01 %
STATED_TOLERANCE = 0.005

LAYERS = ("Activ", "GatPoly", "Metal1", "Metal2", "Metal3", "Metal4", "Metal5", "TopMetal1", "TopMetal2", "LBE")
METALS = ("Metal1", "Metal2", "Metal3", "Metal4", "Metal5")

# rule, layer and the limit the rule sets
GLOBAL_RULES = {
    "AFil.g":  ("Activ",     "min"),
    "AFil.g1": ("Activ",     "max"),
    "GFil.g":  ("GatPoly",   "min"),
    **{f"M{number}.j": (metal, "min") for number, metal in enumerate(METALS, 1)},
    **{f"M{number}.k": (metal, "max") for number, metal in enumerate(METALS, 1)},
    "TM1.c":   ("TopMetal1", "min"),
    "TM1.d":   ("TopMetal1", "max"),
    "TM2.c":   ("TopMetal2", "min"),
    "TM2.d":   ("TopMetal2", "max"),
    "LBE.i":   ("LBE",       "max"),
}
# rule, layer, limit and the rule value giving the window width
WINDOW_RULES = {
    "AFil.g2": ("Activ", "min", "AFil_g_w"),
    "AFil.g3": ("Activ", "max", "AFil_g_w"),
    **{f"M{number}Fil.h": (metal, "min", "MFil_h_w") for number, metal in enumerate(METALS, 1)},
    **{f"M{number}Fil.k": (metal, "max", "MFil_h_w") for number, metal in enumerate(METALS, 1)},
}
WINDOW_WIDTHS = ("AFil_g_w", "MFil_h_w")
SLIT_RULES = tuple(f"Slt.i_{name}" for name in ("M1", "M2", "M3", "M4", "M5", "TM1", "TM2"))
DENSITY_RULES = (*GLOBAL_RULES, *WINDOW_RULES, *SLIT_RULES)

ANTENNA_METALS = (*METALS, "TopMetal1", "TopMetal2")
ANTENNA_VIAS = ("Via1", "Via2", "Via3", "Via4", "TopVia1", "TopVia2")
ANTENNA_RULES = ("Ant.a", "Ant.c",
                 *(f"Ant.{rule}_{metal}" for metal in ANTENNA_METALS for rule in "be"),
                 *(f"Ant.{rule}_{via}" for via in ANTENNA_VIAS for rule in "df"),
                 "Ant.g", "Ant.h", "Ant.i")

LOG_LINE = re.compile(r"\d{4}-\d\d-\d\d \d\d:\d\d:\d\d [+-]\d{4}: Memory Usage \(\d+K\) : (.*)$")
LOG_TITLE = re.compile(r"# Logfile created on .* by logger\.rb")
DENSITY_ROW = re.compile(r"(\w+)\s+Density % =\s*(\d+\.\d+)%\s*(.*)$")
LIMITS = re.compile(r"\[(?:Min = (\d+\.\d+)%(?:,\s+Max = (\d+\.\d+)%)?|Max = (\d+\.\d+)%)\]$")
TOTAL_AREA = re.compile(r"Total Area\s+= (\d+\.\d+) um\^2$")
CHIP_AREA = re.compile(r"(?:No prBoundary found\. )?"
                       r"Using (prBoundary \(189/0\)|EdgeSeal\.boundary \(39/4\)|layout extent) "
                       r"for chip area: (\d+(?:\.\d+)?) um\^2\.$")
WINDOW_BOX = re.compile(r"Using bbox \((-?\d+(?:\.\d+)?),(-?\d+(?:\.\d+)?);(-?\d+(?:\.\d+)?),(-?\d+(?:\.\d+)?)\) "
                        r"for density window origin\.$")
RATIO = re.compile(r"text: 'ratio_percent\s*: (\d+(?:\.\d+)?)'$")

DENSITY_DONE = "KLayout DRC run for density table completed in "
# the antenna deck logs no completion line; Ant.i is its last step
ANTENNA_DONE = "Executing rule Ant.i"

# the log table gives two decimals and the report three
FIGURE_TOLERANCE = 0.006


class DecksError(Exception):
    pass


def read_text(path, what):
    try:
        return Path(path).read_text()
    except FileNotFoundError:
        raise DecksError(f"{what} {path} is missing") from None
    except (OSError, UnicodeDecodeError) as error:
        raise DecksError(f"{what} {path} cannot be read: {error}") from None


# ----------------------------------------------------------------------------
# Report databases
# ----------------------------------------------------------------------------

def read_report(path, what, deck, top):
    """Items of a report database by category, every declared category listed."""
    try:
        root = ElementTree.fromstring(read_text(path, what))
    except ElementTree.ParseError as error:
        raise DecksError(f"{what} {path} is not a report database: {error}") from None
    if root.tag != "report-database":
        raise DecksError(f"{what} {path} is a <{root.tag}>, not a report database")

    generator = (root.findtext("generator") or "").strip()
    if not generator.endswith(f"/{deck}'"):
        raise DecksError(f"{what} {path} was not written by {deck} (generator '{generator}')")
    written_for = (root.findtext("top-cell") or "").strip()
    if written_for != top:
        raise DecksError(f"{what} {path} checks top cell '{written_for}', not {top}")

    categories = root.find("categories")
    items = root.find("items")
    if categories is None or items is None:
        raise DecksError(f"{what} {path} holds no categories or no items")

    found = {}
    for category in categories.findall("category"):
        name = (category.findtext("name") or "").strip()
        if not name or name in found:
            raise DecksError(f"{what} {path} declares category '{name}' {'twice' if name else 'without a name'}")
        if category.find("categories") is not None and len(category.find("categories")):
            raise DecksError(f"{what} {path} category {name} holds sub-categories")
        found[name] = []

    for number, item in enumerate(items.findall("item"), 1):
        name = (item.findtext("category") or "").strip()
        # names holding a dot are written in quotes
        if len(name) > 1 and name[0] == name[-1] == "'":
            name = name[1:-1]
        if name not in found:
            raise DecksError(f"{what} {path} item {number} is in undeclared category '{name}'")
        values = [(value.text or "").strip() for value in item.iter("value")]
        found[name].append(values)
    return found


def known_categories(found, rules, what, path):
    unknown = sorted(set(found) - set(rules))
    if unknown:
        raise DecksError(f"{what} {path} holds categories the deck does not have: {', '.join(unknown)}")


def item_ratio(values, rule, number, path):
    ratios = [float(match.group(1)) for match in map(RATIO.match, values) if match]
    if len(ratios) != 1:
        raise DecksError(f"density report {path} {rule} item {number} gives {len(ratios)} ratio_percent values, not 1")
    return ratios[0]


# ----------------------------------------------------------------------------
# Logs
# ----------------------------------------------------------------------------

def read_messages(path, what):
    messages = []
    for number, line in enumerate(read_text(path, what).splitlines(), 1):
        match = LOG_LINE.match(line)
        if match:
            messages.append(match.group(1).strip())
        elif not (number == 1 and LOG_TITLE.match(line)):
            raise DecksError(f"{what} {path} line {number}: cannot read '{line.strip()}'")
    return messages


def read_density_log(path):
    """Chip area, its source, die width and height, and the table: layer to (density, min, max) in percent."""
    messages = read_messages(path, "density log")
    if not any(message.startswith(DENSITY_DONE) for message in messages):
        raise DecksError(f"density log {path} lacks the deck's completion line '{DENSITY_DONE.strip()}'")

    chips = [match for match in map(CHIP_AREA.match, messages) if match]
    totals = [match for match in map(TOTAL_AREA.match, messages) if match]
    boxes = [match for match in map(WINDOW_BOX.match, messages) if match]
    if len(chips) != 1 or len(totals) != 1 or len(boxes) != 1:
        raise DecksError(f"density log {path} states the chip area {len(chips)}, the total area {len(totals)} "
                         f"and the window box {len(boxes)} times, not once each")
    left, bottom, right, top = (float(value) for value in boxes[0].groups())
    die = (right - left, top - bottom)
    area = float(totals[0].group(1))
    if area <= 0 or abs(area - float(chips[0].group(2))) > 0.01:
        raise DecksError(f"density log {path} total area {totals[0].group(1)} um2 disagrees with "
                         f"chip area {chips[0].group(2)} um2")

    table = {}
    for message in messages:
        if "Density %" not in message:
            continue
        row = DENSITY_ROW.match(message)
        limits = LIMITS.match(row.group(3)) if row else None
        if not (row and limits):
            raise DecksError(f"density log {path}: cannot read '{message}' as a density row")
        layer = row.group(1)
        if layer not in LAYERS or layer in table:
            raise DecksError(f"density log {path} gives layer {layer} "
                             f"{'twice' if layer in table else 'which the deck does not have'}")
        low, high, high_alone = (float(value) if value else None for value in limits.groups())
        table[layer] = (float(row.group(2)), low, high if high is not None else high_alone)

    missing = [layer for layer in LAYERS if layer not in table]
    if missing:
        raise DecksError(f"density log {path} table lacks {', '.join(missing)}")
    return area, chips[0].group(1), die, table


def read_antenna_log(path):
    messages = read_messages(path, "antenna log")
    if ANTENNA_DONE not in messages:
        raise DecksError(f"antenna log {path} lacks the deck's last step '{ANTENNA_DONE}'")


# ----------------------------------------------------------------------------
# Pending rows
# ----------------------------------------------------------------------------

def read_pending(path):
    """Rule to (line number, stated density or None) of every plan:density: row."""
    rows = {}
    for number, line in enumerate(read_text(path, "pending file").splitlines(), 1):
        text = line.strip()
        if not text.startswith(PENDING_PREFIX):
            continue
        key, *reason = text.split(None, 1)
        rule = key[len(PENDING_PREFIX):]
        if not reason:
            raise DecksError(f"pending file {path} line {number}: {key} gives no reason")
        if rule in rows:
            raise DecksError(f"pending file {path} line {number}: {key} is already on line {rows[rule][0]}")
        stated = None
        if rule in GLOBAL_RULES:
            layer = GLOBAL_RULES[rule][0]
            match = re.search(rf"\b{layer} (\d+\.\d+) %", reason[0])
            if not match:
                raise DecksError(f"pending file {path} line {number}: {key} states no figure "
                                 f"'{layer} NN.NN %' for the deck to hold it to")
            stated = float(match.group(1))
        rows[rule] = (number, stated)
    return rows


# ----------------------------------------------------------------------------
# Verdict
# ----------------------------------------------------------------------------

def undecided(rule, die, widths):
    """Why a window rule cannot be decided on this die, or None."""
    width = widths[WINDOW_RULES[rule][2]]
    # the deck keeps only windows lying wholly inside the die, so it checks none
    # on a die narrower or lower than one window and reports nothing
    if die[0] < width or die[1] < width:
        return f"the {width:g} um window exceeds the {die[0]:.2f} x {die[1]:.2f} um die"
    return None


def figure(rule, found, table, path):
    """The measured figure of a violated density rule, as text."""
    if rule in GLOBAL_RULES:
        layer, side = GLOBAL_RULES[rule]
        density, low, high = table[layer]
        return f"{layer} {density:.2f} % against {side} {low if side == 'min' else high:.2f} %"
    if rule in WINDOW_RULES:
        layer, side, _ = WINDOW_RULES[rule]
        ratios = [item_ratio(values, rule, number, path) for number, values in enumerate(found[rule], 1)]
        worst = min(ratios) if side == "min" else max(ratios)
        return f"{layer} {len(ratios)} windows, worst {worst:.2f} % against the {side}"
    return f"{len(found[rule])} metal plates short of slits"


def agree(found, table, path, log_path):
    """Each global rule violated in the report exactly where the log's table says so."""
    for rule, (layer, side) in GLOBAL_RULES.items():
        density, low, high = table[layer]
        limit = low if side == "min" else high
        if limit is None:
            raise DecksError(f"density log {log_path} gives no {side} for {layer}, which {rule} sets")
        reported = bool(found.get(rule))
        if reported:
            ratios = [item_ratio(values, rule, number, path) for number, values in enumerate(found[rule], 1)]
            if len(ratios) != 1 or abs(ratios[0] - density) > FIGURE_TOLERANCE:
                raise DecksError(f"density report {path} gives {rule} at {', '.join(map(str, ratios))} %, "
                                 f"density log {log_path} {layer} at {density:.2f} %")
        # at exactly the limit two decimals cannot tell, so the report decides
        if density == limit:
            continue
        beyond = density < limit if side == "min" else density > limit
        if beyond != reported:
            raise DecksError(f"density log {log_path} gives {layer} {density:.2f} % against {side} {limit:.2f} %, "
                             f"but density report {path} {'lists' if reported else 'does not list'} {rule}")


def check(density_report, density_log, antenna_report, antenna_log, pending_path, top, widths):
    """Figures of both decks; raises DecksError unless every rule not met is a pending row."""
    area, source, die, table = read_density_log(density_log)
    found = read_report(density_report, "density report", "density.drc", top)
    known_categories(found, DENSITY_RULES, "density report", density_report)
    missing = [rule for rule in SLIT_RULES if rule not in found]
    if missing:
        raise DecksError(f"density report {density_report} lacks {', '.join(missing)}, which every run declares")
    agree(found, table, density_report, density_log)

    read_antenna_log(antenna_log)
    antenna = read_report(antenna_report, "antenna report", "antenna.drc", top)
    known_categories(antenna, ANTENNA_RULES, "antenna report", antenna_report)
    missing = [rule for rule in ANTENNA_RULES if rule not in antenna]
    if missing:
        raise DecksError(f"antenna report {antenna_report} lacks {', '.join(missing)}, which every run declares")

    pending = read_pending(pending_path) if pending_path else {}

    unmet = []
    for rule in DENSITY_RULES:
        if found.get(rule):
            unmet.append((rule, "violated", figure(rule, found, table, density_report), rule in pending))
        elif rule in WINDOW_RULES and (reason := undecided(rule, die, widths)):
            unmet.append((rule, "not decided", reason, rule in pending))

    failures = [f"{rule} {state} ({text})" for rule, state, text, open_row in unmet if not open_row]
    listed = {rule for rule, _, _, _ in unmet}
    for rule, (number, stated) in sorted(pending.items(), key=lambda row: row[1][0]):
        if stated is not None and rule in listed:
            layer = GLOBAL_RULES[rule][0]
            measured = table[layer][0]
            if abs(measured - stated) > STATED_TOLERANCE:
                failures.append(f"pending row {PENDING_PREFIX}{rule} (line {number}) states {layer} {stated:.2f} %, "
                                f"the deck measured {measured:.2f} %")
        if rule not in DENSITY_RULES:
            failures.append(f"pending row {PENDING_PREFIX}{rule} (line {number}) names a rule the density deck "
                            f"does not have")
        elif rule not in listed:
            failures.append(f"pending row {PENDING_PREFIX}{rule} (line {number}) is stale: {rule} passed")
    antenna_violations = [(rule, len(items)) for rule, items in antenna.items() if items]
    failures += [f"antenna {rule} {count} violations" for rule, count in antenna_violations]
    if failures:
        raise DecksError("; ".join(failures))
    return area, source, table, unmet, antenna_violations


def summary(area, source, table, unmet, antenna_violations, top):
    lines = [f"density of {top} over {area:.2f} um2 ({source})",
             f"  {'layer':<10}  {'density %':>9}  {'min %':>6}  {'max %':>6}"]
    for layer in LAYERS:
        density, low, high = table[layer]
        low = f"{low:.2f}" if low is not None else "-"
        high = f"{high:.2f}" if high is not None else "-"
        lines.append(f"  {layer:<10}  {density:>9.2f}  {low:>6}  {high:>6}")

    if unmet:
        width = max(len(rule) for rule, _, _, _ in unmet)
        lines.append("rules not met")
        lines += [f"  {rule:<{width}}  {'open' if open_row else 'failed':<6}  {state:<11}  {text}"
                  for rule, state, text, open_row in unmet]
    antenna = sum(count for _, count in antenna_violations)
    lines.append(f"antenna violations  {antenna}")

    opened = sum(1 for _, _, _, open_row in unmet if open_row)
    if opened:
        lines.append(f"block decks passed, {opened} rule{'s' if opened > 1 else ''} open")
    else:
        lines.append("block decks passed")
    return "\n".join(lines)


# ----------------------------------------------------------------------------
# Running
# ----------------------------------------------------------------------------

def kit_root():
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise DecksError("PDK_ROOT is not set, so the kit's rule decks cannot be found")
    return Path(root) / KIT


def rule_deck(name):
    deck = kit_root() / RULE_DECKS / f"{name}.drc"
    if not deck.is_file():
        raise DecksError(f"rule deck {deck} is missing")
    return deck


def window_widths():
    """Density window widths in um, the kit's own values over its defaults as the deck merges them."""
    values = {}
    try:
        for path in RULE_VALUES:
            values.update(read_rule_values(kit_root() / path))
    except TechError as error:
        raise DecksError(str(error)) from None
    missing = [name for name in WINDOW_WIDTHS if values.get(name, 0) <= 0]
    if missing:
        raise DecksError(f"the kit's rule values give no positive {', '.join(missing)}")
    return {name: values[name] for name in WINDOW_WIDTHS}


def run_deck(name, gds, top, work, threads):
    """The kit's deck run with klayout -b; its report, log and seconds taken."""
    deck = rule_deck(name)
    report = work / f"{name}.lyrdb"
    log = work / f"{name}.log"
    output = work / f"{name}.out"
    # a report left by an earlier run must never be read as this run's
    for path in (report, log, output):
        path.unlink(missing_ok=True)

    command = ["klayout", "-b", "-r", str(deck),
               "-rd", f"input={gds}", "-rd", f"topcell={top}",
               "-rd", f"report={report}", "-rd", f"log={log}", "-rd", f"threads={threads}"]
    start = time.monotonic()
    with output.open("w") as stream:
        done = subprocess.run(command, cwd=work, stdout=stream, stderr=subprocess.STDOUT)
    seconds = time.monotonic() - start
    if done.returncode:
        lines = output.read_text(errors="replace").strip().splitlines()
        shown = [line for line in lines if "ERROR" in line][:1] or lines[-1:] or ["no output"]
        raise DecksError(f"klayout exited with {done.returncode} on {deck.name} ({output}): {shown[0].strip()}")
    return report, log, seconds


def main(arguments=None):
    parser = argparse.ArgumentParser(prog=PROGRAM, description="Run the kit's density and antenna decks on a "
                                     "filled block and fail on every violation not held open in the pending file.")
    parser.add_argument("gds", help="filled block layout, from flow/fill.py")
    parser.add_argument("--top", required=True, help="top cell of the block")
    parser.add_argument("--work", required=True, help="folder for the decks' reports and logs")
    parser.add_argument("--pending", help="pending file with plan:density: rows; without it every rule not met "
                        "fails")
    parser.add_argument("--threads", type=int, default=os.cpu_count() or 1, help="klayout worker threads")
    options = parser.parse_args(arguments)

    try:
        gds = Path(options.gds).resolve()
        if not gds.is_file():
            raise DecksError(f"layout {options.gds} is missing")
        if options.threads < 1:
            raise DecksError(f"--threads {options.threads} is not a positive count")
        if shutil.which("klayout") is None:
            raise DecksError("klayout is not on PATH")
        if options.pending:
            read_pending(options.pending)
        widths = window_widths()
        work = Path(options.work).resolve()
        work.mkdir(parents=True, exist_ok=True)
        density_report, density_log, density_seconds = run_deck("density", gds, options.top, work, options.threads)
        antenna_report, antenna_log, antenna_seconds = run_deck("antenna", gds, options.top, work, options.threads)
        figures = check(density_report, density_log, antenna_report, antenna_log, options.pending, options.top,
                        widths)
    except DecksError as error:
        print(f"block_decks: {error}", file=sys.stderr)
        return 1
    print(f"density deck {density_seconds:.1f} s, antenna deck {antenna_seconds:.1f} s")
    print(summary(*figures, options.top))
    return 0


if __name__ == "__main__":
    sys.exit(main())
