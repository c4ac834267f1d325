"""Violations and worst slacks of the stock OpenROAD flow on alcub_cal, from its reports."""

import json
import re
import sys
import xml.etree.ElementTree as ElementTree
from pathlib import Path

PLATFORM = "ihp-sg13g2"
DESIGN = "alcub_cal"
CORNERS = ("slow", "fast")
DERATE = {"early": 0.95, "late": 1.05}
# the counts that the final report prints, each once
FINISH_COUNTS = ("max slew", "max fanout", "max cap", "setup", "hold")
SLACK = re.compile(r"^\s*(\S+)\s+slack \((MET|VIOLATED)\)\s*$")
SECTION = re.compile(r"^(\w+) (setup|hold) report_checks -path_delay (max|min)\s*$")


class FlowReportError(Exception):
    pass


def read(path):
    try:
        return Path(path).read_text()
    except (OSError, UnicodeDecodeError) as error:
        raise FlowReportError(f"cannot read {path}: {getattr(error, 'strerror', None) or error}")


def number(text, what):
    try:
        value = float(text)
    except ValueError:
        raise FlowReportError(f"{what}: {text!r} is not a number")
    if value != value or value in (float("inf"), float("-inf")):
        raise FlowReportError(f"{what}: {text!r} is not finite")
    return value


def route_drc(text):
    """Markers in the detailed router's DRC report; an empty report has none."""
    lines = [line for line in text.splitlines() if line.strip()]
    markers = sum(1 for line in lines if line.strip().startswith("violation type:"))
    if lines and markers == 0:
        raise FlowReportError("route DRC report has text but no violation entry")
    return markers


def antenna(log):
    """Pin and net violations of the last antenna check in the routing log."""
    pins = re.findall(r"\[INFO ANT-0001\] Found (\S+) pin violations\.", log)
    nets = re.findall(r"\[INFO ANT-0002\] Found (\S+) net violations\.", log)
    if not pins or not nets:
        raise FlowReportError("routing log has no antenna check")
    pin_count = number(pins[-1], "antenna pins")
    net_count = number(nets[-1], "antenna nets")
    if pin_count != int(pin_count) or pin_count < 0 or net_count != int(net_count) or net_count < 0:
        raise FlowReportError("antenna counts are not counts")
    if net_count > pin_count:
        raise FlowReportError(f"{net_count:.0f} antenna nets but {pin_count:.0f} pins")
    return int(pin_count)


def finish_counts(text):
    """Slew, fanout, capacitance, setup and hold violation counts of the final report."""
    counts = {}
    for name in FINISH_COUNTS:
        found = re.findall(rf"^{name} violation count (\S+)\s*$", text, re.M)
        if len(found) != 1:
            raise FlowReportError(f"final report has {len(found)} '{name} violation count' lines")
        value = number(found[0], f"{name} violation count")
        if value != int(value) or value < 0:
            raise FlowReportError(f"{name} violation count {found[0]} is not a count")
        counts[name] = int(value)
    return counts


def rule_check(text):
    """Items of a KLayout report database, by rule."""
    try:
        root = ElementTree.fromstring(text)
    except ElementTree.ParseError as error:
        raise FlowReportError(f"rule-check report is not XML: {error}")
    if root.tag != "report-database" or root.find("categories") is None or root.find("items") is None:
        raise FlowReportError("rule-check report has no categories or items")
    rules = {}
    for item in root.find("items").findall("item"):
        category = item.find("category")
        if category is None or not (category.text or "").strip():
            raise FlowReportError("rule-check item without a rule")
        name = category.text.strip().strip("'")
        rules[name] = rules.get(name, 0) + 1
    return rules


def rule_check_total(log):
    """The error total that the rule deck prints at its end."""
    totals = re.findall(r"^Number of DRC errors: (\S+)\s*$", log, re.M)
    if len(totals) != 1:
        raise FlowReportError(f"rule-check log has {len(totals)} error totals")
    value = number(totals[0], "rule-check total")
    if value != int(value) or value < 0:
        raise FlowReportError(f"rule-check total {totals[0]} is not a count")
    return int(value)


