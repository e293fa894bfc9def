#!/usr/bin/env python3
"""Violations and slack of the routed test logic, from the flow's reports and OpenSTA."""

import argparse
import json
import math
import os
import re
import subprocess
import sys
import xml.etree.ElementTree as ElementTree
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
DESIGN = "rivdiv_test"
PLATFORM = "sky130hd"
CONFIG = ROOT / "flow" / "config.mk"
SDC = ROOT / "flow" / "constraint.sdc"
STA_SCRIPT = ROOT / "flow" / "sta.tcl"

# detailed route's DRC report, three lines for each violation
DRC_LINES = (
    re.compile(r"violation type: \S.*"),
    re.compile(r"\tsrcs:.*"),
    re.compile(r"\tbbox = \(.*\) - \(.*\) on Layer \S+"),
)
ANTENNA_LINE = re.compile(r"\[INFO ANT-\d+\] Found (\S+) (net|pin) violations\.")
SLACK_LINE = re.compile(r"worst slack (max|min) (\S+)")
ELECTRICAL = {
    "max_slew_violations": "finish__timing__drv__max_slew",
    "max_cap_violations": "finish__timing__drv__max_cap",
    "max_fanout_violations": "finish__timing__drv__max_fanout",
}


class FlowError(Exception):
    pass


def read_text(path):
    try:
        return Path(path).read_text()
    except OSError as error:
        raise FlowError(f"can't read {path}: {error.strerror}") from None


def read_metrics(path):
    try:
        return json.loads(read_text(path))
    except json.JSONDecodeError as error:
        raise FlowError(f"{path} is not JSON: {error}") from None


def count(value, what):
    """A count from a report: a whole number, never negative."""
    if isinstance(value, bool) or not isinstance(value, (int, str)):
        raise FlowError(f"{what}: {value!r} is not a count")
    if isinstance(value, str):
        if not re.fullmatch(r"\d+", value):
            raise FlowError(f"{what}: {value!r} is not a count")
        value = int(value)
    if value < 0:
        raise FlowError(f"{what}: {value} is not a count")
    return value


def drc_violations(report, metrics):
    """Violations left by detailed route. The report and the flow's metric must agree."""
    lines = report.splitlines()
    if len(lines) % 3:
        raise FlowError(f"DRC report has {len(lines)} lines, not three for each violation")
    for number, line in enumerate(lines):
        if not DRC_LINES[number % 3].fullmatch(line):
            raise FlowError(f"DRC report line {number + 1} not understood: {line!r}")
    found = len(lines) // 3
    if "detailedroute__route__drc_errors" not in metrics:
        raise FlowError("detailed route's metrics have no DRC count")
    metric = count(metrics["detailedroute__route__drc_errors"], "detailed route DRC count")
    if metric != found:
        raise FlowError(f"DRC report lists {found} violations, the flow's metric {metric}")
    return found


def antenna_violations(log, metrics):
    """Nets that break the antenna rule in detailed route's last check. Its log and metrics must agree."""
    nets = pins = None
    for line in log.splitlines():
        match = ANTENNA_LINE.search(line)
        if match:
            value = count(match.group(1), "antenna check")
            if match.group(2) == "net":
                nets = value
            else:
                pins = value
        elif "ANT-" in line and "Found" in line:
            raise FlowError(f"antenna check line not understood: {line!r}")
    if nets is None or pins is None:
        raise FlowError("detailed route's log has no antenna net or pin count")
    for what, value in (("nets", nets), ("pins", pins)):
        key = f"detailedroute__antenna__violating__{what}"
        if key not in metrics:
            raise FlowError(f"detailed route's metrics have no {key}")
        if count(metrics[key], key) != value:
            raise FlowError(f"antenna check: log gives {value} {what}, metrics {metrics[key]}")
    return nets


def klayout_drc_violations(database):
    """Items in the report database of the flow's KLayout DRC, run on the final GDS."""
    try:
        root = ElementTree.fromstring(database)
    except ElementTree.ParseError as error:
        raise FlowError(f"KLayout DRC report is not a complete database: {error}") from None
    items = root.find("items")
    if root.tag != "report-database" or items is None:
        raise FlowError("KLayout DRC report has no item list")
    if root.findtext("top-cell") != DESIGN:
        raise FlowError(f"KLayout DRC report is of {root.findtext('top-cell')!r}, not {DESIGN}")
    return len(items.findall("item"))


def electrical_violations(metrics):
    """Slew, capacitance and fanout violations in the flow's final report."""
    found = {}
    for name, key in ELECTRICAL.items():
        if key not in metrics:
            raise FlowError(f"final report has no {key}")
        found[name] = count(metrics[key], key)
    return found


def slack(log):
    """Worst setup and hold slack in one OpenSTA log, in ns."""
    found = {}
    for line in log.splitlines():
        if line.startswith(("Warning", "Error")):
            raise FlowError(f"OpenSTA: {line}")
        match = SLACK_LINE.fullmatch(line.strip())
        if match:
            try:
                value = float(match.group(2))
            except ValueError:
                raise FlowError(f"OpenSTA slack not a number: {line!r}") from None
            if not math.isfinite(value):
                raise FlowError(f"OpenSTA found no path: {line!r}")
            found[match.group(1)] = value
    if set(found) != {"max", "min"}:
        raise FlowError("OpenSTA log lacks its setup or hold slack")
    return found["max"], found["min"]


