"""Training table and logic output of the lane bench"""

import sys
from pathlib import Path

import numpy as np
import pytest

from ovaleye import link, pam4, slicers, transfer

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))

import lane  # noqa: E402


class TableCorner:
    name = "tt"


def progress(text):
    print(f"test_lane_training: {text}", flush=True)


def test_samples_land_at_their_pattern_positions():
    pattern = pam4.prbs7_levels(pam4.PERIOD)
    for phase in (0, 1):
        symbols = np.arange(phase, 2 * pam4.PERIOD, 2)
        ordered = lane.by_position(symbols.astype(float), phase)
        assert np.array_equal(ordered, np.arange(pam4.PERIOD) + (np.arange(pam4.PERIOD) % 2 != phase) * pam4.PERIOD)
        # Each position holds the symbol index whose level is the pattern's at that position
        assert np.array_equal(pattern[ordered.astype(int) % pam4.PERIOD], pattern)
    progress("phase 0 puts symbol 128 at position 1, phase 1 puts symbol 1 there")
    assert lane.by_position(np.arange(0, 254, 2, dtype=float), 0)[1] == 128
    assert lane.by_position(np.arange(1, 254, 2, dtype=float), 1)[1] == 1
    with pytest.raises(ValueError):
        lane.by_position(np.zeros(100), 0)


def test_table_holds_every_item_in_microvolts(tmp_path):
    dac = (np.arange(128) - 64) * 3.95e-3 - 0.3e-3
    offsets = [6.25e-3, 18.4e-3, -6.3e-3, -9.8e-3, -20.8e-3, 4.9e-3]
    gains = [(1.07, 1.31), (1.31, 1.07), (1.2, 1.2), (1.1, 1.15), (1.15, 1.1), (1.0, 1.0)]
    found = slicers.InPlace(tuple(transfer.SlicerTransfer(offset, *pair) for offset, pair in zip(offsets, gains)),
                            (20,) * 6, (3e-3, 2.5e-3, -1e-3, 0.0, 4.5e-3, 3e-3), 17e-6)
    data = [np.linspace(-0.25, 0.25, 127), np.linspace(-0.26, 0.24, 127)]
    cal = [0.2 * data[0], 0.2 * data[1]]
    path = tmp_path / "training.txt"
    lane.write_table(path, TableCorner(), dac, 7.762e-9, found, data, cal, [19, 59, 108, -1, 69, 106])
    lines = path.read_text().split("\n")
    assert lines[0].startswith("# Ovaleye training table at tt, written by benches/lane.py")
    items = {line.split()[0]: [int(value) for value in line.split()[2:]] for line in lines[1:] if line}
    counts = {line.split()[0]: int(line.split()[1]) for line in lines[1:] if line}
    assert list(items) == ["step_uv", "tau_ps", "dac_uv", "offset_uv", "gain_ppm", "memory_uv", "data0_uv",
                           "data1_uv", "cal0_uv", "cal1_uv", "model_codes"]
    assert all(len(items[key]) == counts[key] for key in items)
    assert items["step_uv"] == [3950] and items["tau_ps"] == [7762]
    assert items["dac_uv"][64] == -300 and items["dac_uv"][65] == 3650
    assert items["offset_uv"] == [6250, 18400, -6300, -9800, -20800, 4900]
    assert items["gain_ppm"][:4] == [1070000, 1310000, 1310000, 1070000] and items["gain_ppm"][-2:] == [1000000] * 2
    assert items["memory_uv"] == [3000, 2500, -1000, 0, 4500, 3000]
    assert items["data1_uv"][0] == -260000 and items["cal0_uv"][-1] == 50000
    assert items["model_codes"] == [19, 59, 108, -1, 69, 106]
    progress("the DAC's own transfer, each slicer's offset, gains below and above code 64 and memory band")

    with pytest.raises(ValueError):
        lane.write_table(path, TableCorner(), dac, 7.762e-9, found._replace(transfers=found.transfers[:5]), data, cal,
                         [19, 59, 108, -1, 69, 106])


