"""Model slicers on their own transfers"""

import numpy as np
import pytest

from ovaleye import link, slicers, transfer

LSB = 0.004
DAC = (np.arange(128) - 64) * LSB

# One phase: 31 samples at -3, 32 at each other level, so every target count is met inside a sub-eye
SAMPLES = np.repeat([-0.3, -0.1, 0.1, 0.3], [31, 32, 32, 32])
LEVELS = np.repeat([-3, -1, 1, 3], [31, 32, 32, 32])


def progress(text):
    print(f"test_slicers: {text}", flush=True)


def phase(mid_below, mid_above):
    return [transfer.SlicerTransfer(0.0123, 1.25, 1.0), transfer.SlicerTransfer(-0.0071, mid_below, mid_above),
            transfer.SlicerTransfer(0.0, 0.8, 1.2)]


@pytest.mark.parametrize("below, above, first, last", [(0.9, 1.3, 39, 84), (1.3, 0.9, 47, 93)])
def test_centring_on_unequal_gains(below, above, first, last):
    # Work the runs by hand: lo flips at 0.0123 + 1.25 * 4 mV * (code - 64) and counts 96 of 127
    # from code 2 (-297.7 mV) to 41 (-102.7 mV); mid counts 64 from the first to the last code of
    # the case; hi flips at 1.2 * 4 mV * (code - 64) and counts 32 from 85 (100.8 mV) to 126 (297.6 mV)
    found = slicers.centre_codes(SAMPLES, DAC, phase(below, above), (0.0, 0.0, 0.0))
    assert [(item.first, item.last) for item in found] == [(2, 41), (first, last), (85, 126)]
    assert [item.code for item in found] == [21, (first + last) // 2, 105]
    progress(f"mid gains {below} below and {above} above: codes {[item.code for item in found]}")

    # The mean gain of the slicers places mid elsewhere
    mean = np.mean([[item.gain_below, item.gain_above] for item in phase(below, above)])
    shared = DAC[64] + mean * (DAC - DAC[64])
    plain = link.centre_codes(SAMPLES, shared, [item.offset for item in phase(below, above)])
    assert plain[1].code != found[1].code


def test_memory_band_narrows_the_runs():
    # Half of a 10 mV band is one code of lo's 5 mV step: code 2 lets a -3 sample after a low
    # decision count, and code 41 drops a -1 sample after a high one
    found = slicers.centre_codes(SAMPLES, DAC, phase(0.9, 1.3), (0.010, 0.0, 0.0))
    assert (found[0].first, found[0].last, found[0].code) == (3, 40, 21)
    half = slicers.centre_codes(SAMPLES, DAC, phase(0.9, 1.3), (0.0044, 0.0, 0.0))
    assert (half[0].first, half[0].last) == (2, 41)
    progress("a 10 mV band takes one code off each end of lo's run, a 4.4 mV band none")


@pytest.mark.parametrize("band", [0.003, -0.003])
def test_memory_band_comes_off_a_margin(band):
    # Mid at 20 mV in a sub-eye from -100 to 100 mV: twice the nearer 80 mV less the 3 mV band
    margins = slicers.memory_margins(SAMPLES, LEVELS, [-0.2, 0.02, 0.2], [0.0, band, 0.0])
    assert margins == pytest.approx([0.2, 0.157, 0.2])
    progress(f"a {band * 1e3:+.0f} mV band leaves mid 157 mV of its 160 mV margin")


def test_decisions_follow_the_previous_one():
    # A 4 mV band alternates samples 1 mV either side of the flip, and a band of -4 mV holds
    # them at their first decision
    assert slicers.decisions(np.full(4, 0.001), np.array([0.0]), 0.004)[:, 0].tolist() == [False, True, False, True]
    assert slicers.decisions(np.full(4, -0.001), np.array([0.0]), 0.004)[:, 0].tolist() == [True, False, True, False]
    assert not slicers.decisions(np.full(4, -0.001), np.array([0.0]), -0.004).any()
    assert slicers.decisions(np.full(4, 0.001), np.array([0.0]), -0.004).all()
    assert slicers.decisions(np.full(4, 0.001), np.array([0.0]), 0.0015).all()
    counts = slicers.window_counts(SAMPLES, np.array([-0.2, 0.0, 0.2]), 0.0)
    assert counts.tolist() == [768, 512, 256]


def test_far_run_gives_each_slicer_its_gain():
    offsets = [0.01, -0.02, 0.0, 0.005, 0.0, -0.01]
    gains = [1.1, 1.2, 1.3, 1.05, 1.25, 1.15]
    flips = [offset + gain * (DAC[20] - DAC[64]) for offset, gain in zip(offsets, gains)]
    found = slicers.from_far_run(DAC, offsets, (20, flips), 0.003, 0.00002)
    assert [item.gain_below for item in found.transfers] == pytest.approx(gains)
    assert [item.gain_above for item in found.transfers] == pytest.approx(gains)
    assert [item.offset for item in found.transfers] == pytest.approx(offsets)
    assert found.memory == (0.003,) * 6 and found.far_codes == (20,) * 6 and found.kickback == 0.00002
    with pytest.raises(ValueError, match="negative threshold"):
        slicers.from_far_run(DAC, offsets, (100, flips), 0.003, 0.0)
    with pytest.raises(ValueError):
        slicers.from_far_run(DAC, offsets[:5], (20, flips[:5]), 0.003, 0.0)


@pytest.mark.parametrize("order", [(0, 1), (1, 0)])
def test_dac_reach_takes_the_smaller_phase(order):
    # lo of one phase reaches -307.7 mV at code 0 and is trained at -200 mV, 107.7 mV of room;
    # the other's reaches -0.02 - 1.1 * 256 = -301.6 mV from -250 mV, 51.6 mV. hi reaches
    # 1.2 * 252 = 302.4 mV from 200 mV, and 0.01 + 1.0 * 252 = 262 mV from 250 mV, 12 mV.
    phases = [(phase(1.0, 1.0), [-0.2, 0.0, 0.2]),
              ([transfer.SlicerTransfer(-0.02, 1.1, 1.1), transfer.SlicerTransfer(0.0, 1.0, 1.0),
                transfer.SlicerTransfer(0.01, 1.0, 1.0)], [-0.25, 0.0, 0.25])]
    ordered = [phases[index] for index in order]
    low, high = slicers.dac_reach(DAC, [item for transfers, _ in ordered for item in transfers],
                                  [value for _, trained in ordered for value in trained])
    assert low == pytest.approx(0.0516) and high == pytest.approx(0.012)


def test_garbled_slicers_fail():
    good = slicers.from_far_run(DAC, [0.0] * 6, (20, [-0.2] * 6), 0.003, 0.0)
    assert slicers.checked(good) == good
    with pytest.raises(ValueError):
        slicers.checked(good._replace(memory=(0.003,) * 5))
    with pytest.raises(ValueError):
        slicers.checked(good._replace(memory=(float("nan"),) * 6))
    with pytest.raises(ValueError):
        slicers.checked(good._replace(transfers=good.transfers[:1] + ((0.0, -1.0, 1.0),) + good.transfers[2:]))
    with pytest.raises(ValueError):
        slicers.memory_margins(SAMPLES, LEVELS, [-0.2, 0.0, 0.2], [0.0, 0.0])
    with pytest.raises(ValueError):
        slicers.centre_codes(SAMPLES, DAC, phase(1.0, 1.0)[:2], (0.0, 0.0, 0.0))
    with pytest.raises(ValueError):
        slicers.decisions(np.array([0.0, np.nan]), np.array([0.0]), 0.001)
