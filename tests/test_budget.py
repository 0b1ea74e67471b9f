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
    """In-place reads of unit slicers with the given memory bands at the three reads and kickback."""
    memory = {name: np.array(band) * 1e-3 for name, band in zip(transfer.READS, memory_mv)}
    unit = tuple(transfer.SlicerTransfer(0.0, 1.0, 1.0) for _ in transfer.SLICERS)
    return transfer.Transfer(unit, (18, 110), {}, memory, step_mv * 1e-3, kickback_mv * 1e-3)


STATIC = np.array(link.LEVELS) * sum(TAPS.values())
# Phase 0's smallest worst-case sub-eye, whose slicer's band the budget takes
EYE = int(np.argmin(noise.pda_sub_eyes(flat_pulse(TAPS), START, STATIC, 0.8e-3, lane.JITTER_RMS, lane.JITTER_PEAK)[1]))
SLICERS = slicers([[2.5, 1.5, 2.5, 0.5, 2.5, 1.5], [2.5, 1.5, 3.0, -0.5, 2.5, 1.5], [1.5, 1.5, 2.5, 0.5, 0.5, 1.5]],
                  0.017)


def model_budget(corner, monkeypatch, reads=SLICERS):
    monkeypatch.setenv("SIGNOFF_CORNER", corner)
    phases = [{"thresholds": [-2 * H0, 0.0, 2 * H0]}]
    found = lane.slicer_runs(reads)
    return lane.budget(PATTERN, flat_pulse(TAPS), STATIC, START, TRANSFER, phases, 0.8e-3, 74e-12,
                       kickback=found.kickback, memory=found.memory[:3], kickback_resolution=reads.kickback_resolution())


def test_model_budget_of_known_cursors(monkeypatch):
    progress("h0 80 mV, h-1 2, h1 12, h2 -4, h3 1 mV, 4 mV step, 0.8 mV rms, at tt")
    budgets = model_budget("tt", monkeypatch)
    voltage = {item.name: item.value for item in budgets["voltage"]}
    band = max(SLICERS.memory[name][EYE] for name in transfer.READS) * 1e3 + 1.0
    kickback = 0.017 + 0.75
    assert voltage["ISI of h1, worst case"] == pytest.approx(-72.0)
    assert voltage["DAC step, half a step"] == pytest.approx(-4.0)
    assert voltage["Slicer memory and kickback"] == pytest.approx(-2 * (band / 2 + kickback))
    assert voltage["Jitter"] == pytest.approx(0.0, abs=1e-9)

    # Check the left line against the hand sum: 2 h0 less 6 sum |h_k|, the threshold errors and 14 sigma
    assert budgets["voltage"][-1].value == pytest.approx(160.0 - 6 * 19.0 - 4.0 - 2 * (band / 2 + kickback) - 11.2)

    # Check the clock path residual: 500 ps bisected eight times, half the last interval
    timing = {item.name: item.value for item in budgets["timing"]}
    assert timing["Clock path residual"] == pytest.approx(-500.0 / 256 / 2)
    assert timing["Slicer aperture"] == pytest.approx(-74.0)
    assert budgets["timing"][-1].value == pytest.approx(1e12 * budgets["figures"]["budget_width_ui"] * UI
                                                        - 25.0 - 74.0 - 24.0 - 500.0 / 512)


def bands_with(read, slicer, widest):
    """Bands of 1 mV at every read but widest at one slicer of one read."""
    bands = [[1.0] * 6 for _ in transfer.READS]
    bands[read][slicer] = widest
    return bands


# The widest band on the budget's own slicer at the first and last read, on a phase 1 slicer,
# and nowhere (every read one step short, so one step is taken); each band gets two 0.5 mV steps
# and the kickback one and a half
@pytest.mark.parametrize("memory_mv, kickback_mv, error_mv", [
    (bands_with(0, EYE, 4.5), 1.05, 2.75 + 1.05 + 0.75),
    (bands_with(2, EYE, 4.5), 0.2, 2.75 + 0.2 + 0.75),
    (bands_with(2, 3 + EYE, 4.5), 0.2, 1.0 + 0.2 + 0.75),
    ([[-0.5] * 6, [-0.5] * 6, [-0.5] * 6], 14.6, 0.25 + 14.6 + 0.75),
])
def test_threshold_error_follows_the_in_place_reads(memory_mv, kickback_mv, error_mv, monkeypatch):
    progress(f"memory bands {memory_mv} mV, kickback {kickback_mv} mV")
    budgets = model_budget("tt", monkeypatch, slicers(memory_mv, kickback_mv))
    values = {item.name: item.value for item in budgets["voltage"]}
    assert values["Slicer memory and kickback"] == pytest.approx(-2 * error_mv)


