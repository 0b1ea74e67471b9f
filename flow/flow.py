#!/usr/bin/env python3
# Ovaleye control logic through the stock flow

import ast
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
from xml.etree import ElementTree

ROOT = Path(__file__).resolve().parent.parent
WORK = ROOT / "build/flow"
STAGE_FOLDERS = ("logs", "objects", "reports", "results")
DESIGN_PATH = Path("ihp-sg13g2/ovaleye_ctrl/base")
TIME_LIMIT = 150 * 60
CORNERS = ("slow", "fast")
CHECKS = {"setup": "max", "hold": "min"}
VIOLATORS = {"slew": "slew", "capacitance": "cap", "fanout": "fanout"}
TOP_CELL = "ovaleye_ctrl"

# Run the kit's whole KLayout deck (main, density and extra rules) one deck after another
# run_drc.py's parallel mode splits the main deck into tables that each load the layout again,
# and it logs a table that stops and merges the rest without it. The extra rules, which hold the
# via endcap enclosures that the router skips, take two thirds of the time on one core anyway.
# Flat mode found the same markers as deep mode on this block in 262 s of CPU against 415.
DRC_SCRIPT = Path("ihp-sg13g2/libs.tech/klayout/tech/drc/run_drc.py")
DRC_TIME_LIMIT = 25 * 60

# Leave out the rules that only a filled chip can meet
# The density deck judges Activ, GatPoly and metal coverage over the whole die and in 800 um
# windows, after the fill that the top level adds. A block of 450 um without fill fails them
# whatever its routing, so their markers are counted apart and printed. Its other rules
# (metal slits, LBE) are held like the rest.
FILL_RULES = re.compile(r"^(AFil\.g[123]?|GFil\.g|M[1-5]\.[jk]|M[1-5]Fil\.[hk]|TM[12]\.[cd])$")
FILL_REASON = "density and coverage need the whole chip's fill"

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
VIOLATED_RULES_LINE = re.compile(r"Violated rules are : (\{.*\})\s*$")
PASSED_LINE = re.compile(r"KLayout DRC Check Passed")
SETUP_WARNING = re.compile(r"^Warning: There (?:is|are) (\d+) (.+?)\.$")
SETUP_END = "check_setup done"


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


def derate_lines(sdc):
    """Every set_timing_derate of an SDC text, as (options, factor)."""
    found = []
    for line in sdc.replace("\\\n", " ").splitlines():
        words = line.split("#", 1)[0].split()
        if not words or words[0] != "set_timing_derate":
            continue
        options = tuple(sorted(word for word in words[1:] if word.startswith("-")))
        rest = [word for word in words[1:] if not word.startswith("-")]
        try:
            factor = float(rest[-1])
        except (IndexError, ValueError):
            raise ReportError(f"unreadable derate: {line.strip()}")
        found.append((options + tuple(rest[:-1]), factor))
    return found


def derates_kept(source, final):
    """Derates of the constraint file that the final SDC still holds; fails on any lost."""
    wanted = derate_lines(source)
    for edge in ("-early", "-late"):
        if not any(edge in options for options, _ in wanted):
            raise ReportError(f"the constraint file has no {edge} derate")
    kept = derate_lines(final)
    for options, factor in wanted:
        if not any(options == other and abs(factor - value) < 1e-6 for other, value in kept):
            raise ReportError(f"the final SDC lost set_timing_derate {' '.join(options)} {factor:g}")
    return len(wanted)


def setup_warnings(corner_report):
    """check_setup's warnings in the corner report, as {what: count}, the names under each counted."""
    body = section(sections(corner_report), "finish check_setup")
    lines = [line for line in body.splitlines() if line.strip()]
    if not lines or lines[-1].strip() != SETUP_END:
        raise ReportError("section 'finish check_setup' does not end with its end line")
    warnings = {}
    remaining = 0
    for line in lines[:-1]:
        match = SETUP_WARNING.match(line.strip())
        if match and remaining == 0:
            remaining = int(match.group(1))
            warnings[match.group(2)] = remaining
        elif line.startswith(" ") and remaining > 0:
            remaining -= 1
        else:
            raise ReportError(f"unreadable line in 'finish check_setup': {line.strip()}")
    if remaining:
        raise ReportError("check_setup names fewer items than it counts")
    return warnings


def unconstrained(corner_report):
    """Unconstrained endpoints by check_setup; fails on every check_setup warning."""
    warnings = setup_warnings(corner_report)
    if warnings:
        found = ", ".join(f"{count} {what}" for what, count in warnings.items())
        raise ReportError(f"check_setup on the final design: {found}")
    return 0