def worst(by_corner):
    """The lowest slack over the corners."""
    if not by_corner:
        raise FlowError("no corner")
    return min(by_corner.values())


def flow_corners():
    """The corners and their Liberty, as the flow reads them from its configuration."""
    flow_home = os.environ.get("FLOW_HOME")
    if not flow_home or not Path(flow_home, "Makefile").is_file():
        raise FlowError("FLOW_HOME must name OpenROAD-flow-scripts' flow folder")
    env = {k: v for k, v in os.environ.items() if k not in ("MAKEFLAGS", "MFLAGS", "MAKELEVEL")}

    def ask(*names):
        command = ["make", "-s", "-f", f"{flow_home}/Makefile", f"DESIGN_CONFIG={CONFIG}"]
        command += [f"print-{name}" for name in names]
        try:
            result = subprocess.run(command, cwd=ROOT, env=env, capture_output=True, text=True)
        except OSError as error:
            raise FlowError(f"can't run make: {error.strerror}") from None
        if result.returncode:
            raise FlowError(f"the flow's Makefile failed: {result.stderr.strip()}")
        values = dict(line.split(": ", 1) for line in result.stdout.splitlines() if ": " in line)
        return [values.get(name, "").split() for name in names]

    corners = ask("CORNERS")[0]
    if not corners:
        raise FlowError("the flow has no CORNERS")
    libraries = ask(*[f"{corner.upper()}_LIB_FILES" for corner in corners])
    for corner, files in zip(corners, libraries):
        if len(files) != 1:
            raise FlowError(f"corner {corner} has {len(files)} Liberty files, not one")
    return {corner: files[0] for corner, files in zip(corners, libraries)}


def run_sta(sta, corner, liberty, results, logs):
    logs.mkdir(parents=True, exist_ok=True)
    log = logs / f"{corner}.log"
    env = dict(os.environ, FLOW_STA_LIBERTY=str(liberty), FLOW_STA_RESULTS=str(results),
               FLOW_STA_SDC=str(SDC))
    with open(log, "w") as output:
        try:
            result = subprocess.run([sta, "-no_init", "-exit", str(STA_SCRIPT)], env=env,
                                    stdout=output, stderr=subprocess.STDOUT)
        except OSError as error:
            raise FlowError(f"can't run OpenSTA ({sta}): {error.strerror}") from None
    if result.returncode:
        raise FlowError(f"OpenSTA failed at corner {corner}, see {log}")
    return read_text(log)


def figures(work, corners, sta="sta"):
    base = Path(work)
    results = base / "results" / PLATFORM / DESIGN / "base"
    reports = base / "reports" / PLATFORM / DESIGN / "base"
    logs = base / "logs" / PLATFORM / DESIGN / "base"
    for name in ("6_final.v", "6_final.spef"):
        if not (results / name).is_file():
            raise FlowError(f"the flow left no {results / name}")

    # The antenna report must be there, but it lists violating nets only, so the
    # count comes from detailed route's log.
    read_text(reports / "drt_antennas.log")
    route_metrics = read_metrics(logs / "5_2_route.json")
    found = {}
    found["drc_violations"] = drc_violations(read_text(reports / "5_route_drc.rpt"), route_metrics)
    found["antenna_violations"] = antenna_violations(read_text(logs / "5_2_route.log"),
                                                     route_metrics)
    found["klayout_drc_violations"] = klayout_drc_violations(read_text(reports / "6_drc.lyrdb"))
    found.update(electrical_violations(read_metrics(logs / "6_report.json")))
    found["violations"] = sum(found.values())

    setup, hold = {}, {}
    for corner, liberty in corners.items():
        if not Path(liberty).is_file():
            raise FlowError(f"no Liberty file {liberty} for corner {corner}")
        setup[corner], hold[corner] = slack(run_sta(sta, corner, liberty, results, base / "sta"))
    for corner in corners:
        found[f"setup_slack_{corner}_ns"] = setup[corner]
        found[f"hold_slack_{corner}_ns"] = hold[corner]
    found["setup_slack_ns"] = worst(setup)
    found["hold_slack_ns"] = worst(hold)
    return found


def parse_corner(text):
    name, sep, path = text.partition("=")
    if not sep or not name or not path:
        raise argparse.ArgumentTypeError(f"{text!r} is not CORNER=LIBERTY")
    return name, path


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--work", default=str(ROOT / "build" / "flow"),
                        help="the flow's WORK_HOME (default build/flow)")
    parser.add_argument("--corner", type=parse_corner, action="append",
                        help="CORNER=LIBERTY, in place of the flow's own corners")
    parser.add_argument("--sta", default="sta", help="OpenSTA command")
    args = parser.parse_args(argv)
    try:
        corners = dict(args.corner) if args.corner else flow_corners()
        found = figures(args.work, corners, args.sta)
    except FlowError as error:
        print(f"flow_figures: {error}", file=sys.stderr)
        return 1
    for name, value in found.items():
        print(f"{name} = {value:.4f}" if isinstance(value, float) else f"{name} = {value}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
