"""Flow report parsing tests"""

import json
import re
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests/cases"
sys.path.insert(0, str(ROOT / "flow"))

import flow  # noqa: E402

FINISH = (CASES / "flow_finish.rpt").read_text()
CORNERS = (CASES / "flow_corners.rpt").read_text()
METRICS = json.loads((CASES / "flow_report.json").read_text())
ROUTE_LOG = (CASES / "flow_route.log").read_text()
SETUP = "finish report_checks -path_delay max"
HOLD = "finish report_checks -path_delay min"
STATED = "finish report_worst_slack"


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


def exchange_corners(text):
    """The report with the slow and fast labels exchanged."""
    return re.sub(r"\b(slow|fast)\b", lambda match: {"slow": "fast", "fast": "slow"}[match.group(1)], text)


def with_metric(key, value):
    metrics = dict(METRICS)
    if value is None:
        del metrics[key]
    else:
        metrics[key] = value
    return metrics


def test_sections_found():
    titles = set(flow.sections(FINISH))
    assert {SETUP, HOLD, STATED, "finish max_slew_violation_count"} <= titles
    titles = set(flow.sections(CORNERS))
    for corner in ("slow", "fast"):
        assert {f"finish {corner} worst slack", f"finish {corner} report_checks -path_delay max",
                f"finish {corner} report_checks -path_delay min"} <= titles
    progress("every section title read in the finish and corner reports")


def test_slack_over_both_corners():
    values = flow.timing(FINISH, CORNERS, METRICS)
    assert values == {
        "setup_slack_slow_ns": -0.31, "setup_slack_fast_ns": -1.31, "setup_slack_ns": -1.31,
        "hold_slack_slow_ns": -0.43, "hold_slack_fast_ns": 0.07, "hold_slack_ns": -0.43,
    }
    progress("setup -0.31 ns at slow and -1.31 at fast, worst -1.31; hold -0.43 at slow and 0.07 at fast, worst -0.43")


def test_hold_keeps_slow_path():
    found = flow.sections(FINISH)
    assert flow.worst_path(found, HOLD) == -0.43
    assert flow.worst_path(found, SETUP) == -1.31
    progress("finish report: hold -0.43 ns from an input port at slow, setup -1.31 ns at fast")


def test_worse_corner_either_way():
    values = flow.timing(exchange_corners(FINISH), exchange_corners(CORNERS), METRICS)
    assert values["setup_slack_slow_ns"] == -1.31 and values["setup_slack_fast_ns"] == -0.31
    assert values["hold_slack_slow_ns"] == 0.07 and values["hold_slack_fast_ns"] == -0.43
    assert values["setup_slack_ns"] == -1.31 and values["hold_slack_ns"] == -0.43
    progress("corners exchanged: setup worse at slow and hold worse at fast, the same worst figures")


def test_both_orders():
    for title in (SETUP, HOLD):
        swapped = swap_paths(FINISH, title)
        assert swapped != FINISH
        first = [slack for _, slack in flow.path_slacks(flow.sections(FINISH)[title])]
        second = [slack for _, slack in flow.path_slacks(flow.sections(swapped)[title])]
        assert first[:2] == second[1::-1] and first[0] != first[1]
        assert flow.timing(swapped, CORNERS, METRICS) == flow.timing(FINISH, CORNERS, METRICS)
    for corner in ("slow", "fast"):
        for path_delay in ("min", "max"):
            swapped = swap_paths(CORNERS, f"finish {corner} report_checks -path_delay {path_delay}")
            assert swapped != CORNERS
            assert flow.timing(FINISH, swapped, METRICS) == flow.timing(FINISH, CORNERS, METRICS)
    progress("the same slacks with the paths of every section in either order")


def test_negative_slack_stays_negative():
    slacks = flow.path_slacks(flow.sections(FINISH)[SETUP])
    assert ("slow", -0.31) in slacks and ("fast", -1.31) in slacks
    progress("violated slacks read with their sign")