def corner_slacks(text):
    """Worst slack of each corner and check from the per-corner report_checks sections."""
    slacks = {}
    current = None
    for line in text.splitlines():
        header = SECTION.match(line)
        if header:
            corner, check, delay = header.groups()
            if (check == "setup") != (delay == "max"):
                raise FlowReportError(f"section {line.strip()!r} pairs {check} with {delay}")
            current = (corner, check)
            if current in slacks:
                raise FlowReportError(f"{corner} {check} reported twice")
            slacks[current] = []
            continue
        found = SLACK.match(line)
        if found:
            if current is None:
                raise FlowReportError("slack before any corner section")
            value = number(found.group(1), f"{current[0]} {current[1]} slack")
            if (value < 0) != (found.group(2) == "VIOLATED"):
                raise FlowReportError(f"slack {found.group(1)} marked {found.group(2)}")
            slacks[current].append(value)

    worst = {}
    for corner in CORNERS:
        for check in ("setup", "hold"):
            values = slacks.get((corner, check))
            if not values:
                raise FlowReportError(f"no {check} slack at the {corner} corner")
            worst[(corner, check)] = min(values)
    extra = sorted({corner for corner, _ in slacks} - set(CORNERS))
    if extra:
        raise FlowReportError(f"corner(s) {', '.join(extra)} beyond {', '.join(CORNERS)}")
    return worst


def derates(sdc):
    """The early and late derates that the final SDC carries."""
    found = {}
    for kind in DERATE:
        values = re.findall(rf"^set_timing_derate -{kind} (\S+)\s*$", sdc, re.M)
        if len(values) != 1:
            raise FlowReportError(f"final SDC has {len(values)} {kind} derates")
        found[kind] = number(values[0], f"{kind} derate")
        if abs(found[kind] - DERATE[kind]) > 1e-6:
            raise FlowReportError(f"{kind} derate {values[0]}, expected {DERATE[kind]}")
    return found


def cell_count(metrics):
    try:
        value = json.loads(metrics)["finish__design__instance__count__stdcell"]
    except (ValueError, KeyError, TypeError):
        raise FlowReportError("final metrics have no cell count")
    if not isinstance(value, int) or value <= 0:
        raise FlowReportError(f"cell count {value!r}")
    return value


def figures(work):
    work = Path(work)
    reports = work / "reports" / PLATFORM / DESIGN / "base"
    results = work / "results" / PLATFORM / DESIGN / "base"
    logs = work / "logs" / PLATFORM / DESIGN / "base"

    derates(read(results / "6_final.sdc"))
    drc = route_drc(read(reports / "5_route_drc.rpt"))
    antennas = antenna(read(logs / "5_2_route.log"))
    counts = finish_counts(read(reports / "6_finish.rpt"))
    rules = rule_check(read(reports / "6_drc_no_density.lyrdb"))
    total = rule_check_total(read(work / "drc.log"))
    if total != sum(rules.values()):
        raise FlowReportError(f"rule-check log counts {total} errors, its report {sum(rules.values())}")
    slacks = corner_slacks(read(reports / "6_corner_slack.rpt"))
    cells = cell_count(read(logs / "6_report.json"))

    result = {
        "route_drc_violations": drc,
        "antenna_violations": antennas,
        "rule_check_violations": sum(rules.values()),
        "electrical_violations": counts["max slew"] + counts["max fanout"] + counts["max cap"],
        "timing_violations": counts["setup"] + counts["hold"],
    }
    result["violations"] = sum(result.values())
    for corner in CORNERS:
        result[f"setup_slack_{corner}_ns"] = slacks[(corner, "setup")]
        result[f"hold_slack_{corner}_ns"] = slacks[(corner, "hold")]
    result["setup_slack_ns"] = min(slacks[(corner, "setup")] for corner in CORNERS)
    result["hold_slack_ns"] = min(slacks[(corner, "hold")] for corner in CORNERS)
    result["cells"] = cells
    return result, rules


def main(argv):
    if len(argv) != 2:
        print("usage: python3 -m alcub.flow_report WORK_FOLDER", file=sys.stderr)
        return 2
    try:
        result, rules = figures(argv[1])
    except FlowReportError as error:
        print(f"flow_report: {error}", file=sys.stderr)
        return 1
    for name, count in sorted(rules.items()):
        print(f"rule {name}: {count}", file=sys.stderr)
    for name, value in result.items():
        print(f"{name} = {value:.4f}" if name.endswith("_ns") else f"{name} = {value}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