def drc_markers(lyrdb, top_cell):
    """Markers of a KLayout report database, counted by rule.

    The database must name the top cell and declare its rules, and every marker must belong
    to a declared rule.
    """
    try:
        root = ElementTree.fromstring(lyrdb)
    except ElementTree.ParseError as error:
        raise ReportError(f"the DRC report is not readable: {error}")
    if root.tag != "report-database":
        raise ReportError(f"the DRC report is a {root.tag}, not a report database")
    cell = root.findtext("top-cell")
    if cell != top_cell:
        raise ReportError(f"the DRC report checks cell {cell}, not {top_cell}")
    categories = root.find("categories")
    items = root.find("items")
    if categories is None or items is None:
        raise ReportError("the DRC report lacks its categories or items")
    rules = {(category.findtext("name") or "").strip() for category in categories.findall("category")}
    rules.discard("")
    if not rules:
        raise ReportError("the DRC report declares no rules")

    counts = {}
    for item in items.findall("item"):
        rule = (item.findtext("category") or "").strip().strip("'")
        if rule not in rules:
            raise ReportError(f"a DRC marker belongs to no declared rule: {rule!r}")
        counts[rule] = counts.get(rule, 0) + 1
    return counts


def drc_verdict(log):
    """Rules that run_drc.py names as broken, from its log; none where it says the check passed."""
    broken = [match.group(1) for match in map(VIOLATED_RULES_LINE.search, log.splitlines()) if match]
    passed = any(PASSED_LINE.search(line) for line in log.splitlines())
    if any("generated an exception" in line or line.startswith("Traceback") for line in log.splitlines()):
        raise ReportError("a deck of the DRC run stopped on an exception")
    if passed == bool(broken) or len(broken) > 1:
        raise ReportError("the DRC log gives no single verdict")
    if passed:
        return set()
    try:
        rules = ast.literal_eval(broken[0])
    except (ValueError, SyntaxError):
        raise ReportError(f"unreadable list of broken rules: {broken[0]}")
    if not isinstance(rules, set) or not all(isinstance(rule, str) for rule in rules):
        raise ReportError(f"unreadable list of broken rules: {broken[0]}")
    return rules


def drc_violations(lyrdb, log, top_cell=TOP_CELL):
    """Markers of the kit's deck, less the fill rules, checked against the run's own verdict.

    Returns the count held and the markers of each rule, those of the fill rules apart.
    """
    counts = drc_markers(lyrdb, top_cell)
    verdict = drc_verdict(log)
    if verdict != set(counts):
        raise ReportError(f"the DRC log names {sorted(verdict)} but the report holds {sorted(counts)}")
    held = {rule: count for rule, count in counts.items() if not FILL_RULES.match(rule)}
    left_out = {rule: count for rule, count in counts.items() if FILL_RULES.match(rule)}
    return sum(held.values()), held, left_out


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
    derates = derates_kept(read(ROOT / "flow/constraint.sdc"), read(work / "results" / DESIGN_PATH / "6_final.sdc"))
    progress(f"final SDC keeps the {derates} derates of flow/constraint.sdc")
    unconstrained_endpoints = unconstrained(corner_report)
    progress("check_setup finds no unconstrained endpoint and no other constraint gap")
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
        "route_drc_violations": drc,
        "unconstrained_endpoints": unconstrained_endpoints,
        "antenna_net_violations": nets,
        "antenna_pin_violations": pins,
        "unrouted_nets": unrouted,
        "violations": drc + nets + pins + unrouted,
        "core_area_um2": metric(metrics, "finish__design__core__area"),
        "cell_area_um2": metric(metrics, "finish__design__instance__area__stdcell"),
        "cells": metric(metrics, "finish__design__instance__count__stdcell"),
    }


def timed_run(command, cwd, log_path, limit, what, environment=None):
    """Run a command into its log within limit seconds; returns its exit code, wall and CPU seconds."""
    start = time.monotonic()
    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    with open(log_path, "w") as log:
        child = subprocess.Popen(command, cwd=cwd, env=environment, stdout=log, stderr=subprocess.STDOUT,
                                 start_new_session=True)
        try:
            child.wait(timeout=limit)
        except subprocess.TimeoutExpired:
            # Stop every tool that the command started, not the command alone
            os.killpg(child.pid, signal.SIGTERM)
            child.wait()
            raise ReportError(f"{what} ran past {limit // 60} minutes")
    wall = time.monotonic() - start
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    cpu = (after.ru_utime - before.ru_utime) + (after.ru_stime - before.ru_stime)
    return child.returncode, wall, cpu