def test_missing_section_fails():
    titles = [SETUP, HOLD, STATED]
    corner_titles = [f"finish {corner} {kind}" for corner in ("slow", "fast")
                     for kind in ("worst slack", "report_checks -path_delay max", "report_checks -path_delay min")]
    for title in titles:
        with pytest.raises(flow.ReportError, match="no section"):
            flow.timing(FINISH.replace(f"\n{title}\n", f"\n{title} cut\n"), CORNERS, METRICS)
    for title in corner_titles:
        with pytest.raises(flow.ReportError, match="no section"):
            flow.timing(FINISH, CORNERS.replace(f"\n{title}\n", f"\n{title} cut\n"), METRICS)
    progress(f"each of {len(titles) + len(corner_titles)} slack sections missing fails")


def test_missing_line_or_metric_fails():
    with pytest.raises(flow.ReportError, match="lacks its max line"):
        flow.timing(FINISH.replace("worst slack max -1.31\n", ""), CORNERS, METRICS)
    with pytest.raises(flow.ReportError, match="lacks its min line"):
        flow.timing(FINISH, CORNERS.replace("worst slack min 0.0688\n", ""), METRICS)
    with pytest.raises(flow.ReportError, match="holds no path"):
        empty = CORNERS.split("\nStartpoint: reg_write")[0] + "\n"
        flow.worst_path(flow.sections(empty), "finish slow report_checks -path_delay min", "slow")
    for key in ("finish__timing__setup__ws", "finish__timing__hold__ws"):
        with pytest.raises(flow.ReportError, match=f"no {key}"):
            flow.timing(FINISH, CORNERS, with_metric(key, None))
    progress("a missing worst-slack line, an empty section or a missing slack metric fails")


def test_disagreement_fails():
    with pytest.raises(flow.ReportError, match="disagrees with .* the metrics"):
        flow.timing(FINISH, CORNERS, with_metric("finish__timing__hold__ws", 0.0688))
    with pytest.raises(flow.ReportError, match="disagrees with .* the metrics"):
        flow.timing(FINISH, CORNERS, with_metric("finish__timing__setup__ws", -1.2))
    with pytest.raises(flow.ReportError, match="disagrees with .* 'finish report_worst_slack'"):
        flow.timing(FINISH.replace("worst slack max -1.31", "worst slack max -0.31"), CORNERS, METRICS)
    with pytest.raises(flow.ReportError, match="disagrees with .* 'finish slow worst slack'"):
        flow.timing(FINISH, CORNERS.replace("worst slack min -0.4312", "worst slack min 0.5200"), METRICS)
    progress("the metrics, the finish report's worst slack or a corner's worst slack disagreeing fails")


def test_corner_and_finish_paths_disagree_fails():
    # Hide the slow hold path from the corner report: slow then reads 0.52 ns
    hidden = CORNERS.replace("-0.43   slack (VIOLATED)", "0.60   slack (MET)")
    hidden = hidden.replace("worst slack min -0.4312", "worst slack min 0.5200")
    with pytest.raises(flow.ReportError, match="over the corners differs from -0.43 ns"):
        flow.timing(FINISH, hidden, with_metric("finish__timing__hold__ws", 0.0688))
    progress("a worst path that the corner report does not hold fails")


def test_path_at_other_corner_fails():
    title = "finish slow report_checks -path_delay max"
    head, rest = CORNERS.split(f"\n{title}\n", 1)
    moved = f"{head}\n{title}\n" + rest.replace("Corner: slow", "Corner: fast", 1)
    with pytest.raises(flow.ReportError, match="holds paths at fast"):
        flow.timing(FINISH, moved, METRICS)
    progress("a corner section holding another corner's path fails")


