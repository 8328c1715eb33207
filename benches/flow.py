#!/usr/bin/env python3

import json
import math
import os
import re
import subprocess
import sys
import time
import xml.etree.ElementTree as ElementTree
from dataclasses import dataclass
from decimal import ROUND_FLOOR, Decimal
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
WORK = ROOT / "build" / "flow"
RESULTS = WORK / "results" / "sky130hd" / "sequencer" / "base"
REPORTS = WORK / "reports" / "sky130hd" / "sequencer" / "base"
LOGS = WORK / "logs" / "sky130hd" / "sequencer" / "base"

SECTIONS = ("max derated", "min derated", "design rules", "max underated", "min underated")

# Violation counts of the flow's own stage metrics. Setup and hold counts are left out because the slack
# figures judge them.
PLACEMENT_METRICS = ("3_5_place_dp.json", ["detailedplace__design__violations"])
RULE_METRICS = ("6_report.json", ["finish__timing__drv__max_slew", "finish__timing__drv__max_cap",
                                  "finish__timing__drv__max_fanout"])

NUMBER = r"(-?\d+(?:\.\d+)?(?:[eE][-+]?\d+)?)"
DERATE_PLACES = 5


class FlowError(Exception):
    pass


@dataclass
class CornerTiming:
    setup_slack_ns: float
    hold_slack_ns: float
    late_derate_pct: float
    early_derate_pct: float
    rule_violations: int


# FLOW LOG

def flow_corners(log):
    """Liberty files of each corner, from the read_liberty commands that the flow logs."""
    corners = {}
    for name, path in re.findall(r"^read_liberty -corner (\S+) (\S+)\s*$", log, re.M):
        corners.setdefault(name, []).append(path)
    if len(corners) < 2:
        raise FlowError(f"the flow log names {len(corners)} Liberty corner(s), two or more expected")
    return corners


def last_count(log, pattern, what):
    counts = re.findall(pattern, log, re.M)
    if not counts:
        raise FlowError(f"no {what} in the routing log")
    return int(counts[-1])


def route_drc(report, log):
    """Routing DRC count: entries of the detailed router's report, or its last logged total if larger."""
    entries = len(re.findall(r"^violation type:", report, re.M))
    logged = last_count(log, r"\[INFO DRT-0199\]\s+Number of violations = (\d+)\.", "routing violation total")
    return max(entries, logged)


def antenna_violations(log):
    """Pins that break the antenna rule in the last check after detailed routing."""
    return last_count(log, r"\[INFO ANT-0001\] Found (\d+) pin violations\.", "antenna check")


def layout_drc(text):
    """Markers in KLayout's report database of the final GDS."""
    try:
        root = ElementTree.fromstring(text)
    except ElementTree.ParseError as error:
        raise FlowError(f"the KLayout DRC report is not XML: {error}") from None
    items = root.find("items")
    if root.tag != "report-database" or items is None:
        raise FlowError("the KLayout DRC report has no list of markers")
    total = 0
    for item in items.findall("item"):
        count = item.findtext("multiplicity", "1").strip()
        if not count.isdigit():
            raise FlowError(f"a KLayout DRC marker has multiplicity {count!r}")
        total += int(count)
    return total


def metric_violations(text, keys, name):
    try:
        metrics = json.loads(text)
    except json.JSONDecodeError as error:
        raise FlowError(f"{name} is not JSON: {error}") from None
    total = 0
    for key in keys:
        value = metrics.get(key)
        if not isinstance(value, int) or isinstance(value, bool) or value < 0:
            raise FlowError(f"{name} has no count {key}")
        total += value
    return total


# TIMING REPORT

def sections(report):
    parts = re.split(r"^==== (.+?)\s*$", report, flags=re.M)
    found = dict(zip(parts[1::2], parts[2::2]))
    missing = [name for name in SECTIONS if name not in found]
    if missing:
        raise FlowError(f"the timing report lacks {', '.join(missing)}")
    return found


def single(text, pattern, what):
    values = re.findall(pattern, text, re.M)
    if len(values) != 1:
        raise FlowError(f"{len(values)} {what} lines in a path report, one expected")
    return float(values[0])


def slack(path):
    return single(path, rf"^\s*{NUMBER}\s+slack \((?:MET|VIOLATED)\)\s*$", "slack")


def arrival(path):
    """The data arrival time, which a full path report gives once in the path and once negated in the sum."""
    values = [float(value) for value in re.findall(rf"^\s*{NUMBER}\s+data arrival time\s*$", path, re.M)]
    if len(values) != 2 or values[1] != -values[0]:
        raise FlowError(f"data arrival lines {values} in a path report, a time and its negation expected")
    return values[0]


def ends(path):
    found = re.findall(r"^(Startpoint|Endpoint): (\S+)", path, re.M)
    if len(found) != 2:
        raise FlowError("a path report lacks its startpoint or endpoint")
    return found


def derate_pct(derated, underated, sign):
    """Derate in percent from the arrival times of one path with and without it (sign +1 late, -1 early)."""
    if ends(derated) != ends(underated):
        raise FlowError("the path without derate is not the worst path with it")
    plain = arrival(underated)
    if plain <= 0:
        raise FlowError(f"arrival time {plain} ns cannot give a derate")
    return sign * (arrival(derated) / plain - 1) * 100


