"""Front-end deck of the model bench"""

import re
import sys
from pathlib import Path

import numpy as np
import pytest

from ovaleye import waveform

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))

import lane  # noqa: E402


class DeckCorner:
    name = "tt"
    behavioural = False


def progress(text):
    print(f"test_front_end_deck: {text}", flush=True)


def fake_run(tmp_path, decks, write=True):
    """Stand-in for run_deck that keeps each body and writes a ramp as the CTLE output."""
    def run_deck(corner, name, body, minutes=60):
        decks[name] = body
        if write:
            stop = float(re.search(r"(?m)^tran \S+ (\S+)$", body).group(1))
            time = np.linspace(0.0, stop, 101)
            np.savetxt(tmp_path / f"{name}.txt", np.column_stack([time, 1e-3 * time / stop]))
        return tmp_path
    return run_deck


def test_load_is_six_slicers_in_one_instance():
    progress("slicer load")
    lines = lane.slicer_load("0").split("\n")
    slicers = [line for line in lines if line.startswith("x") and "slicer" in line.split()[9:]]
    assert len(slicers) == 1
    fields = slicers[0].split()
    assert fields[1:3] == ["eq_p", "eq_n"]
    assert fields[5] == "slicer_clk" and fields[-1] == "m=6"
    assert "vclk slicer_clk 0 0" in lines


def test_deck_steps_at_5_ps_over_the_whole_sequence(tmp_path, monkeypatch):
    progress("front-end deck")
    decks = {}
    monkeypatch.setattr(lane, "run_deck", fake_run(tmp_path, decks))
    start, sequence = lane.front_end_sequence()
    t, out = lane.front_end_deck(DeckCorner(), "front_end", sequence, start, cal=False)
    body = decks["front_end"]
    step, stop = re.search(r"(?m)^tran (\S+) (\S+)$", body).groups()
    assert step == "5p"
    assert float(stop) == pytest.approx(start + sequence.size * lane.UI)
    assert "linearize" in body and "vcal cal 0 0" in body
    assert body.count(" slicer m=6") == 1
    assert t[-1] == pytest.approx(float(stop)) and out[-1] == pytest.approx(1e-3)

    # Cal asserted in the residual deck
    lane.front_end_deck(DeckCorner(), "cal_residual", sequence, start, cal=True)
    assert "vcal cal 0 {vdd}" in decks["cal_residual"]


def test_deck_without_output_fails(tmp_path, monkeypatch):
    progress("missing output")
    monkeypatch.setattr(lane, "run_deck", fake_run(tmp_path, {}, write=False))
    start, sequence = lane.front_end_sequence()
    with pytest.raises(waveform.WaveformError):
        lane.front_end_deck(DeckCorner(), "front_end", sequence, start, cal=False)
