"""Block runs of the model run again once under a mismatch draw"""

import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))

import lane  # noqa: E402
import transfer  # noqa: E402


class FakeCorner:
    name = "tt"
    behavioural = False


def reads_missing(calls, missing):
    def read(place, name, ramp, code=64, stopped=None, codes=None):
        span = (ramp.levels[-1] - ramp.levels[0]) / 2 * len(ramp.levels) / (len(ramp.levels) - 1)
        calls.append((name, round(span, 6)))
        if name in missing:
            raise lane.Failure(f"slicer p1_hi did not flip in {name}")
        return transfer.Read(np.arange(6) * 1e-3, *[None] * 5)
    return read


def test_offsets_widen_the_ramp_once(monkeypatch):
    calls = []
    place = transfer.Place(FakeCorner(), None, [])
    monkeypatch.setattr(transfer, "read", reads_missing(calls, {"slicer_offsets"}))
    offsets = transfer.offsets(place)
    print(f"test_block_retries: offset runs {calls}")
    assert calls == [("slicer_offsets", 0.048), ("slicer_offsets_wide", 0.096)]
    assert offsets == pytest.approx(np.arange(6) * 1e-3)

    # Offsets inside the ramp take one run, and a second miss fails
    calls.clear()
    monkeypatch.setattr(transfer, "read", reads_missing(calls, set()))
    transfer.offsets(place)
    assert calls == [("slicer_offsets", 0.048)]
    monkeypatch.setattr(transfer, "read", reads_missing(calls, {"slicer_offsets", "slicer_offsets_wide"}))
    with pytest.raises(lane.Failure):
        transfer.offsets(place)


def clock_decks(tmp_path, decks, logs):
    def run_deck(corner, name, body, minutes=60):
        decks[name] = body
        folder = tmp_path / name
        folder.mkdir()
        (folder / f"{name}.log").write_text(logs[name])
        return folder
    return run_deck


def test_clock_delay_steps_four_times_as_far_once(tmp_path, monkeypatch):
    decks = {}
    logs = {"clock_delay": "clock_delay: the decision did not flip between 100 ps ahead of and 400 ps after the edge\n",
            "clock_delay_wide": "clock_delay_ps = 101.5\n"}
    monkeypatch.setattr(lane, "run_deck", clock_decks(tmp_path, decks, logs))
    delay = lane.clock_delay(FakeCorner())
    print(f"test_block_retries: clock delay {delay * 1e12:.1f} ps from {list(decks)}")
    assert delay == pytest.approx(101.5e-12)
    assert ".param swing=40m\n" in decks["clock_delay"]
    assert ".param swing=160m\n" in decks["clock_delay_wide"] and "swing=40m" not in decks["clock_delay_wide"]


def test_clock_delay_found_at_once_takes_one_run(tmp_path, monkeypatch):
    decks = {}
    logs = {"clock_delay": "clock_delay_ps = 98.25\n"}
    monkeypatch.setattr(lane, "run_deck", clock_decks(tmp_path, decks, logs))
    assert lane.clock_delay(FakeCorner()) == pytest.approx(98.25e-12)
    assert list(decks) == ["clock_delay"]


def test_clock_delay_missed_twice_fails(tmp_path, monkeypatch):
    logs = {"clock_delay": "no figure\n", "clock_delay_wide": "clock_delay_ps = garbled\n"}
    monkeypatch.setattr(lane, "run_deck", clock_decks(tmp_path, {}, logs))
    with pytest.raises(lane.Failure, match="not a number"):
        lane.clock_delay(FakeCorner())


def test_clock_delay_run_that_fails_in_ngspice_steps_further(tmp_path, monkeypatch):
    decks = {}
    logs = {"clock_delay_wide": "clock_delay_ps = 120.25\n"}
    steps = clock_decks(tmp_path, decks, logs)

    # Fail the first run as ngspice does when q0 never rises and its measure leaves the interval
    def run_deck(corner, name, body, minutes=60):
        if name == "clock_delay":
            raise lane.Failure("ngspice clock_delay failed (Error: measure  q_time  when(WHEN) : out of interval)")
        return steps(corner, name, body, minutes)
    monkeypatch.setattr(lane, "run_deck", run_deck)
    assert lane.clock_delay(FakeCorner()) == pytest.approx(120.25e-12)
    assert list(decks) == ["clock_delay_wide"]