def rule_violations(text):
    return len(re.findall(r"\(VIOLATED\)\s*$", text, re.M))


def corner_timing(report):
    part = sections(report)
    return CornerTiming(
        setup_slack_ns=slack(part["max derated"]),
        hold_slack_ns=slack(part["min derated"]),
        late_derate_pct=derate_pct(part["max derated"], part["max underated"], 1),
        early_derate_pct=derate_pct(part["min derated"], part["min underated"], -1),
        rule_violations=rule_violations(part["design rules"]),
    )


def applied_derate(timing):
    """The derate in force, the smaller of the early and the late one."""
    return min(timing.late_derate_pct, timing.early_derate_pct)


def rounded_down(value, places):
    """A figure cut, never rounded up, to its printed places, so that 4.99999 can't print as 5."""
    if not math.isfinite(value):
        raise FlowError(f"{value} is not a figure")
    return str(Decimal(repr(value)).quantize(Decimal(1).scaleb(-places), rounding=ROUND_FLOOR))


def worst(timings):
    if not timings:
        raise FlowError("no corner was timed")
    return CornerTiming(
        setup_slack_ns=min(each.setup_slack_ns for each in timings),
        hold_slack_ns=min(each.hold_slack_ns for each in timings),
        late_derate_pct=min(each.late_derate_pct for each in timings),
        early_derate_pct=min(each.early_derate_pct for each in timings),
        rule_violations=max(each.rule_violations for each in timings),
    )


# RUN

def read(path):
    try:
        return path.read_text()
    except OSError as error:
        raise FlowError(f"cannot read {path}: {error}") from None


def run_flow():
    WORK.mkdir(parents=True, exist_ok=True)
    for old in WORK.glob("timing_*.rpt"):
        old.unlink()
    log = WORK / "run.log"
    with open(log, "w") as output:
        try:
            done = subprocess.run([str(ROOT / "flow" / "run.sh")], cwd=ROOT, stdout=output,
                                  stderr=subprocess.STDOUT)
        except OSError as error:
            raise FlowError(f"cannot start the flow: {error}") from None
    if done.returncode:
        tail = "".join(read(log).splitlines(keepends=True)[-30:])
        raise FlowError(f"the flow stopped with code {done.returncode}; the end of {log}:\n{tail}")


def stage_violations(name, keys):
    return metric_violations(read(LOGS / name), keys, name)


# Both corners are timed on the one SPEF that the flow extracts with the platform's single, nominal set of RC
# rules, so the wire delays are the same at the slow and the fast corner.
def time_corner(name, liberty):
    environment = dict(os.environ, LIBERTY=" ".join(liberty), NETLIST=str(RESULTS / "6_final.v"),
                       SPEF=str(RESULTS / "6_final.spef"), SDC=str(RESULTS / "6_final.sdc"))
    report = WORK / f"timing_{name}.rpt"
    with open(report, "w") as output:
        try:
            done = subprocess.run(["sta", "-no_splash", "-exit", str(ROOT / "flow" / "corner_timing.tcl")],
                                  env=environment, stdout=output, stderr=subprocess.STDOUT)
        except OSError as error:
            raise FlowError(f"cannot start OpenSTA: {error}") from None
    if done.returncode:
        raise FlowError(f"timing at the {name} corner stopped with code {done.returncode}, see {report}")
    return corner_timing(read(report))


def main():
    start = time.monotonic()
    run_flow()
    minutes = (time.monotonic() - start) / 60

    timings = {}
    for name, liberty in flow_corners(read(LOGS / "6_report.log")).items():
        timings[name] = time_corner(name, liberty)
        print(f"setup_slack_{name}_ns = {timings[name].setup_slack_ns:.4f}")
        print(f"hold_slack_{name}_ns = {timings[name].hold_slack_ns:.4f}")
    total = worst(list(timings.values()))

    # Slew, load and fanout breaches are counted once, as the larger of the flow's count with both corners
    # loaded and the worst single corner here.
    # The antenna count comes from the routing log, but a missing antenna report still fails the bench.
    route_log = read(LOGS / "5_2_route.log")
    read(REPORTS / "drt_antennas.log")
    flow_rules = stage_violations(*RULE_METRICS)
    counts = {
        "route_drc": route_drc(read(REPORTS / "5_route_drc.rpt"), route_log),
        "antenna": antenna_violations(route_log),
        "placement": stage_violations(*PLACEMENT_METRICS),
        "layout_drc": layout_drc(read(REPORTS / "6_drc.lyrdb")),
        "design_rules": max(flow_rules, total.rule_violations),
    }
    for name, count in counts.items():
        print(f"violations_{name} = {count}")

    print(f"setup_slack_ns = {total.setup_slack_ns:.4f}")
    print(f"hold_slack_ns = {total.hold_slack_ns:.4f}")
    print(f"derate_late_pct = {rounded_down(total.late_derate_pct, DERATE_PLACES)}")
    print(f"derate_early_pct = {rounded_down(total.early_derate_pct, DERATE_PLACES)}")
    print(f"derate_pct = {rounded_down(applied_derate(total), DERATE_PLACES)}")
    print(f"violations = {sum(counts.values())}")
    print(f"flow_minutes = {minutes:.2f}")


if __name__ == "__main__":
    try:
        main()
    except FlowError as error:
        print(f"error: {error}", file=sys.stderr)
        sys.exit(1)