def run_flow():
    """Run the flow from an empty work folder; returns wall and CPU seconds."""
    for folder in STAGE_FOLDERS:
        shutil.rmtree(WORK / folder, ignore_errors=True)
    WORK.mkdir(parents=True, exist_ok=True)
    flow_home = os.environ.get("FLOW_HOME")
    if not flow_home or not Path(flow_home, "Makefile").is_file():
        raise ReportError("FLOW_HOME does not hold the stock flow's Makefile")
    environment = dict(os.environ, TMPDIR="/tmp")
    results = WORK / "results" / DESIGN_PATH
    targets = ["synth", "floorplan", "place", "cts", "route", str(WORK / "logs" / DESIGN_PATH / "6_report.log"),
               str(results / "6_final.sdc"), str(results / "6_final.gds")]
    command = ["make", "-f", f"{flow_home}/Makefile", "DESIGN_CONFIG=flow/config.mk", *targets]
    progress(" ".join(command))

    returncode, wall, cpu = timed_run(command, ROOT, WORK / "make.log", TIME_LIMIT, "the flow", environment)
    if returncode != 0:
        raise ReportError(f"make stopped with exit code {returncode}, see build/flow/make.log")
    progress(f"flow done in {wall:.0f} s wall, {cpu:.0f} s CPU")
    return wall, cpu


def run_drc(gds, run_dir):
    """Run the kit's KLayout deck on a GDS; returns the count held, the markers by rule, CPU and wall seconds."""
    kit = os.environ.get("PDK_ROOT")
    script = Path(kit or "/nonexistent", DRC_SCRIPT)
    if not script.is_file():
        raise ReportError("PDK_ROOT does not hold the kit's run_drc.py")
    if not gds.is_file():
        raise ReportError(f"missing {gds}")
    shutil.rmtree(run_dir, ignore_errors=True)
    run_dir.mkdir(parents=True)

    # Keep the density deck to one thread
    command = [sys.executable, str(script), f"--path={gds}", f"--topcell={TOP_CELL}", f"--run_dir={run_dir}",
               "--mp=1", "--density_thr=1", "--run_mode=flat"]
    progress(" ".join(command))
    returncode, wall, cpu = timed_run(command, run_dir, run_dir / "run_drc.log", DRC_TIME_LIMIT, "the DRC")

    # Take exit code 1 as broken rules only where the log and the report agree
    log_text = read(run_dir / "run_drc.log")
    if returncode not in (0, 1):
        raise ReportError(f"run_drc.py stopped with exit code {returncode}, see {run_dir}/run_drc.log")
    reports = sorted(run_dir.glob("*_full.lyrdb"))
    if len(reports) != 1:
        raise ReportError(f"the DRC run left {len(reports)} merged reports in {run_dir}")
    lyrdb = read(reports[0])
    count, held, left_out = drc_violations(lyrdb, log_text)
    if (returncode == 1) != bool(held or left_out):
        raise ReportError(f"run_drc.py exit code {returncode} disagrees with its report")
    progress(f"DRC done in {wall:.0f} s wall, {cpu:.0f} s CPU")
    return count, held, left_out, cpu, wall


def kit_drc(work):
    """Figures of the kit's deck on the final GDS, with the markers of each rule printed."""
    count, held, left_out, cpu, wall = run_drc(work / "results" / DESIGN_PATH / "6_final.gds", work / "drc")
    for rule, markers in sorted(held.items()):
        progress(f"DRC rule {rule}: {markers} held")
    for rule, markers in sorted(left_out.items()):
        progress(f"DRC rule {rule}: {markers} left out ({FILL_REASON})")
    return {"drc_violations": count, "drc_rules_broken": len(held), "drc_cpu_s": round(cpu)}, wall


def main():
    try:
        wall, cpu = run_flow()
        values = figures(WORK)
        drc_values, drc_wall = kit_drc(WORK)
    except (ReportError, OSError, json.JSONDecodeError) as error:
        print(f"flow: {error}", file=sys.stderr)
        return 1
    values.update(drc_values)
    values["runtime_s"] = round(wall + drc_wall)
    values["cpu_s"] = round(cpu + values["drc_cpu_s"])
    for name, value in values.items():
        print(f"{name} = {value:g}" if isinstance(value, float) else f"{name} = {value}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
