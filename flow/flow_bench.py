#!/usr/bin/env python3
"""Figures of the sequencer after the stock flow: worst slack at the slow and fast corners, and the violations left."""

import argparse
import json
import math
import os
import re
import subprocess
import sys
import xml.etree.ElementTree as ElementTree
from pathlib import Path

SLACK = re.compile(r"^\s*(-?\d+(?:\.\d+)?)\s+slack \((?:MET|VIOLATED)\)\s*$")
LIBERTY = re.compile(r"^export (SLOW|FAST)_LIB_FILES = \$\(SEQUENCER_LIB_DIR\)/(\S+\.lib)\s*$", re.M)
ROUTE_KEY = "detailedroute__route__drc_errors"


class FlowError(Exception):
    pass


def read(path):
    try:
        return Path(path).read_text()
    except (OSError, UnicodeDecodeError) as error:
        raise FlowError(f"cannot read {path}: {error}")


def worst_slacks(text, source="report"):
    """Worst setup and hold slack in ns, from OpenSTA's report_checks of max and min paths."""
    worst = {}
    for block in re.split(r"^Startpoint:", text, flags=re.M)[1:]:
        kind = re.findall(r"^Path Type: (max|min)\s*$", block, re.M)
        slacks = [float(match.group(1)) for match in map(SLACK.match, block.splitlines()) if match]
        if len(kind) != 1 or len(slacks) != 1:
            raise FlowError(f"{source}: a path without exactly one type and one slack")
        worst[kind[0]] = min(worst.get(kind[0], math.inf), slacks[0])
    for kind, check in (("max", "setup"), ("min", "hold")):
        if kind not in worst:
            raise FlowError(f"{source}: no {check} path")
    return worst["max"], worst["min"]


def worst_slack(text, source="report"):
    """The worse of setup and hold, the figure of a corner."""
    return min(worst_slacks(text, source))


def route_violations(text, source="metrics"):
    """Violations left by the detailed router, from the flow's metrics of the route step."""
    try:
        count = json.loads(text)[ROUTE_KEY]
    except (ValueError, KeyError, TypeError):
        raise FlowError(f"{source}: no {ROUTE_KEY}")
    if type(count) is not int or count < 0:
        raise FlowError(f"{source}: {ROUTE_KEY} is {count!r}, not a count")
    return count


def drc_violations(text, source="DRC report"):
    """Items in KLayout's report database of the final GDS, which lists every rule it ran."""
    try:
        root = ElementTree.fromstring(text)
    except ElementTree.ParseError as error:
        raise FlowError(f"{source}: {error}")
    rules = root.findall("categories/category")
    items = root.find("items")
    if root.tag != "report-database" or not rules or items is None:
        raise FlowError(f"{source}: not a DRC report with its rules and items")
    return len(items.findall("item"))


def corner_slack(corner, liberty, results, report):
    """Worse of setup and hold at one corner, timed by OpenSTA with that corner alone loaded."""
    report.parent.mkdir(parents=True, exist_ok=True)
    report.unlink(missing_ok=True)
    environment = dict(os.environ, LIBERTY=str(liberty), NETLIST=str(results / "6_final.v"),
                       SPEF=str(results / "6_final.spef"), SDC="flow/constraint.sdc", REPORT=str(report))
    run = subprocess.run([os.environ.get("STA", "sta"), "-no_init", "-no_splash", "-exit", "flow/flow_sta.tcl"],
                         env=environment, capture_output=True, text=True)
    if run.returncode != 0:
        lines = (run.stdout + run.stderr).strip().splitlines() or ["no output"]
        raise FlowError(f"OpenSTA at the {corner} corner: {lines[-1]}")
    return worst_slack(read(report), report)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--flow-dir", default="build/flow", help="the flow's work folder")
    parser.add_argument("--config", default="flow/config.mk", help="the flow's configuration, for its corners")
    args = parser.parse_args(argv)
    flow = Path(args.flow_dir)
    library = Path(os.environ.get("PDK_ROOT", "/opt/pdk"), "sky130A/libs.ref/sky130_fd_sc_hd/lib")

    # Every figure is found before any is printed, so that a failure prints none
    try:
        corners = dict(LIBERTY.findall(read(args.config)))
        if set(corners) != {"SLOW", "FAST"}:
            raise FlowError(f"{args.config}: no SLOW_LIB_FILES and FAST_LIB_FILES in the kit's folder")
        violations = route_violations(read(flow / "logs/5_2_route.json"), "route metrics")
        violations += drc_violations(read(flow / "reports/6_drc.lyrdb"), "DRC report")
        slacks = {corner: corner_slack(corner, library / corners[corner.upper()], flow / "results",
                                       flow / "sta" / f"{corner}.rpt") for corner in ("slow", "fast")}
    except FlowError as error:
        print(f"flow_bench: error: {error}", file=sys.stderr)
        return 1

    print(f"violations = {violations}")
    for corner, slack in slacks.items():
        print(f"slack_{corner}_ns = {slack:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
