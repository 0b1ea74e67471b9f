"""Kickback bench: thresholds with the other phase clocked and stopped"""

import math
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))

import kickback  # noqa: E402
import lane  # noqa: E402


def progress(text):
    print(f"test_kickback: {text}", flush=True)


class FakeCorner:
    name = "tt"


def fake_flips(coarse, fine=None, calls=None):
    """slicer_flips stand-in: the coarse runs' thresholds in mV by the phase stopped, and each fine
    run's threshold of its one slicer by run name."""
    def flips(corner, name, centre=0.0, span=0.048, stopped=None, slicers=lane.SLICERS):
        if calls is not None:
            calls.append((name, centre, span, stopped, list(slicers)))
        if name in kickback.RUNS.values():
            assert name == kickback.RUNS[stopped] and span == pytest.approx(0.048)
            return np.array(coarse[stopped], dtype=float) * 1e-3
        assert span == pytest.approx(0.012) and len(slicers) == 1
        return np.array([fine[name] if key in slicers else math.nan for key in lane.SLICERS]) * 1e-3
    return flips


def bench_output(monkeypatch, capsys, coarse, fine=None, calls=None):
    monkeypatch.setattr(lane, "Corner", FakeCorner)
    monkeypatch.setattr(lane, "slicer_flips", fake_flips(coarse, fine, calls))
    code = kickback.main()
    figures = {}
    for line in capsys.readouterr().out.split("\n"):
        if " = " in line:
            name, value = line.split(" = ")
            figures[name] = float(value)
    return code, figures


RUNNING = [7.5, 26.3, -7.2, -10.3, -25.0, 4.4]


# Each stopped run carries decoy thresholds for its own, stopped, phase: a bench that paired a
# slicer with the wrong run would read them. No slicer moves by the fine ramp's trigger.
@pytest.mark.parametrize("stopped_runs, expected, largest", [
    ({1: [7.1, 26.0, -7.5, 99, 99, 99], 0: [-99, -99, -99, -10.1, -24.55, 4.4]},
     [0.4, 0.3, 0.3, -0.2, -0.45, 0.0], 0.45),
    ({1: [7.5, 25.85, -7.2, 99, 99, 99], 0: [-99, -99, -99, -9.9, -25.0, 4.4]},
     [0.0, 0.45, 0.0, -0.4, 0.0, 0.0], 0.45),
])
def test_each_slicer_is_compared_with_the_other_phase_stopped(monkeypatch, capsys, stopped_runs, expected, largest):
    calls = []
    code, figures = bench_output(monkeypatch, capsys, {None: RUNNING, **stopped_runs}, calls=calls)
    found = [figures[f"kickback_p{phase}_{name}_mv"] for phase, name in lane.SLICERS]
    progress(f"differences {found} mV, largest {figures['kickback_mv']} mV, {len(calls)} runs")
    assert code == 0
    assert len(calls) == 3
    assert found == pytest.approx(expected, abs=1e-3)
    assert figures["kickback_mv"] == pytest.approx(largest, abs=1e-3)
    assert figures["threshold_stopped_p1_mid_mv"] == pytest.approx(stopped_runs[0][4], abs=1e-3)
    assert not any(figures[f"kickback_p{phase}_{name}_fine"] for phase, name in lane.SLICERS)


# p1 mid moves one coarse step and is read again on the fine ramp, which gives 1.05 mV or 0.3 mV;
# the largest is then the fine figure or p0 lo's coarse 0.4 mV.
@pytest.mark.parametrize("fine_stopped, difference, largest", [(-25.1, 1.05, 1.05), (-24.35, 0.3, 0.4)])
def test_a_moved_slicer_is_read_again_on_the_fine_ramp(monkeypatch, capsys, fine_stopped, difference, largest):
    coarse = {None: [7.5, 26.3, -7.2, -10.3, -23.33, 4.4],
              1: [7.1, 26.3, -7.2, 99, 99, 99],
              0: [-99, -99, -99, -10.3, -25.44, 4.4]}
    fine = {"kickback_fine_p1_mid_running": -24.05, "kickback_fine_p1_mid_p0_stopped": fine_stopped}
    calls = []
    code, figures = bench_output(monkeypatch, capsys, coarse, fine, calls)
    progress(f"p1 mid {figures['kickback_p1_mid_mv']} mV, largest {figures['kickback_mv']} mV, runs {[call[0] for call in calls]}")
    assert code == 0
    fine_calls = calls[3:]
    assert sorted(call[0] for call in fine_calls) == sorted(fine)
    for name, centre, span, stopped, slicers in fine_calls:
        assert centre == pytest.approx((-23.33 - 25.44) / 2e3 / lane.CTLE_GAIN_GUESS)
        assert stopped == (0 if name.endswith("p0_stopped") else None)
        assert slicers == [(1, "mid")]
    assert figures["kickback_p1_mid_mv"] == pytest.approx(difference, abs=1e-3)
    assert figures["threshold_running_p1_mid_mv"] == pytest.approx(-24.05, abs=1e-3)
    assert figures["kickback_p0_lo_mv"] == pytest.approx(0.4, abs=1e-3)
    assert figures["kickback_mv"] == pytest.approx(largest, abs=1e-3)
    assert [figures[f"kickback_p{phase}_{name}_fine"] for phase, name in lane.SLICERS] == [0, 0, 0, 0, 1, 0]


