"""Lane thresholds at their codes and word latency"""

import math
import sys
from pathlib import Path

import numpy as np
import pytest

from ovaleye import measure, pam4

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))

import lane  # noqa: E402

# Sampling instant of the CI lane at tt (commit becbac1), whose words lined up at offset 11
INSTANT = 2.370e-9
START = 1e-9


def progress(text):
    print(f"test_lane_thresholds: {text}", flush=True)


class FakeCorner:
    name = "tt"
    behavioural = False


# Word latency

@pytest.mark.parametrize("instant", [2.362e-9, INSTANT, 2.384e-9, INSTANT - 60e-12, INSTANT + 60e-12])
def test_the_pipeline_gives_offset_11_at_every_corner_and_shift(instant):
    offset = lane.word_offset(START, instant)
    progress(f"instant {instant * 1e12:.0f} ps: word offset {offset}")
    assert offset == 11


def test_a_later_skip_moves_the_offset_by_whole_words():
    # Falls on pclk0 edges 4, 8, ... lie at 7.37, 11.37, 15.37, 19.37 and 23.37 ns
    offsets = [lane.word_offset(START, INSTANT, skip) for skip in (9e-9, 12e-9, 18e-9, 21e-9)]
    progress(f"skips 9, 12, 18, 21 ns: offsets {offsets}")
    assert offsets == [-5, 3, 11, 19]


def test_an_edge_near_the_skip_or_the_reset_fails():
    with pytest.raises(lane.Failure, match="within one UI of the word skip"):
        lane.word_offset(START, INSTANT, 19.6e-9)
    with pytest.raises(lane.Failure, match="rst's fall"):
        lane.word_offset(START, lane.RESET_FALL - START - 2 * lane.UI + 50e-12)


def test_only_the_pipeline_offset_compares_clean():
    levels = pam4.prbs7_levels(lane.WORDS * lane.SYMBOLS_PER_WORD + 80)
    offset = lane.word_offset(START, INSTANT)
    received = levels[offset:offset + 264]
    assert measure.compare_levels(levels, received, offset, least=254) == (0, 264)

    # The same words one symbol or one word early or late all fail
    for other in (offset - 8, offset - 1, offset + 1, offset + 8):
        errors, compared = measure.compare_levels(levels, levels[other:other + 264], offset, least=254)
        progress(f"words at offset {other} compared at {offset}: {errors} errors in {compared}")
        assert errors > 100


# Threshold runs at the lane's codes

CODES = [[23, 58, 104], [27, 69, 102]]
EXPECTED = [[-0.1717, 0.0003, 0.1682], [-0.1719, -0.0028, 0.1711]]


def recording_flips(calls, missing=()):
    """slicer_flips stand-in that returns each asked slicer's code in mV, and fails on a run named in missing."""
    def flips(corner, name, centre=0.0, span=0.048, code=lane.DAC_ZERO, stopped=None, slicers=lane.SLICERS,
              codes=None):
        calls.append({"name": name, "centre": centre, "span": span, "slicers": list(slicers), "codes": codes})
        if name in missing:
            raise lane.Failure(f"the log printed no offset in {name}")
        return np.array([codes[index] * 1e-3 if slicer in slicers else math.nan
                         for index, slicer in enumerate(lane.SLICERS)])
    return flips


@pytest.mark.parametrize("level", lane.NAMES)
def test_a_level_run_reads_both_phases_at_their_own_codes(monkeypatch, level):
    calls = []
    monkeypatch.setattr(lane, "slicer_flips", recording_flips(calls))
    found = lane.level_thresholds(FakeCorner(), level, CODES, EXPECTED)
    index = lane.NAMES.index(level)
    progress(f"{level}: {found * 1e3} mV from {calls}")
    assert len(calls) == 1
    assert calls[0]["codes"] == [23, 58, 104, 27, 69, 102]
    assert calls[0]["slicers"] == [(0, level), (1, level)]
    assert found * 1e3 == pytest.approx([CODES[0][index], CODES[1][index]])
    assert calls[0]["centre"] == pytest.approx((EXPECTED[0][index] + EXPECTED[1][index]) / 2 / lane.CTLE_GAIN_GUESS)
    assert calls[0]["span"] == pytest.approx(lane.THRESHOLD_SPAN)


def test_exchanged_codes_widen_the_ramp_to_both_thresholds(monkeypatch):
    calls = []
    monkeypatch.setattr(lane, "slicer_flips", recording_flips(calls))
    apart = [[0, 0.048, 0], [0, -0.051, 0]]
    lane.level_thresholds(FakeCorner(), "mid", CODES, apart)
    span = calls[0]["span"] * lane.CTLE_GAIN_GUESS
    progress(f"thresholds 99 mV apart: half span {span * 1e3:.1f} mV at the pins")
    assert calls[0]["centre"] == pytest.approx(-0.0015 / lane.CTLE_GAIN_GUESS)
    assert span == pytest.approx(0.0495 + lane.THRESHOLD_ROOM)