def test_training_output_is_read_and_checked():
    good = "\n".join(f"{name} = {index}" for index, name in enumerate(lane.LOGIC_FIGURES)) + "\ntrain: done\n"
    assert lane.logic_figures(good)["flags"] == lane.LOGIC_FIGURES.index("flags")
    with pytest.raises(lane.Failure):
        lane.logic_figures(good.replace("train: done\n", ""))
    with pytest.raises(lane.Failure):
        lane.logic_figures(good.replace("flags =", "flag ="))
    with pytest.raises(lane.Failure):
        lane.logic_figures(good.replace("cycles = ", "cycles = x"))
    progress("an unfinished, incomplete or garbled training run fails")


def test_shifts_reach_every_slicer_once():
    lines = lane.shift_lines("xlane.")
    assert len(lines) == 6
    for phase, name in lane.SLICERS:
        assert sum(f"@n.xlane.xphase{phase}.xslice_{name}.xm" in line for line in lines) == 1
    mid = [volts for (phase, name), (device, volts) in lane.SLICER_SHIFTS.items() if name == "mid"]
    devices = {lane.SLICER_SHIFTS[(phase, "mid")][0] for phase in (0, 1)}
    assert devices == {"xm1", "xm2"} and min(mid) > 0.02
    progress("the mid slicers are shifted the opposite way in the two phases")


def test_thresholds_take_the_offset_with_its_sign():
    transfer = (np.arange(128) - 64) * 4e-3
    assert link.slicer_thresholds(transfer, 0.02)[64] == pytest.approx(0.02)
    assert link.slicer_thresholds(transfer - 0.001, -0.02)[69] == pytest.approx(0.0)


def test_empty_or_garbled_figures_fail():
    assert lane.figure("clock_delay_ps = 149.6\nclock_delay_ps = 150.1\n", "clock_delay_ps") == 150.1
    for text in ("clock_delay_ps = \n", "clock_delay_ps = x\n", "clock_delay = 150\n", ""):
        with pytest.raises(lane.Failure):
            lane.figure(text, "clock_delay_ps")


def test_lane_step_is_read_in_picoseconds(monkeypatch):
    monkeypatch.delenv("OVALEYE_LANE_STEP_PS", raising=False)
    assert lane.lane_step() == lane.LANE_STEP
    monkeypatch.setenv("OVALEYE_LANE_STEP_PS", "50")
    assert lane.lane_step() == pytest.approx(50e-12)
    for text in ("50p", "0.5", "500", ""):
        monkeypatch.setenv("OVALEYE_LANE_STEP_PS", text)
        progress(f"step {text!r} must fail")
        with pytest.raises(lane.Failure):
            lane.lane_step()


def test_calibration_only_stops_after_calibration(tmp_path):
    # train the committed table twice, whole and stopped after calibration
    table = ROOT / "tests" / "cases" / "training_tt.txt"
    figures = {}
    for calibration_only in (False, True):
        folder = tmp_path / ("calibration" if calibration_only else "whole")
        folder.mkdir()
        copy = folder / "training.txt"
        copy.write_text(table.read_text())
        figures[calibration_only] = lane.train(TableCorner(), copy, calibration_only=calibration_only)
        progress(f"calibration only {calibration_only}: {figures[calibration_only]['cycles']} cycles")
    whole, calibration = figures[False], figures[True]
    zeros = [f"p{phase}_{name}_zero" for phase, name in lane.SLICERS]
    assert whole["trained"] == 1 and calibration["trained"] == 0
    assert calibration["calibration_timeout"] == 0 and calibration["centring_timeout"] == 0
    assert [calibration[name] for name in zeros] == [whole[name] for name in zeros]
    assert 1000 < calibration["cycles"] < whole["cycles"] / 2


def test_planted_shifts_setting(monkeypatch):
    monkeypatch.delenv("OVALEYE_SLICER_SHIFTS", raising=False)
    assert lane.planted_shifts()
    monkeypatch.setenv("OVALEYE_SLICER_SHIFTS", "none")
    assert not lane.planted_shifts()
    for text in ("", "None", "off"):
        monkeypatch.setenv("OVALEYE_SLICER_SHIFTS", text)
        with pytest.raises(lane.Failure):
            lane.planted_shifts()
    progress("the planted shifts are kept unless the setting is none, and a garbled setting fails")
