"""Flow report parsing tests"""

import json
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests/cases"
sys.path.insert(0, str(ROOT / "flow"))

import flow  # noqa: E402

FINISH = (CASES / "flow_finish.rpt").read_text()
ROUTE_LOG = (CASES / "flow_route.log").read_text()
SETUP = "finish report_checks -path_delay max"
HOLD = "finish report_checks -path_delay min"


def progress(text):
    print(f"test_flow_reports: {text}", flush=True)


def swap_paths(text, title):
    """The report with the first two paths of one section exchanged."""
    head, rest = text.split(f"\n{title}\n", 1)
    rule, body = rest.split("\n", 1)
    end = body.find("\n" + "=" * 20)
    section, tail = (body, "") if end < 0 else (body[:end], body[end:])
    chunks = section.split("Startpoint: ")
    chunks[1], chunks[2] = chunks[2], chunks[1]
    return f"{head}\n{title}\n{rule}\n" + "Startpoint: ".join(chunks) + tail


def test_sections_found():
    titles = set(flow.sections(FINISH))
    assert {SETUP, HOLD, "finish report_worst_slack"} <= titles
    progress("every section title read")


def test_setup_picks_worst_of_slow_corner():
    assert flow.worst_slack(FINISH, SETUP, "slow") == -0.31
    progress("setup: -0.31 ns picked from 0.15 and -0.31 at slow, the fast -1.31 left out")


def test_hold_picks_worst_of_fast_corner():
    assert flow.worst_slack(FINISH, HOLD, "fast") == 0.07
    progress("hold: 0.07 ns picked from 0.27 and 0.07 at fast, the slow -0.43 left out")


def test_both_orders():
    for title, corner, worst in ((SETUP, "slow", -0.31), (HOLD, "fast", 0.07)):
        swapped = swap_paths(FINISH, title)
        assert swapped != FINISH
        first = [slack for _, slack in flow.path_slacks(flow.sections(FINISH)[title])]
        second = [slack for _, slack in flow.path_slacks(flow.sections(swapped)[title])]
        assert first[:2] == second[1::-1] and first[0] != first[1]
        assert flow.worst_slack(swapped, title, corner) == worst
    progress("the same worst slack with the paths in either order")


def test_negative_slack_stays_negative():
    slacks = flow.path_slacks(flow.sections(FINISH)[SETUP])
    assert ("slow", -0.31) in slacks and ("fast", -1.31) in slacks
    progress("violated slacks read with their sign")


def test_missing_section_fails():
    text = FINISH.replace(SETUP, "finish report_checks -path_delay maximum")
    with pytest.raises(flow.ReportError, match="no section"):
        flow.worst_slack(text, SETUP, "slow")
    progress("a missing section fails")


def test_missing_corner_fails():
    with pytest.raises(flow.ReportError, match="no path at corner"):
        flow.worst_slack(FINISH, SETUP, "typical")
    progress("a corner with no path fails")


def test_garbled_slack_fails():
    text = FINISH.replace("0.15   slack (MET)", "0.l5   slack (MET)")
    with pytest.raises(flow.ReportError, match="unreadable slack"):
        flow.worst_slack(text, SETUP, "slow")
    progress("a garbled slack line fails")


def test_slack_without_sign_fails():
    text = FINISH.replace("-0.31   slack (VIOLATED)", "0.31   slack (VIOLATED)")
    with pytest.raises(flow.ReportError, match="disagree"):
        flow.worst_slack(text, SETUP, "slow")
    progress("a violated slack that lost its sign fails")


def test_path_without_slack_fails():
    text = FINISH.replace("                                  0.27   slack (MET)\n", "")
    with pytest.raises(flow.ReportError, match="0 slack lines"):
        flow.worst_slack(text, HOLD, "fast")
    progress("a path cut short fails")


def test_route_counts():
    assert flow.route_violations(ROUTE_LOG) == 0
    assert flow.antenna_violations(ROUTE_LOG) == (2, 3)
    progress("last DRC count 0 after 31, 4 and 0; antenna 2 nets and 3 pins")


def test_route_counts_missing_fail():
    drc_removed = "\n".join(line for line in ROUTE_LOG.splitlines() if "DRT-0199" not in line)
    with pytest.raises(flow.ReportError, match="DRC"):
        flow.route_violations(drc_removed)
    pins_removed = "\n".join(line for line in ROUTE_LOG.splitlines() if "ANT-0001" not in line)
    with pytest.raises(flow.ReportError, match="antennas"):
        flow.antenna_violations(pins_removed)
    progress("a route log without its counts fails")


def test_unrouted_nets():
    assert flow.unrouted_nets(ROUTE_LOG) == 0
    with pytest.raises(flow.ReportError, match="stopped on unrouted"):
        flow.unrouted_nets(ROUTE_LOG + "[ERROR] Design has unrouted nets.\n")
    cut = ROUTE_LOG.split("Design area")[0]
    with pytest.raises(flow.ReportError, match="ends before"):
        flow.unrouted_nets(cut)
    progress("a finished route step has no unrouted net; a stopped or cut log fails")


def test_metric_checks():
    metrics = json.loads('{"a": 12.5, "b": "12", "c": true}')
    assert flow.metric(metrics, "a") == 12.5
    for key in ("b", "c", "d"):
        with pytest.raises(flow.ReportError):
            flow.metric(metrics, key)
    progress("a metric that is missing or not a number fails")