def test_garbled_slack_fails():
    text = FINISH.replace("0.15   slack (MET)", "0.l5   slack (MET)")
    with pytest.raises(flow.ReportError, match="unreadable slack"):
        flow.timing(text, CORNERS, METRICS)
    text = FINISH.replace("worst slack max -1.31", "worst slack max -1.3l")
    with pytest.raises(flow.ReportError, match="unreadable line"):
        flow.timing(text, CORNERS, METRICS)
    text = CORNERS.replace("worst slack min 0.0688", "worst slack min 0.0688 ns")
    with pytest.raises(flow.ReportError, match="unreadable line"):
        flow.timing(FINISH, text, METRICS)
    text = CORNERS.replace("worst slack max -0.3104\n", "worst slack max -0.3104\nworst slack max -0.3104\n")
    with pytest.raises(flow.ReportError, match="twice"):
        flow.timing(FINISH, text, METRICS)
    progress("a garbled slack line or a garbled or repeated worst-slack line fails")


def test_slack_without_sign_fails():
    text = FINISH.replace("-0.31   slack (VIOLATED)", "0.31   slack (VIOLATED)")
    with pytest.raises(flow.ReportError, match="disagree"):
        flow.timing(text, CORNERS, METRICS)
    progress("a violated slack that lost its sign fails")


def test_path_without_slack_fails():
    text = FINISH.replace("                                  0.27   slack (MET)\n", "")
    with pytest.raises(flow.ReportError, match="0 slack lines"):
        flow.timing(text, CORNERS, METRICS)
    progress("a path cut short fails")


def test_violator_counts():
    assert flow.violators(FINISH, METRICS) == {
        "slew_violators": 2, "capacitance_violators": 1, "fanout_violators": 0, "electrical_violators": 3,
    }
    progress("violators: 2 slew, 1 capacitance, 0 fanout, 3 in all")


def test_violator_faults_fail():
    with pytest.raises(flow.ReportError, match="slew violators 2 in the report differ from 0"):
        flow.violators(FINISH, with_metric("finish__timing__drv__max_slew", 0))
    with pytest.raises(flow.ReportError, match="no finish__timing__drv__max_fanout"):
        flow.violators(FINISH, with_metric("finish__timing__drv__max_fanout", None))
    with pytest.raises(flow.ReportError, match="no section 'finish max_cap_violation_count'"):
        flow.violators(FINISH.replace("finish max_cap_violation_count", "finish max_cap_violations"), METRICS)
    with pytest.raises(flow.ReportError, match="no single count"):
        flow.violators(FINISH.replace("max fanout violation count 0", "max fanout violation count O"), METRICS)
    with pytest.raises(flow.ReportError, match="no single count"):
        flow.violators(FINISH.replace("max slew violation count 2", "max cap violation count 2"), METRICS)
    progress("a count that disagrees with its metric, is missing or is garbled fails")


def test_config_writes_corner_report():
    config = (ROOT / "flow/config.mk").read_text()
    corners = re.search(r"(?m)^export CORNERS = (.+)$", config).group(1).split()
    assert tuple(corners) == flow.CORNERS
    hook = re.search(r"(?m)^export POST_FINAL_REPORT_TCL = \$\(OVALEYE_ROOT\)/(\S+)$", config).group(1)
    script = (ROOT / hook).read_text()
    assert "6_corners.rpt" in script and "-scenes $corner" in script
    progress(f"config.mk times {' and '.join(corners)} and writes the corner report with {hook}")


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


SOURCE_SDC = (ROOT / "flow/constraint.sdc").read_text()
FINAL_SDC = (CASES / "flow_final.sdc").read_text()
MARKERS = (CASES / "drc_markers.lyrdb").read_text()
CLEAN = (CASES / "drc_clean.lyrdb").read_text()
BROKEN_LOG = (CASES / "drc_broken.log").read_text()
PASSED_LOG = (CASES / "drc_passed.log").read_text()
UNCONSTRAINED = "Warning: There is 1 unconstrained endpoint.\n  word[0]\n"


def test_derates_kept():
    assert flow.derates_kept(SOURCE_SDC, FINAL_SDC) == 2
    progress("both derates of flow/constraint.sdc found in the final SDC")


