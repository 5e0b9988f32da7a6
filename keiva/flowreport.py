# ----------------------------------------------------------------------------
# flowreport.py -- DRC and timing figures of the sequencer's flow
# ----------------------------------------------------------------------------

import math
import re
import sys
import xml.etree.ElementTree as ElementTree
from pathlib import Path

DESIGN    = "keiva_selftest"
STAGE_DIR = Path("ihp-sg13g2") / DESIGN / "base"
CORNERS   = ("slow", "fast")

ROUTE_REPORT = Path("reports") / STAGE_DIR / "5_route_drc.rpt"
ROUTE_LOG    = Path("logs") / STAGE_DIR / "5_2_route.log"
FINAL_GDS    = Path("results") / STAGE_DIR / "6_final.gds"
KLAYOUT_DB   = Path("drc") / f"6_final_{DESIGN}_full.lyrdb"

ROUTE_FIELDS = (
    re.compile(r"\s*violation type: (\S.*)$"),
    re.compile(r"\s*srcs:"),
    re.compile(r"\s*bbox = \(\s*-?[\d.]+,\s*-?[\d.]+\s*\) - \(\s*-?[\d.]+,\s*-?[\d.]+\s*\) on Layer \S+$"),
)
ROUTE_TOTAL  = re.compile(r"\[INFO DRT-0199\]\s+Number of violations = (\d+)\.")
TIMING_LINE  = re.compile(r"(\w+) = (\S+)$")
TIMING_KEYS  = ("corner", "endpoints", "setup_slack_ns", "hold_slack_ns", "status")


class FlowError(Exception):
    """A report of the flow that is missing, incomplete or cannot be read."""


def read_text(path):
    path = Path(path)
    try:
        return path.read_text()
    except FileNotFoundError:
        raise FlowError(f"{path}: no such file") from None
    except UnicodeDecodeError:
        raise FlowError(f"{path}: not a text file") from None
    except OSError as error:
        raise FlowError(f"{path}: cannot be read ({error.strerror})") from None


# ----------------------------------------------------------------------------
# Detailed route
# ----------------------------------------------------------------------------

def route_violations(report, log):
    """Violations left by the detailed router, by rule.

    The report holds three lines for each violation and is empty when the route
    is clean, so the count is held to the router's own last total in its log.
    """
    counts = {}
    lines = [line for line in read_text(report).splitlines() if line.strip()]
    if len(lines) % 3:
        raise FlowError(f"{report}: {len(lines)} lines, not whole violations of three")
    for start in range(0, len(lines), 3):
        for offset, pattern in enumerate(ROUTE_FIELDS):
            match = pattern.match(lines[start + offset])
            if not match:
                raise FlowError(f"{report}: line {start + offset + 1} is garbled: "
                                f"{lines[start + offset].strip()!r}")
            if offset == 0:
                rule = match.group(1).strip()
                counts[rule] = counts.get(rule, 0) + 1

    totals = ROUTE_TOTAL.findall(read_text(log))
    if not totals:
        raise FlowError(f"{log}: no final violation count, so the route did not finish")
    if int(totals[-1]) != sum(counts.values()):
        raise FlowError(f"{report}: {sum(counts.values())} violations, "
                        f"but the router's log ends at {totals[-1]}")
    return counts


# ----------------------------------------------------------------------------
# KLayout DRC
# ----------------------------------------------------------------------------

def klayout_violations(database, top=DESIGN):
    """Markers of the kit's KLayout deck, by rule."""
    try:
        root = ElementTree.fromstring(read_text(database))
    except ElementTree.ParseError as error:
        raise FlowError(f"{database}: not a marker database ({error})") from None
    if root.tag != "report-database":
        raise FlowError(f"{database}: not a marker database (root {root.tag!r})")

    cell = root.findtext("top-cell")
    if cell != top:
        raise FlowError(f"{database}: top cell {cell!r}, not {top}")
    rules = root.findall(".//categories/category/name")
    if not rules:
        raise FlowError(f"{database}: no rule was run")
    items = root.find("items")
    if items is None:
        raise FlowError(f"{database}: no items section")

    counts = {}
    for item in items.findall("item"):
        rule = (item.findtext("category") or "").strip().strip("'")
        if not rule:
            raise FlowError(f"{database}: a marker names no rule")
        multiplicity = (item.findtext("multiplicity") or "1").strip()
        if not multiplicity.isdigit() or int(multiplicity) == 0:
            raise FlowError(f"{database}: marker of {rule} has multiplicity {multiplicity!r}")
        counts[rule] = counts.get(rule, 0) + int(multiplicity)
    return counts