def test_a_flip_outside_the_ramp_widens_it_once(monkeypatch):
    calls = []
    monkeypatch.setattr(lane, "slicer_flips", recording_flips(calls, missing={"threshold_hi"}))
    found = lane.level_thresholds(FakeCorner(), "hi", CODES, EXPECTED)
    progress(f"runs {[call['name'] for call in calls]}")
    assert [call["name"] for call in calls] == ["threshold_hi", "threshold_hi_wide"]
    assert calls[1]["span"] == pytest.approx(2 * calls[0]["span"])
    assert found * 1e3 == pytest.approx([104, 102])

    # A second miss fails
    calls.clear()
    monkeypatch.setattr(lane, "slicer_flips", recording_flips(calls, missing={"threshold_lo", "threshold_lo_wide"}))
    with pytest.raises(lane.Failure):
        lane.level_thresholds(FakeCorner(), "lo", CODES, EXPECTED)


def test_the_deck_gets_one_code_per_slicer(tmp_path, monkeypatch):
    decks = {}

    def run_deck(corner, name, body, minutes=60):
        decks[name] = body
        lines = [f"{figure}_p{phase}_mid{unit} = {value}" for phase, values in ((0, (1.5, -2, 14, 15)), (1, (-2.5, -2, 12, 13)))
                 for figure, unit, value in zip(("offset", "memory", "low_sample", "high_sample"), ("_mv", "_mv", "", ""), values)]
        lines += [f"pins_{end}_mv = {value}" for end, value in (("first_p0", -33), ("last_p0", 33), ("first_p1", -32),
                                                                 ("last_p1", 34))]
        (tmp_path / f"{name}.log").write_text("\n".join(lines) + "\n")
        return tmp_path

    monkeypatch.setattr(lane, "run_deck", run_deck)
    place = lane.in_place(FakeCorner())
    flips = lane.slicer_flips(place, "codes", slicers=[(0, "mid"), (1, "mid")], codes=[1, 2, 3, 4, 5, 127])
    assert ".param code_p0_lo=1 code_p0_mid=2 code_p0_hi=3 code_p1_lo=4 code_p1_mid=5 code_p1_hi=127\n" in decks["codes"]
    assert flips[[1, 4]] * 1e3 == pytest.approx([1.5, -2.5])

    # Without codes every slicer keeps the shared one
    lane.slicer_flips(place, "shared", slicers=[(0, "mid"), (1, "mid")])
    assert ".param code_p0_lo={code} code_p0_mid={code}" in decks["shared"]

    for codes in ([1, 2, 3, 4, 5], [1, 2, 3, 4, 5, 128], [1, 2, 3, 4, 5, 6.5], [-1, 2, 3, 4, 5, 6]):
        with pytest.raises(lane.Failure, match="six codes"):
            lane.slicer_flips(place, "bad", codes=codes)


def test_each_stand_in_dac_follows_its_own_code(tmp_path):
    from test_offset_decks import INSTANCES, NAMES, SLICER_OFFSETS, deck_run, phase_stand_ins, ramp_expected

    # A distinct code on every slicer, so that two codes exchanged or shared move a flip by 4 mV or more
    gain, ctle_offset, zero, step = 0.7, 5, 0.3, 4
    offsets, memory = [7.3, 22.1, -7.2, -10.3, -22.8, 4.4], [0] * 6
    codes = [62, 60, 65, 67, 68, 63]
    body = SLICER_OFFSETS.read_text()
    own = ".param" + "".join(f" code_{name}={{code}}" for name in NAMES) + "\n"
    assert body.count(own) == 1
    body = body.replace(own, ".param" + "".join(f" code_{name}={code}" for name, code in zip(NAMES, codes)) + "\n")
    shifts = [f"alter @v.{instance}.voffset[dc] = {offset * 1e-3:g}" for instance, offset in zip(INSTANCES, offsets)]
    body = body.replace("* slicer shifts\n", "* slicer shifts\n" + "\n".join(shifts) + "\n")
    text = "\n".join(["* Ovaleye slicer_offsets on stand-ins", phase_stand_ins(),
                      f".param gain={gain} ctle_offset={ctle_offset}m zero={zero}m step={step}m", body, ".end", ""])
    figures, log = deck_run(tmp_path, "own_codes", text)
    for slicer, (name, offset, code) in enumerate(zip(NAMES, offsets, codes)):
        expected, _ = ramp_expected(offset + step * (code - lane.DAC_ZERO), 0, slicer // 3, gain, ctle_offset, zero)
        progress(f"{name} at code {code}: {figures.get(f'offset_{name}_mv')} mV, expected {expected[0]:.3f}")
        assert figures[f"offset_{name}_mv"] == pytest.approx([expected[0]], abs=0.01)