def test_lost_derate_fails():
    for line in ("set_timing_derate -early 0.9500\n", "set_timing_derate -late 1.0500\n"):
        assert line in FINAL_SDC
        with pytest.raises(flow.ReportError, match="lost set_timing_derate"):
            flow.derates_kept(SOURCE_SDC, FINAL_SDC.replace(line, ""))
    progress("a final SDC without its early or its late derate fails")


def test_changed_derate_fails():
    for old, new in (("-early 0.9500", "-early 1.0000"), ("-late 1.0500", "-late 1.0000"),
                     ("-early 0.9500", "-late 0.9500")):
        with pytest.raises(flow.ReportError, match="lost set_timing_derate"):
            flow.derates_kept(SOURCE_SDC, FINAL_SDC.replace(old, new))
    progress("a derate of another factor or on the other edge fails")


def test_source_without_derates_fails():
    for edge in ("early", "late"):
        source = "\n".join(line for line in SOURCE_SDC.splitlines() if f"-{edge}" not in line)
        with pytest.raises(flow.ReportError, match=f"no -{edge} derate"):
            flow.derates_kept(source, FINAL_SDC)
    with pytest.raises(flow.ReportError, match="unreadable derate"):
        flow.derates_kept(SOURCE_SDC, FINAL_SDC.replace("-late 1.0500", "-late 1.O500"))
    progress("a constraint file without a derate, or a garbled derate, fails")


def test_missing_sdc_fails(tmp_path):
    with pytest.raises(flow.ReportError, match="missing"):
        flow.read(tmp_path / "6_final.sdc")
    progress("a missing final SDC fails")


def test_constrained_design_passes():
    assert flow.setup_warnings(CORNERS) == {}
    assert flow.unconstrained(CORNERS) == 0
    progress("check_setup with no warning: every endpoint constrained")


def with_setup(text):
    return CORNERS.replace("check_setup done", text + "check_setup done")


def test_unconstrained_endpoint_fails():
    assert flow.setup_warnings(with_setup(UNCONSTRAINED)) == {"unconstrained endpoint": 1}
    with pytest.raises(flow.ReportError, match="1 unconstrained endpoint"):
        flow.unconstrained(with_setup(UNCONSTRAINED))
    missing = "Warning: There are 2 input ports missing set_input_delay.\n  reg_addr[1]\n  rst\n"
    assert flow.setup_warnings(with_setup(missing + UNCONSTRAINED)) == {
        "input ports missing set_input_delay": 2, "unconstrained endpoint": 1}
    with pytest.raises(flow.ReportError, match="2 input ports missing set_input_delay"):
        flow.unconstrained(with_setup(missing))
    progress("an unconstrained endpoint or an input without a delay fails")


def test_setup_section_faults_fail():
    with pytest.raises(flow.ReportError, match="no section 'finish check_setup'"):
        flow.unconstrained(CORNERS.replace("finish check_setup", "finish check setup"))
    with pytest.raises(flow.ReportError, match="end line"):
        flow.unconstrained(CORNERS.replace("check_setup done", ""))
    with pytest.raises(flow.ReportError, match="unreadable line"):
        flow.unconstrained(with_setup("Warning: There is one unconstrained endpoint.\n  word[0]\n"))
    with pytest.raises(flow.ReportError, match="fewer items"):
        flow.unconstrained(with_setup("Warning: There are 2 unconstrained endpoints.\n  word[0]\n"))
    with pytest.raises(flow.ReportError, match="unreadable line"):
        flow.unconstrained(with_setup(UNCONSTRAINED + "  word[1]\n"))
    progress("a missing, unfinished or garbled check_setup section fails")


