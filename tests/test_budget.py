"""Model bench budget tests"""

import sys
from pathlib import Path

import numpy as np
import pytest

from ovaleye import link, noise, pam4

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))
import lane  # noqa: E402
import transfer  # noqa: E402

UI = link.UI
START = 4e-9
H0 = 0.08
TAPS = {-1: 0.002, 0: H0, 1: 0.012, 2: -0.004, 3: 0.001}
PATTERN = pam4.prbs7_levels(pam4.PERIOD)
TRANSFER = (np.arange(128) - 64) * 4e-3


def progress(text):
    print(f"test_budget: {text}", flush=True)


def flat_pulse(taps):
    """Trapezoids flat for UI/4 either side of START + k*UI, so h_k is taps[k] there."""
    time = np.arange(0, 24e-9, 1e-12)
    volts = np.zeros_like(time)
    for offset, tap in taps.items():
        volts += tap * np.clip((0.75 * UI - np.abs(time - START - offset * UI)) / (0.5 * UI), 0, 1)
    return link.Pulse(time, volts)


def slicers(memory_mv, kickback_mv, step_mv=0.5):
    """In-place transfer with the given memory bands at the three reads and kickback."""
    memory = {name: np.array(band) * 1e-3 for name, band in zip(transfer.READS, memory_mv)}
    return transfer.Transfer((), (18, 110), {}, memory, step_mv * 1e-3, kickback_mv * 1e-3)


# Widest band read 3 mV (p0 hi at the low far code), so 4 mV, and 0.017 mV of kickback
SLICERS = slicers([[2.5, 1.5, 2.5, 0.5, 2.5, 1.5], [2.5, 1.5, 3.0, -0.5, 2.5, 1.5], [1.5, 1.5, 2.5, 0.5, 0.5, 1.5]],
                  0.017)


def model_budget(corner, monkeypatch, slicers=SLICERS):
    monkeypatch.setenv("SIGNOFF_CORNER", corner)
    static = np.array(link.LEVELS) * sum(TAPS.values())
    phases = [{"thresholds": [-2 * H0, 0.0, 2 * H0]}]
    return lane.budget(PATTERN, flat_pulse(TAPS), static, START, TRANSFER, phases, 0.8e-3, 74e-12, slicers=slicers)


def test_model_budget_of_known_cursors(monkeypatch):
    progress("h0 80 mV, h-1 2, h1 12, h2 -4, h3 1 mV, 4 mV step, 0.8 mV rms, at tt")
    budgets = model_budget("tt", monkeypatch)
    voltage = {item.name: item.value for item in budgets["voltage"]}
    assert voltage["ISI of h1, worst case"] == pytest.approx(-72.0)
    assert voltage["DAC step, half a step"] == pytest.approx(-4.0)
    assert voltage["Slicer memory and kickback"] == pytest.approx(-2 * (2.0 + 0.017))
    assert voltage["Jitter"] == pytest.approx(0.0, abs=1e-9)

    # Check the left line against the hand sum: 2 h0 less 6 sum |h_k|, the threshold errors and 14 sigma
    assert budgets["voltage"][-1].value == pytest.approx(160.0 - 6 * 19.0 - 4.0 - 2 * (2.0 + 0.017) - 11.2)

    # Check the clock path residual: 500 ps bisected eight times, half the last interval
    timing = {item.name: item.value for item in budgets["timing"]}
    assert timing["Clock path residual"] == pytest.approx(-500.0 / 256 / 2)
    assert timing["Slicer aperture"] == pytest.approx(-74.0)
    assert budgets["timing"][-1].value == pytest.approx(1e12 * budgets["figures"]["budget_width_ui"] * UI
                                                        - 25.0 - 74.0 - 24.0 - 500.0 / 512)


# The widest band first, last and nowhere (every read minus one step, so one step is taken),
# each read band and two 0.5 mV steps
@pytest.mark.parametrize("memory_mv, kickback_mv, error_mv", [
    ([[4.5, 1.0, 1.0, 1.0, 1.0, 1.0], [1.0] * 6, [1.0] * 6], 1.05, 2.75 + 1.05),
    ([[1.0] * 6, [1.0] * 6, [1.0, 1.0, 1.0, 1.0, 1.0, 4.5]], 0.2, 2.75 + 0.2),
    ([[-0.5] * 6, [-0.5] * 6, [-0.5] * 6], 14.6, 0.25 + 14.6),
])
def test_threshold_error_follows_the_in_place_reads(memory_mv, kickback_mv, error_mv, monkeypatch):
    progress(f"memory bands {memory_mv} mV, kickback {kickback_mv} mV")
    budgets = model_budget("tt", monkeypatch, slicers(memory_mv, kickback_mv))
    values = {item.name: item.value for item in budgets["voltage"]}
    assert values["Slicer memory and kickback"] == pytest.approx(-2 * error_mv)


def test_budget_without_the_in_place_transfer_fails(monkeypatch):
    progress("no in-place transfer")
    with pytest.raises(lane.Failure, match="memory band"):
        model_budget("tt", monkeypatch, slicers=None)


def test_given_kickback_replaces_the_stated_one(monkeypatch):
    progress("running less stopped of 0.7 mV")
    monkeypatch.setenv("SIGNOFF_CORNER", "tt")
    static = np.array(link.LEVELS) * sum(TAPS.values())
    budgets = lane.budget(PATTERN, flat_pulse(TAPS), static, START, TRANSFER, [{"thresholds": [-2 * H0, 0.0, 2 * H0]}],
                          0.8e-3, 74e-12, kickback=0.7e-3, clock_path=3e-12)
    names = {item.name: item.value for item in budgets["voltage"] + budgets["timing"]}
    assert names["Kickback, running less stopped"] == pytest.approx(-1.4)
    assert names["Clock path residual"] == pytest.approx(-3.0)


def test_channel_cursor_is_below_the_level_step(monkeypatch):
    progress("main cursor of channel and pads")
    cursor = model_budget("tt", monkeypatch)["figures"]["budget_channel_cursor_mv"]
    assert 0.4 * 1e3 * lane.LEVEL_STEP < cursor < 1e3 * lane.LEVEL_STEP


def test_budget_refuses_a_deck_without_its_bisection(monkeypatch, tmp_path):
    progress("clock-delay deck without its repeat line")
    deck = tmp_path / "benches/blocks/clock_delay.sp"
    deck.parent.mkdir(parents=True)
    deck.write_text((lane.ROOT / "benches/blocks/clock_delay.sp").read_text().replace("repeat 8", "repeat"))
    monkeypatch.setattr(lane, "ROOT", tmp_path)
    with pytest.raises(lane.Failure, match="bisection"):
        model_budget("tt", monkeypatch)
