#!/usr/bin/env python3
# Ovaleye control logic through the stock flow

import json
import os
import re
import resource
import shutil
import signal
import subprocess
import sys
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
WORK = ROOT / "build/flow"
STAGE_FOLDERS = ("logs", "objects", "reports", "results")
DESIGN_PATH = Path("ihp-sg13g2/ovaleye_ctrl/base")
TIME_LIMIT = 150 * 60
CORNERS = ("slow", "fast")
CHECKS = {"setup": "max", "hold": "min"}
VIOLATORS = {"slew": "slew", "capacitance": "cap", "fanout": "fanout"}

# Paths print slack to 0.01 ns and the corner sections to 0.0001 ns
ROUNDING_NS = 0.0051

SECTION_RULE = re.compile(r"^={20,}$")
DASH_RULE = re.compile(r"^-{20,}$")
START_LINE = re.compile(r"^Startpoint: ")
CORNER_LINE = re.compile(r"^Corner: (\S+)$")
SLACK_LINE = re.compile(r"^\s*(-?\d+(?:\.\d+)?)\s+slack \((MET|VIOLATED)\)$")
STATED_LINE = re.compile(r"^worst slack (max|min) (-?\d+(?:\.\d+)?)$")
COUNT_LINE = re.compile(r"^max (slew|cap|fanout) violation count (\d+)$")
DRC_COUNT_LINE = re.compile(r"\[INFO DRT-0199\]\s+Number of violations = (\d+)\.?$")
ANTENNA_LINE = re.compile(r"\[INFO ANT-000([12])\] Found (\d+) (pin|net) violations\.?$")


class ReportError(Exception):
    pass


def progress(text):
    print(f"flow: {text}", file=sys.stderr, flush=True)


def sections(text):
    """Bodies of a report_metrics file, keyed by their titles."""
    found = {}
    lines = text.splitlines()
    index = 0
    while index < len(lines):
        if (SECTION_RULE.match(lines[index]) and index + 2 < len(lines)
                and DASH_RULE.match(lines[index + 2])):
            title = lines[index + 1].strip()
            body = []
            index += 3
            while index < len(lines) and not SECTION_RULE.match(lines[index]):
                body.append(lines[index])
                index += 1
            if title in found:
                raise ReportError(f"section '{title}' appears twice")
            found[title] = "\n".join(body)
        else:
            index += 1
    return found


def path_slacks(body):
    """(corner, slack) of every path in a report_checks body.

    Each path must name exactly one corner and end in exactly one slack line.
    """
    paths = []
    for chunk in re.split(r"(?m)^(?=Startpoint: )", body):
        if not START_LINE.match(chunk):
            continue
        corners = []
        slacks = []
        for line in chunk.splitlines():
            match = CORNER_LINE.match(line)
            if match:
                corners.append(match.group(1))
            if "slack (" in line:
                match = SLACK_LINE.match(line)
                if match is None:
                    raise ReportError(f"unreadable slack line: {line.strip()}")
                slack = float(match.group(1))
                if (slack < 0) != (match.group(2) == "VIOLATED") and slack != 0:
                    raise ReportError(f"slack and verdict disagree: {line.strip()}")
                slacks.append(slack)
        start = chunk.splitlines()[0]
        if len(corners) != 1 or len(slacks) != 1:
            raise ReportError(f"path '{start}' has {len(corners)} corner and {len(slacks)} slack lines")
        paths.append((corners[0], slacks[0]))
    return paths


def section(found, title):
    if title not in found:
        raise ReportError(f"no section '{title}'")
    return found[title]


def worst_path(found, title, corner=None):
    """Least slack over the paths of a report_checks section, one path per group.

    A section of one corner must hold paths of that corner alone.
    """
    paths = path_slacks(section(found, title))
    if not paths:
        raise ReportError(f"section '{title}' holds no path")
    if corner is not None:
        others = sorted({name for name, _ in paths if name != corner})
        if others:
            raise ReportError(f"section '{title}' holds paths at {', '.join(others)}")
    return min(slack for _, slack in paths)