def test_a_missing_threshold_fails(monkeypatch, capsys):
    coarse = {None: RUNNING,
              1: [7.0, math.nan, -7.9, math.nan, math.nan, math.nan],
              0: [math.nan, math.nan, math.nan, -10.1, -26.5, 4.4]}
    code, figures = bench_output(monkeypatch, capsys, coarse)
    progress(f"exit code {code}, figures {sorted(figures)}")
    assert code == 1
    assert not figures


# The offset deck with one clock held low

@pytest.mark.parametrize("stopped, clocks", [(None, "clock0=1 clock180=1"), (0, "clock0=0 clock180=1"),
                                             (1, "clock0=1 clock180=0")])
def test_the_offset_deck_holds_the_stopped_clock_low(tmp_path, monkeypatch, stopped, clocks):
    decks = {}

    def run_deck(corner, name, body, minutes=60):
        decks[name] = body
        running = [(phase, slicer) for phase, slicer in lane.SLICERS if phase != stopped]
        lines = [f"offset_p{phase}_{slicer}_mv = {index + 1.5}" for index, (phase, slicer) in enumerate(running)]
        (tmp_path / f"{name}.log").write_text("\n".join(lines) + "\n")
        return tmp_path

    monkeypatch.setattr(lane, "run_deck", run_deck)
    flips = lane.slicer_flips(FakeCorner(), "flips", stopped=stopped)
    progress(f"stopped {stopped}: {flips * 1e3} mV")
    assert f".param {clocks}\n" in decks["flips"]
    assert np.isnan(flips).tolist() == [phase == stopped for phase, _ in lane.SLICERS]
    assert flips[~np.isnan(flips)] * 1e3 == pytest.approx(np.arange(len(flips[~np.isnan(flips)])) + 1.5)


def test_only_the_slicers_asked_for_are_read(tmp_path, monkeypatch):
    def run_deck(corner, name, body, minutes=60):
        (tmp_path / f"{name}.log").write_text("offset_p1_mid_mv = -24.5\noffset_p1_lo_mv = 3\n")
        return tmp_path

    monkeypatch.setattr(lane, "run_deck", run_deck)
    flips = lane.slicer_flips(FakeCorner(), "flips", centre=-0.036, span=0.012, stopped=0, slicers=[(1, "mid")])
    progress(f"p1 mid alone: {flips * 1e3} mV")
    assert np.isnan(flips).tolist() == [True, True, True, True, False, True]
    assert flips[4] == pytest.approx(-24.5e-3)


def test_a_stopped_phase_that_still_prints_nothing_for_the_other_fails(tmp_path, monkeypatch):
    def run_deck(corner, name, body, minutes=60):
        (tmp_path / f"{name}.log").write_text("offset_p0_lo_mv = 1\noffset_p0_mid_mv = 2\n")
        return tmp_path

    monkeypatch.setattr(lane, "run_deck", run_deck)
    with pytest.raises(lane.Failure):
        lane.slicer_flips(FakeCorner(), "flips", stopped=1)


# The offset deck on the stand-ins of tests/test_offset_decks.py, one clock held low

def stopped_deck(folder, name, stopped, offsets_mv, memory_mv, **values):
    from test_offset_decks import INSTANCES, SLICER_OFFSETS, deck_run, phase_stand_ins

    body = SLICER_OFFSETS.read_text()
    clocks = ".param clock0=1 clock180=1\n"
    assert body.count(clocks) == 1
    body = body.replace(clocks, f".param clock0={int(stopped != 0)} clock180={int(stopped != 1)}\n")
    shifts = [f"alter @v.{instance}.voffset[dc] = {offset * 1e-3:g}" for instance, offset in zip(INSTANCES, offsets_mv)]
    shifts += [f"alter @v.{instance}.vmemory[dc] = {band * 1e-3:g}" for instance, band in zip(INSTANCES, memory_mv)]
    body = body.replace("* slicer shifts\n", "* slicer shifts\n" + "\n".join(shifts) + "\n")
    text = "\n".join(["* Ovaleye slicer_offsets on stand-ins", phase_stand_ins(),
                      *[f".param {key}={value}" for key, value in values.items()], body, ".end", ""])
    return deck_run(folder, name, text)


@pytest.mark.parametrize("stopped", [0, 1])
def test_a_held_clock_leaves_the_other_phase_alone(tmp_path, stopped):
    from test_offset_decks import NAMES, ramp_expected

    gain, ctle_offset, zero = 0.7, 5, 0.3
    offsets, memory = [7.3, 22.1, -7.2, -10.3, -22.8, 4.4], [0.4, 0, 1.2, 0, 0.8, 0]
    figures, log = stopped_deck(tmp_path, "stopped", stopped, offsets, memory, gain=gain,
                                ctle_offset=f"{ctle_offset}m", zero=f"{zero}m")
    messages = [line for line in log.split("\n") if line.startswith("slicer_offsets:")]
    progress(f"phase {stopped} held low: printed {sorted(figures)}; {messages}")
    for slicer, (name, offset, band) in enumerate(zip(NAMES, offsets, memory)):
        if slicer // 3 == stopped:
            assert f"offset_{name}_mv" not in figures
            assert any(name in line and "did not flip" in line for line in messages)
        else:
            expected, _ = ramp_expected(offset, band, slicer // 3, gain, ctle_offset, zero)
            assert figures[f"offset_{name}_mv"] == pytest.approx([expected[0]], abs=0.01)
