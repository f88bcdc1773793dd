#!/usr/bin/env python3
# ==============================================================================
# flow_bench.py    Slack and violations from the stock flow's reports
# ==============================================================================

import argparse
import math
import re
import sys
import xml.etree.ElementTree as ElementTree
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]

DESCRIPTION = """\
Print the control logic's flow figures from the reports of flow/run.sh.

The worst setup and hold slack are the least over the slow and fast corners,
read from the slack report that the flow writes after extraction, with the
5% derate of the constraints in force. The violations are the detailed
router's final count, the antenna violations after routing and the items of
the kit's KLayout deck on the final GDS, less the global density rules. The
script prints "name = number" lines, or prints nothing and exits with
status 1 when a report is missing, unreadable, incomplete or older than the
RTL and flow files."""

PLATFORM   = "ihp-sg13g2"
DESIGN     = "pump_ctrl"
CORNERS    = ("slow", "fast")
CHECKS     = ("setup", "hold")
SOURCES    = ("rtl/pump_ctrl.sv", "flow/config.mk", "flow/pump_ctrl.sdc", "flow/report.tcl",
              "flow/tracks.tcl", "flow/fastroute.tcl", "flow/run.sh")
SLACK_LIMIT = 1e6


class FlowError(Exception):
    """A report that cannot give the figures."""


def read_text(path):
    try:
        return Path(path).read_text()
    except OSError as error:
        raise FlowError(f"cannot read {path}: {error.strerror}") from None


# ------------------------------------------------------------------------------
# Slack
# ------------------------------------------------------------------------------

def read_slack(path):
    """Slack by corner and check, from lines of corner, check and ns."""
    slack = {}
    for number, line in enumerate(read_text(path).splitlines(), 1):
        words = line.split()
        if not words:
            continue
        if len(words) != 3 or words[0] not in CORNERS or words[1] not in CHECKS:
            raise FlowError(f"{path}:{number}: not a corner, check and slack")
        try:
            value = float(words[2])
        except ValueError:
            raise FlowError(f"{path}:{number}: not a number") from None
        if not math.isfinite(value) or abs(value) > SLACK_LIMIT:
            raise FlowError(f"{path}:{number}: no constrained path")
        if (words[0], words[1]) in slack:
            raise FlowError(f"{path}:{number}: {words[0]} {words[1]} given twice")
        slack[words[0], words[1]] = value

    missing = [f"{corner} {check}" for corner in CORNERS for check in CHECKS
               if (corner, check) not in slack]
    if missing:
        raise FlowError(f"{path} has no slack for {', '.join(missing)}")
    return slack


def worst_slack(slack, check):
    return min(slack[corner, check] for corner in CORNERS)


# ------------------------------------------------------------------------------
# Violations
# ------------------------------------------------------------------------------

def last_count(text, pattern, path):
    found = re.findall(pattern, text)
    if not found:
        raise FlowError(f"{path} has no line matching {pattern!r}")
    return int(found[-1])


def route_violations(log_path, report_path):
    """The detailed router's final count, which its report must agree with."""
    log = read_text(log_path)
    count = last_count(log, r"Number of violations = (\d+)\.", log_path)
    entries = len(re.findall(r"^\s*violation type:", read_text(report_path), re.MULTILINE))
    if entries != count:
        raise FlowError(f"{report_path} lists {entries} violations, the router counted {count}")
    return count


def antenna_violations(log_path):
    log = read_text(log_path)
    nets = last_count(log, r"Found (\d+) net violations\.", log_path)
    pins = last_count(log, r"Found (\d+) pin violations\.", log_path)
    return nets + pins


def drc_violations(path):
    """KLayout items, less those of global density rules.

    Density and fill coverage are judged over the whole chip once it is
    filled, so on a small block the deck flags them whatever is drawn.
    """
    try:
        database = ElementTree.fromstring(read_text(path))
    except ElementTree.ParseError as error:
        raise FlowError(f"{path} is not a report database: {error}") from None
    categories = database.find("categories")
    items = database.find("items")
    if categories is None or items is None:
        raise FlowError(f"{path} has no categories or items")

    density = set()
    for category in categories.iter("category"):
        name = (category.findtext("name") or "").strip("'")
        description = (category.findtext("description") or "").lower()
        if "density" in description or "coverage" in description:
            density.add(name)

    counted, skipped = 0, 0
    for item in items.findall("item"):
        name = (item.findtext("category") or "").strip("'")
        if name in density:
            skipped += 1
        else:
            counted += 1
    return counted, skipped


# ------------------------------------------------------------------------------
# Main
# ------------------------------------------------------------------------------

def check_fresh(report, sources):
    """The flow must have run after every file that it reads was changed."""
    newest = max(Path(source).stat().st_mtime for source in sources)
    if Path(report).stat().st_mtime < newest:
        raise FlowError(f"{report} is older than the RTL or flow files, run flow/run.sh")


def figures(flow_dir, sources=None):
    reports = Path(flow_dir) / "reports" / PLATFORM / DESIGN / "base"
    logs = Path(flow_dir) / "logs" / PLATFORM / DESIGN / "base"
    slack_path = reports / "6_corner_slack.rpt"

    slack = read_slack(slack_path)
    if sources:
        check_fresh(slack_path, sources)
    route = route_violations(logs / "5_2_route.log", reports / "5_route_drc.rpt")
    antenna = antenna_violations(logs / "5_2_route.log")
    drc, density = drc_violations(reports / "6_drc.lyrdb")

    values = {
        "setup_slack_ns": worst_slack(slack, "setup"),
        "hold_slack_ns":  worst_slack(slack, "hold"),
        "violations":     route + antenna + drc,
    }
    for corner in CORNERS:
        for check in CHECKS:
            values[f"{check}_slack_{corner}_ns"] = slack[corner, check]
    return values, density


def main(argv=None):
    parser = argparse.ArgumentParser(description=DESCRIPTION,
                                     formatter_class=argparse.RawDescriptionHelpFormatter)
    parser.add_argument("--flow", default="build/flow", help="the flow's work folder")
    parser.add_argument("--no-fresh", action="store_true",
                        help="skip the check that the reports are newer than the sources")
    args = parser.parse_args(argv)

    sources = None if args.no_fresh else [ROOT / source for source in SOURCES]
    try:
        values, density = figures(args.flow, sources)
    except FlowError as error:
        print(f"flow_bench: {error}", file=sys.stderr)
        return 1

    for name, value in values.items():
        print(f"{name} = {value:.4f}" if isinstance(value, float) else f"{name} = {value}")
    print(f"flow_bench: {density} global density items left out", file=sys.stderr)
    return 0


if __name__ == "__main__":
    sys.exit(main())