def stated_slacks(body, title):
    """The 'worst slack max' and 'worst slack min' lines of a section."""
    stated = {}
    for line in body.splitlines():
        if not line.strip():
            continue
        match = STATED_LINE.match(line.strip())
        if match is None:
            raise ReportError(f"unreadable line in '{title}': {line.strip()}")
        if match.group(1) in stated:
            raise ReportError(f"section '{title}' states worst slack {match.group(1)} twice")
        stated[match.group(1)] = float(match.group(2))
    return stated


def agree(name, value, other, source):
    if abs(value - other) > ROUNDING_NS:
        raise ReportError(f"{name} {value:g} ns disagrees with {other:g} ns from {source}")


def timing(finish, corner_report, metrics):
    """Worst setup and hold slack at each corner and over both, every source agreeing.

    The finish report prints one path per group at whichever corner is worst for it, so a
    corner's own paths come from the corner report, and the finish report gives the worst of all.
    """
    finish_sections = sections(finish)
    corner_sections = sections(corner_report)
    values = {}
    for check, path_delay in CHECKS.items():
        per_corner = {}
        for corner in CORNERS:
            slack = worst_path(corner_sections, f"finish {corner} report_checks -path_delay {path_delay}", corner)
            title = f"finish {corner} worst slack"
            stated = stated_slacks(section(corner_sections, title), title)
            if path_delay not in stated:
                raise ReportError(f"section '{title}' lacks its {path_delay} line")
            agree(f"{check} slack at {corner}", slack, stated[path_delay], f"'{title}'")
            per_corner[corner] = slack
        worst = min(per_corner.values())

        # Cross-check with the finish report's paths, its stated slack and the metrics
        title = f"finish report_checks -path_delay {path_delay}"
        overall = worst_path(finish_sections, title)
        if overall != worst:
            raise ReportError(f"{check} slack {worst:g} ns over the corners differs from {overall:g} ns in '{title}'")
        title = "finish report_worst_slack"
        stated = stated_slacks(section(finish_sections, title), title)
        if "max" not in stated:
            raise ReportError(f"section '{title}' lacks its max line")
        if path_delay in stated:
            agree(f"{check} slack", worst, stated[path_delay], f"'{title}'")
        agree(f"{check} slack", worst, metric(metrics, f"finish__timing__{check}__ws"), "the metrics")

        for corner in CORNERS:
            values[f"{check}_slack_{corner}_ns"] = per_corner[corner]
        values[f"{check}_slack_ns"] = worst
    return values


def violators(finish, metrics):
    """Slew, capacitance and fanout violators, the report's counts checked against the metrics."""
    found = sections(finish)
    values = {}
    for name, key in VIOLATORS.items():
        title = f"finish max_{key}_violation_count"
        lines = [line.strip() for line in section(found, title).splitlines() if line.strip()]
        match = COUNT_LINE.match(lines[0]) if len(lines) == 1 else None
        if match is None or match.group(1) != key:
            raise ReportError(f"section '{title}' holds no single count")
        count = int(match.group(2))
        recorded = metric(metrics, f"finish__timing__drv__max_{key}")
        if recorded != count:
            raise ReportError(f"{name} violators {count} in the report differ from {recorded} in the metrics")
        values[f"{name}_violators"] = count
    values["electrical_violators"] = sum(values.values())
    return values


def route_violations(route_log):
    """Detailed-route DRC violations after the last iteration, from the route log."""
    counts = [int(match.group(1)) for match in map(DRC_COUNT_LINE.search, route_log.splitlines()) if match]
    if not counts:
        raise ReportError("the route log gives no count of DRC violations")
    return counts[-1]


def antenna_violations(route_log):
    """Net and pin antenna violations of the last check_antennas in the route log."""
    last = {}
    for line in route_log.splitlines():
        match = ANTENNA_LINE.search(line)
        if match:
            last[match.group(3)] = int(match.group(2))
    if set(last) != {"net", "pin"}:
        raise ReportError("the route log lacks check_antennas' net and pin counts")
    return last["net"], last["pin"]


def unrouted_nets(route_log):
    """Nets the router left open: the route step stops on any, so a finished step has none."""
    if "Design has unrouted nets" in route_log:
        raise ReportError("the route step stopped on unrouted nets")
    if not re.search(r"(?m)^Design area [\d.]+ um\^2 ", route_log):
        raise ReportError("the route log ends before its check for unrouted nets")
    return 0