# ----------------------------------------------------------------------------
# Timing
# ----------------------------------------------------------------------------

def timing_summary(report, corner):
    """Worst setup and hold slack (ns) of one corner's timing report."""
    values = {}
    for number, line in enumerate(read_text(report).splitlines(), 1):
        if not line.strip():
            continue
        match = TIMING_LINE.fullmatch(line.strip())
        if not match or match.group(1) not in TIMING_KEYS:
            raise FlowError(f"{report}: line {number} is garbled: {line.strip()!r}")
        if match.group(1) in values:
            raise FlowError(f"{report}: line {number} repeats {match.group(1)}")
        values[match.group(1)] = match.group(2)

    missing = [key for key in TIMING_KEYS if key not in values]
    if missing:
        raise FlowError(f"{report}: no {', '.join(missing)}")
    if values["status"] != "complete":
        raise FlowError(f"{report}: status {values['status']}")
    if values["corner"] != corner:
        raise FlowError(f"{report}: corner {values['corner']}, not {corner}")
    if not values["endpoints"].isdigit() or int(values["endpoints"]) == 0:
        raise FlowError(f"{report}: no timed endpoint")

    slacks = {}
    for key in ("setup_slack_ns", "hold_slack_ns"):
        try:
            slacks[key] = float(values[key])
        except ValueError:
            raise FlowError(f"{report}: {key} {values[key]!r} is not a number") from None
        if not math.isfinite(slacks[key]):
            raise FlowError(f"{report}: {key} is {values[key]}, so no path was timed")
    return slacks


def worst_slacks(summaries):
    """Least setup and hold slack over corners, with the corner of each."""
    worst = {}
    for key in ("setup_slack_ns", "hold_slack_ns"):
        corner = min(summaries, key=lambda name: summaries[name][key])
        worst[key] = (summaries[corner][key], corner)
    return worst


# ----------------------------------------------------------------------------
# Whole run
# ----------------------------------------------------------------------------

def figures(work):
    work = Path(work)
    gds = work / FINAL_GDS
    if not gds.is_file() or gds.stat().st_size == 0:
        raise FlowError(f"{gds}: no final layout, so the flow did not finish")

    route = route_violations(work / ROUTE_REPORT, work / ROUTE_LOG)
    klayout = klayout_violations(work / KLAYOUT_DB)
    summaries = {corner: timing_summary(work / "timing" / f"{corner}.rpt", corner)
                 for corner in CORNERS}
    worst = worst_slacks(summaries)

    notes = [f"route {sum(route.values())} markers, KLayout {sum(klayout.values())} markers"]
    for rule, count in sorted({**route, **klayout}.items()):
        notes.append(f"  {rule}: {count}")
    for key, (value, corner) in worst.items():
        notes.append(f"{key.removesuffix('_ns').replace('_', ' ')} at {corner}: {value:.4f} ns")

    result = {
        "violations":     sum(route.values()) + sum(klayout.values()),
        "setup_slack_ns": worst["setup_slack_ns"][0],
        "hold_slack_ns":  worst["hold_slack_ns"][0],
    }
    return result, notes


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    if len(argv) != 1:
        print("usage: python3 -m keiva.flowreport RUN_FOLDER", file=sys.stderr)
        return 2
    try:
        result, notes = figures(argv[0])
    except FlowError as error:
        print(f"flowreport: {error}", file=sys.stderr)
        return 1
    for line in notes:
        print(f"# {line}")
    print(f"violations = {result['violations']}")
    print(f"setup_slack_ns = {result['setup_slack_ns']:.4f}")
    print(f"hold_slack_ns = {result['hold_slack_ns']:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