def test_budget_without_the_in_place_reads_fails(monkeypatch):
    progress("no memory band, kickback or kickback resolution")
    monkeypatch.setenv("SIGNOFF_CORNER", "tt")
    phases = [{"thresholds": [-2 * H0, 0.0, 2 * H0]}]
    with pytest.raises(lane.Failure, match="memory band"):
        lane.budget(PATTERN, flat_pulse(TAPS), STATIC, START, TRANSFER, phases, 0.8e-3, 74e-12)
    with pytest.raises(lane.Failure, match="resolution"):
        lane.budget(PATTERN, flat_pulse(TAPS), STATIC, START, TRANSFER, phases, 0.8e-3, 74e-12, kickback=0.7e-3,
                    memory=[0.0] * 3)


@pytest.mark.parametrize("step_mv", [0.2, 0.5, 1.0])
def test_kickback_term_grows_by_its_resolution(step_mv, monkeypatch):
    # The error e grows by exactly the resolution, and the budget closes the sub-eye by 2 e
    coarse = slicers([[1.0] * 6] * 3, 0.4, step_mv)
    resolution = coarse.kickback_resolution()
    progress(f"fine step {step_mv} mV: kickback resolution {resolution * 1e3:.3f} mV")
    assert resolution == pytest.approx(1.5 * step_mv * 1e-3)
    found = lane.slicer_runs(coarse)
    runs = [lane.budget(PATTERN, flat_pulse(TAPS), STATIC, START, TRANSFER, [{"thresholds": [-2 * H0, 0.0, 2 * H0]}],
                        0.8e-3, 74e-12, kickback=found.kickback, memory=found.memory[:3], kickback_resolution=value)
            for value in (0.0, resolution)]
    terms = [{item.name: item.value for item in budgets["voltage"]} for budgets in runs]
    assert terms[0]["Slicer memory and kickback"] - terms[1]["Slicer memory and kickback"] == \
        pytest.approx(2 * resolution * 1e3, abs=1e-9)
    assert runs[0]["voltage"][-1].value - runs[1]["voltage"][-1].value == pytest.approx(2 * resolution * 1e3, abs=1e-9)
    for name in terms[0]:
        if name not in ("Slicer memory and kickback", "Sub-eye left, lo", "Sub-eye left, mid", "Sub-eye left, hi"):
            assert terms[0][name] == terms[1][name], name


def test_given_clock_path_replaces_the_bisection(monkeypatch):
    progress("clock path residual of 3 ps given")
    monkeypatch.setenv("SIGNOFF_CORNER", "tt")
    budgets = lane.budget(PATTERN, flat_pulse(TAPS), STATIC, START, TRANSFER, [{"thresholds": [-2 * H0, 0.0, 2 * H0]}],
                          0.8e-3, 74e-12, kickback=0.7e-3, memory=[0.0] * 3, clock_path=3e-12,
                          kickback_resolution=0.3e-3)
    names = {item.name: item.value for item in budgets["voltage"] + budgets["timing"]}
    assert names["Slicer memory and kickback"] == pytest.approx(-2.0)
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


@pytest.mark.parametrize("own, other", [((6e-3, 5e-3), (2e-3, 1e-3)), ((2e-3, 1e-3), (6e-3, 5e-3))])
def test_own_slicer_step_and_memory(own, other, monkeypatch):
    # Give the budget's sub-eye one step and band and the other slicers another, so half its step
    # and half its band plus 0.2 mV of kickback and 0.1 mV of its resolution are each taken twice
    monkeypatch.setenv("SIGNOFF_CORNER", "tt")
    static = np.array(link.LEVELS) * sum(TAPS.values())
    pulse = flat_pulse(TAPS)
    eye = int(np.argmin(noise.pda_sub_eyes(pulse, START, static, 0.8e-3, lane.JITTER_RMS, lane.JITTER_PEAK)[1]))
    steps, bands = np.full(3, other[0]), np.full(3, other[1])
    steps[eye], bands[eye] = own
    rows = (np.arange(128) - 64)[None, :] * steps[:, None]
    phases = [{"thresholds": [-2 * H0, 0.0, 2 * H0]}]
    budgets = lane.budget(PATTERN, pulse, static, START, rows, phases, 0.8e-3, 74e-12, kickback=0.2e-3, memory=bands,
                          kickback_resolution=0.1e-3)
    names = {item.name: item.value for item in budgets["voltage"]}
    assert names["DAC step, half a step"] == pytest.approx(-2 * own[0] / 2 * 1e3)
    assert names["Slicer memory and kickback"] == pytest.approx(-2 * (own[1] / 2 + 0.3e-3) * 1e3)
    progress(f"sub-eye {eye}: its own {own[0] * 1e3:.0f} mV step and {own[1] * 1e3:.0f} mV band")
    with pytest.raises(lane.Failure):
        lane.budget(PATTERN, pulse, static, START, rows[:2], phases, 0.8e-3, 74e-12, kickback=0.2e-3, memory=bands,
                    kickback_resolution=0.1e-3)