def metric(metrics, key):
    if key not in metrics:
        raise ReportError(f"metrics have no {key}")
    value = metrics[key]
    if isinstance(value, bool) or not isinstance(value, (int, float)):
        raise ReportError(f"metric {key} is not a number: {value!r}")
    return value


def read(path):
    if not path.is_file():
        raise ReportError(f"missing {path}")
    return path.read_text(errors="replace")


def figures(work):
    """Every figure of the bench, read from the flow's own reports, logs and metrics."""
    reports = work / "reports" / DESIGN_PATH
    logs = work / "logs" / DESIGN_PATH
    finish = read(reports / "6_finish.rpt")
    corner_report = read(reports / "6_corners.rpt")
    route_log = read(logs / "5_2_route.log")
    metrics = json.loads(read(logs / "6_report.json"))
    route_metrics = json.loads(read(logs / "5_2_route.json"))

    nets, pins = antenna_violations(route_log)
    drc = route_violations(route_log)
    unrouted = unrouted_nets(route_log)
    recorded = (metric(route_metrics, "detailedroute__route__drc_errors"),
                metric(route_metrics, "detailedroute__antenna__violating__nets"),
                metric(route_metrics, "detailedroute__antenna__violating__pins"))
    if recorded != (drc, nets, pins):
        raise ReportError(f"route log counts {(drc, nets, pins)} differ from its metrics {recorded}")
    return {
        **timing(finish, corner_report, metrics),
        **violators(finish, metrics),
        "drc_violations": drc,
        "antenna_net_violations": nets,
        "antenna_pin_violations": pins,
        "unrouted_nets": unrouted,
        "violations": drc + nets + pins + unrouted,
        "core_area_um2": metric(metrics, "finish__design__core__area"),
        "cell_area_um2": metric(metrics, "finish__design__instance__area__stdcell"),
        "cells": metric(metrics, "finish__design__instance__count__stdcell"),
    }


def run_flow():
    """Run the flow from an empty work folder; returns wall and CPU seconds."""
    for folder in STAGE_FOLDERS:
        shutil.rmtree(WORK / folder, ignore_errors=True)
    WORK.mkdir(parents=True, exist_ok=True)
    flow_home = os.environ.get("FLOW_HOME")
    if not flow_home or not Path(flow_home, "Makefile").is_file():
        raise ReportError("FLOW_HOME does not hold the stock flow's Makefile")
    environment = dict(os.environ, TMPDIR="/tmp")
    # Stop at the final report, which needs no GDS
    targets = ["synth", "floorplan", "place", "cts", "route", str(WORK / "logs" / DESIGN_PATH / "6_report.log")]
    command = ["make", "-f", f"{flow_home}/Makefile", "DESIGN_CONFIG=flow/config.mk", *targets]
    progress(" ".join(command))

    start = time.monotonic()
    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    with open(WORK / "make.log", "w") as log:
        make = subprocess.Popen(command, cwd=ROOT, env=environment, stdout=log,
                                stderr=subprocess.STDOUT, start_new_session=True)
        try:
            make.wait(timeout=TIME_LIMIT)
        except subprocess.TimeoutExpired:
            # Stop every tool that make started, not make alone
            os.killpg(make.pid, signal.SIGTERM)
            make.wait()
            raise ReportError(f"the flow ran past {TIME_LIMIT // 60} minutes")
    wall = time.monotonic() - start
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    cpu = (after.ru_utime - before.ru_utime) + (after.ru_stime - before.ru_stime)
    if make.returncode != 0:
        raise ReportError(f"make stopped with exit code {make.returncode}, see build/flow/make.log")
    progress(f"flow done in {wall:.0f} s wall, {cpu:.0f} s CPU")
    return wall, cpu


def main():
    try:
        wall, cpu = run_flow()
        values = figures(WORK)
    except (ReportError, OSError, json.JSONDecodeError) as error:
        print(f"flow: {error}", file=sys.stderr)
        return 1
    values["runtime_s"] = round(wall)
    values["cpu_s"] = round(cpu)
    for name, value in values.items():
        print(f"{name} = {value:g}" if isinstance(value, float) else f"{name} = {value}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
