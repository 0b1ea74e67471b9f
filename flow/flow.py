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

SECTION_RULE = re.compile(r"^={20,}$")
DASH_RULE = re.compile(r"^-{20,}$")
START_LINE = re.compile(r"^Startpoint: ")
CORNER_LINE = re.compile(r"^Corner: (\S+)$")
SLACK_LINE = re.compile(r"^\s*(-?\d+(?:\.\d+)?)\s+slack \((MET|VIOLATED)\)$")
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


def worst_slack(text, title, corner):
    """Least slack among the paths of one corner in the named report_checks section.

    The section holds the worst path of each path group, each at its own corner.
    """
    found = sections(text)
    if title not in found:
        raise ReportError(f"no section '{title}'")
    paths = path_slacks(found[title])
    slacks = [slack for name, slack in paths if name == corner]
    if not slacks:
        raise ReportError(f"section '{title}' has no path at corner {corner}")
    return min(slacks)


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
        "setup_slack_ns": worst_slack(finish, "finish report_checks -path_delay max", "slow"),
        "hold_slack_ns": worst_slack(finish, "finish report_checks -path_delay min", "fast"),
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