def test_drc_markers_counted():
    assert flow.drc_markers(MARKERS, "ovaleye_ctrl") == {"M1.b": 2, "V1.c1": 1, "M2.j": 1}
    count, held, left_out = flow.drc_violations(MARKERS, BROKEN_LOG)
    assert (count, held, left_out) == (3, {"M1.b": 2, "V1.c1": 1}, {"M2.j": 1})
    progress("4 markers read: 2 M1.b and 1 V1.c1 held, 1 M2.j density marker left out, 3 in all")


def test_drc_clean_report():
    assert flow.drc_markers(CLEAN, "ovaleye_ctrl") == {}
    assert flow.drc_violations(CLEAN, PASSED_LOG) == (0, {}, {})
    progress("a report with rules and no markers gives 0")


def test_drc_markers_either_order():
    head, rest = MARKERS.split(" <items>\n")
    items, tail = rest.split(" </items>\n")
    chunks = ["  <item>" + chunk for chunk in items.split("  <item>")[1:]]
    reordered = f"{head} <items>\n{''.join(reversed(chunks))} </items>\n{tail}"
    assert reordered != MARKERS
    assert flow.drc_violations(reordered, BROKEN_LOG) == flow.drc_violations(MARKERS, BROKEN_LOG)
    progress("the same counts with the markers in reverse order")


def test_fill_rules():
    for rule in ("AFil.g", "AFil.g3", "GFil.g", "M1.j", "M5.k", "M3Fil.h", "TM1.c", "TM2.d"):
        assert flow.FILL_RULES.match(rule), rule
    for rule in ("M1.b", "M2.c1", "V1.c1", "Cnt.d", "Slt.i", "LBE.i", "TM1.a", "M1.j1", "AFil.a"):
        assert not flow.FILL_RULES.match(rule), rule
    progress("density and coverage rules left out; spacing, enclosure, slit and LBE rules held")


