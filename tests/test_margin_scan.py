"""Timing margin scan tests"""

import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))

import margin_scan  # noqa: E402
from ovaleye import link  # noqa: E402

CASE = Path(__file__).resolve().parent / "cases/margin_scan_lane.log"


def case_text():
    return CASE.read_text()


def replaced(text, name, value):
    lines = [f"{name} = {value}" if line.startswith(f"{name} = ") else line for line in text.splitlines()]
    return "\n".join(lines) + "\n"


def lane_folder(root, text):
    log = root / margin_scan.RUN / "command.log"
    log.parent.mkdir(parents=True)
    log.write_text(text)
    return root


def test_known_run():
    point = margin_scan.scan_point(case_text())
    assert point["shift_ps"] == -60.0
    assert point["errors"] == 0
    assert point["symbols"] == 264
    assert point["eye_mv"] == pytest.approx(74.062, abs=1e-3)
    assert point["worst"] == "p1 hi"
    assert point["phase_eye_mv"] == pytest.approx([78.711, 74.062], abs=1e-3)
    assert point["width_ui"] == pytest.approx(0.6644, abs=1e-4)
    assert point["model_eye_mv"] == pytest.approx(70.967, abs=1e-3)


def test_missing_shift_fails():
    text = "".join(line + "\n" for line in case_text().splitlines() if not line.startswith("edge_shift_ps"))
    with pytest.raises(margin_scan.ScanError, match="edge_shift_ps"):
        margin_scan.scan_point(text)


@pytest.mark.parametrize("line", ["p0_mid_eye_mv = 7l.205", "errors =", "eye_width_ui = nan"])
def test_garbled_line_fails(line):
    name = line.split(" =")[0]
    text = "\n".join(line if row.startswith(f"{name} = ") else row for row in case_text().splitlines())
    with pytest.raises(margin_scan.ScanError, match=name):
        margin_scan.scan_point(text)


def test_figure_printed_twice_fails():
    with pytest.raises(margin_scan.ScanError, match="twice"):
        margin_scan.scan_point(case_text() + "errors = 0\n")


@pytest.mark.parametrize("first, second, worst", [(40.0, 50.0, "p0"), (50.0, 40.0, "p1")])
def test_worst_phase_either_order(first, second, worst):
    text = replaced(case_text(), "p0_lo_eye_mv", f"{first:.3f}")
    text = replaced(text, "p1_hi_eye_mv", f"{second:.3f}")
    text = replaced(text, "eye_height_mv", f"{min(first, second):.3f}")
    point = margin_scan.scan_point(text)
    assert point["eye_mv"] == min(first, second)
    assert point["worst"] == {"p0": "p0 lo", "p1": "p1 hi"}[worst]
    assert point["phase_eye_mv"] == [first, second]


@pytest.mark.parametrize("low, high", [("lo", "mid"), ("mid", "lo")])
def test_worst_slicer_either_order(low, high):
    text = replaced(case_text(), f"p1_{low}_eye_mv", "20.000")
    text = replaced(text, f"p1_{high}_eye_mv", "25.000")
    text = replaced(text, "eye_height_mv", "20.000")
    point = margin_scan.scan_point(text)
    assert point["worst"] == f"p1 {low}"
    assert point["phase_eye_mv"][1] == 20.0


def test_eye_height_other_than_smallest_fails():
    with pytest.raises(margin_scan.ScanError, match="not the smallest"):
        margin_scan.scan_point(replaced(case_text(), "eye_height_mv", "75.000"))


def test_scan_sorted_by_shift(tmp_path):
    late = lane_folder(tmp_path / "late", replaced(case_text(), "edge_shift_ps", "30.0"))
    early = lane_folder(tmp_path / "early", case_text())
    points = margin_scan.read_scan([late, early])
    assert [point["shift_ps"] for point in points] == [-60.0, 30.0]
    assert points[0]["folder"] == early


def test_scan_same_shift_twice_fails(tmp_path):
    folders = [lane_folder(tmp_path / name, case_text()) for name in ("a", "b")]
    with pytest.raises(margin_scan.ScanError, match="same shift"):
        margin_scan.read_scan(folders)


def test_scan_missing_log_fails(tmp_path):
    with pytest.raises(margin_scan.ScanError, match="does not exist"):
        margin_scan.read_scan([tmp_path])


def test_model_curve_follows_skewed_phase():
    # Triangle 200 ps each side of 1 ns with 100 mV peak, so no cursor but the main one
    time = np.linspace(0, 3e-9, 3001)
    pulse = link.Pulse(time, 0.1 * np.clip(1 - np.abs(time - 1e-9) / 200e-12, 0, None))
    curve = margin_scan.model_curve(pulse, None, 1e-9, [-12.5, 0.0, 12.5])

    # Phase 1 samples 25 ps after phase 0, so the curve peaks half the skew early
    assert curve == pytest.approx([187.5, 175.0, 162.5], abs=1e-6)


def test_open_window():
    offsets = np.array([-20.0, -10.0, 0.0, 10.0, 20.0])
    early, late = margin_scan.open_window(offsets, np.array([10.0, 40.0, 60.0, 50.0, 20.0]), 30.0)
    assert early == pytest.approx(-10.0 - 10.0 / 3)
    assert late == pytest.approx(10.0 + 20.0 / 3)


def test_open_window_closed_at_centre_fails():
    with pytest.raises(margin_scan.ScanError, match="below"):
        margin_scan.open_window(np.array([-10.0, 0.0, 10.0]), np.array([40.0, 20.0, 40.0]), 30.0)


def test_open_window_past_reach_fails():
    with pytest.raises(margin_scan.ScanError, match="reach"):
        margin_scan.open_window(np.array([-10.0, 0.0, 10.0]), np.array([20.0, 40.0, 40.0]), 30.0)


def test_netlist_words(tmp_path):
    (tmp_path / "netlists").mkdir()
    for name in ("ctle.spice", "slicer.schematic.spice"):
        (tmp_path / "netlists" / name).write_text("")
    assert margin_scan.netlist_words(tmp_path) == "schematic lane with extracted ctle"
    (tmp_path / "netlists/ctle.spice").unlink()
    assert margin_scan.netlist_words(tmp_path) == "schematic lane"


def test_netlist_words_without_netlists_fails(tmp_path):
    with pytest.raises(margin_scan.ScanError, match="netlists"):
        margin_scan.netlist_words(tmp_path)