def test_drc_garbled_report_fails():
    cases = {
        "not readable": [MARKERS[: len(MARKERS) // 2], "", "M1.b 2\nV1.c1 1\n"],
        "not a report database": [MARKERS.replace("report-database>", "report>")],
        "checks cell": [MARKERS.replace("<top-cell>ovaleye_ctrl", "<top-cell>ctle")],
        "lacks its categories or items": [MARKERS.replace(" <items>\n", "").replace(" </items>\n", "")],
        "declares no rules": [CLEAN.split(" <categories>")[0] + " <categories>\n </categories>\n <items>\n </items>\n</report-database>\n"],
        "no declared rule": [MARKERS.replace("<category>'V1.c1'</category>", "<category>'V9.z'</category>"),
                             MARKERS.replace("<category>'M1.b'</category>", "<category></category>", 1)],
    }
    for message, texts in cases.items():
        for text in texts:
            with pytest.raises(flow.ReportError, match=message):
                flow.drc_markers(text, "ovaleye_ctrl")
    progress(f"{sum(len(texts) for texts in cases.values())} cut, garbled or foreign reports fail")


def test_drc_missing_report_fails(tmp_path):
    with pytest.raises(flow.ReportError, match="missing"):
        flow.read(tmp_path / "6_final_ovaleye_ctrl_full.lyrdb")
    progress("a missing DRC report fails")


def test_drc_verdict_disagreement_fails():
    with pytest.raises(flow.ReportError, match="names"):
        flow.drc_violations(CLEAN, BROKEN_LOG)
    with pytest.raises(flow.ReportError, match="names"):
        flow.drc_violations(MARKERS, PASSED_LOG)
    with pytest.raises(flow.ReportError, match="names"):
        flow.drc_violations(MARKERS, BROKEN_LOG.replace("'V1.c1', ", ""))
    progress("a log whose broken rules differ from the report's fails")


def test_drc_log_faults_fail():
    verdict = [line for line in BROKEN_LOG.splitlines() if "Violated rules" in line][0]
    cases = {
        "no single verdict": [BROKEN_LOG.replace(verdict, ""), BROKEN_LOG + PASSED_LOG, BROKEN_LOG + verdict + "\n", ""],
        "unreadable list": [BROKEN_LOG.replace("'M2.j'}", "M2.j}"), BROKEN_LOG.replace("{'V1.c1', 'M1.b', 'M2.j'}", "{1, 2}")],
        "exception": [BROKEN_LOG + "21-Dec-2026 22:23:09 | ERROR   | density generated an exception: killed\n",
                      PASSED_LOG + "Traceback (most recent call last):\n"],
    }
    for message, logs in cases.items():
        for log in logs:
            with pytest.raises(flow.ReportError, match=message):
                flow.drc_verdict(log)
    progress("a log without one readable verdict, or with a deck stopped on an exception, fails")


def test_drc_without_kit_fails(tmp_path, monkeypatch):
    with pytest.raises(flow.ReportError, match="missing"):
        flow.run_drc(tmp_path / "6_final.gds", tmp_path / "drc")
    monkeypatch.delenv("PDK_ROOT", raising=False)
    with pytest.raises(flow.ReportError, match="run_drc.py"):
        flow.run_drc(tmp_path / "6_final.gds", tmp_path / "drc")
    monkeypatch.setenv("PDK_ROOT", str(tmp_path / "nokit"))
    with pytest.raises(flow.ReportError, match="run_drc.py"):
        flow.run_drc(tmp_path / "6_final.gds", tmp_path / "drc")
    progress("a run without its GDS or without the kit's DRC script fails")


def test_kit_deck_finds_drawn_faults(tmp_path):
    import klayout.db as db

    # Draw two Metal1 gaps of 0.1 um and a Via1 with 0.01 um of Metal1 round it
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell("ovaleye_ctrl")
    metal1, via1, metal2 = layout.layer(8, 0), layout.layer(19, 0), layout.layer(10, 0)
    for left in (0, 400, 800):
        top.shapes(metal1).insert(db.Box(left, 0, left + 300, 3000))
    top.shapes(via1).insert(db.Box(2000, 1000, 2190, 1190))
    top.shapes(metal1).insert(db.Box(1990, 990, 2200, 1200))
    top.shapes(metal2).insert(db.Box(1950, 700, 2240, 1490))
    gds = tmp_path / "faults.gds"
    layout.write(str(gds))

    count, held, left_out, cpu, _ = flow.run_drc(gds, tmp_path / "drc")
    assert held == {"M1.b": 2, "V1.c1": 1, "M1.d": 1} and count == 4
    assert set(left_out) == {"AFil.g", "GFil.g", "M2.j", "M3.j", "M4.j", "M5.j", "TM1.c", "TM2.c"}
    progress(f"kit deck on a drawn case: 2 M1.b, 1 V1.c1 (extra rules), 1 M1.d, and 8 fill markers left out, {cpu:.0f} s CPU")


def test_config_checks_setup():
    script = (ROOT / "flow/corner_report.tcl").read_text()
    assert "check_setup -verbose" in script and f'"{flow.SETUP_END}"' in script
    config = (ROOT / "flow/config.mk").read_text()
    fill = re.search(r"(?m)^export FILL_CELLS = (.+)$", config).group(1).split()
    assert fill and not any("decap" in cell for cell in fill)
    progress("the corner report runs check_setup; fill cells hold no decap cell")


# Timed runs of the flow and the DRC

def test_timed_run_gives_exit_code_and_log(tmp_path):
    log = tmp_path / "run.log"
    code, wall, cpu = flow.timed_run([sys.executable, "-c", "print('placed'); raise SystemExit(3)"], tmp_path, log,
                                     60, "the test")
    assert code == 3 and "placed" in log.read_text()
    assert wall > 0 and cpu >= 0


def test_timed_run_stops_a_run_past_its_limit(tmp_path):
    with pytest.raises(flow.ReportError, match="the test ran past 0 minutes"):
        flow.timed_run([sys.executable, "-c", "import time; time.sleep(30)"], tmp_path, tmp_path / "run.log", 1,
                       "the test")
