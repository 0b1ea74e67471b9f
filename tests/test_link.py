"""Link model tests"""

import numpy as np
import pytest

from ovaleye import link, pam4

UI = link.UI
START = 1e-9
STEP = 1e-12
H0 = 0.062
LSB = 0.004

PATTERN = pam4.prbs7_levels(127)


def progress(text):
    print(f"test_link: {text}", flush=True)


def tapped_pulse(taps):
    """Triangles of one UI half-width at START + k*UI, so that h_k is exactly taps[k] at START."""
    time = np.arange(0, 20e-9, STEP)
    volts = np.zeros_like(time)
    for offset, tap in taps.items():
        volts += tap * np.clip(1 - np.abs(time - START - offset * UI) / UI, 0, None)
    return link.Pulse(time, volts)


def edged_pulse(rise):
    """Response of a one-symbol pulse with linear edges of the given rise time, launched at START."""
    time = np.arange(0, 20e-9, STEP)
    corners = [0.0, START, START + rise, START + UI, START + UI + rise, time[-1]]
    return link.Pulse(time, H0 * np.interp(time, corners, [0, 0, 1, 1, 0, 0]))


def linear_dac():
    return (np.arange(link.DAC_CODES) - 64) * LSB


def expected_samples(taps, phase):
    symbols = np.arange(phase, 2 * PATTERN.size, 2)
    return sum(tap * PATTERN[(symbols - offset) % PATTERN.size] for offset, tap in taps.items())


# Cursors and eye

def test_cursors_keep_their_side_and_sign():
    for h1 in (0.008, -0.008):
        offsets, cursors = link.cursor_samples(tapped_pulse({0: H0, 1: h1, -1: 0.003}), START)
        taps = dict(zip(offsets.tolist(), cursors))
        assert taps[0] == pytest.approx(H0, abs=1e-9)
        assert taps[1] == pytest.approx(h1, abs=1e-9)
        assert taps[-1] == pytest.approx(0.003, abs=1e-9)
        assert taps[2] == pytest.approx(0.0, abs=1e-9)
    assert offsets[0] == -2 and offsets[-1] == 37


def test_ideal_pulse_gives_level_spacing():
    pulse = tapped_pulse({0: H0})
    for phase in (0, 1):
        samples, sent = link.prbs_eye(PATTERN, pulse, START, phase)
        assert samples.size == 127
        assert np.allclose(samples, H0 * sent, atol=1e-9)
        eyes = link.sub_eyes(samples, sent)
        progress(f"ideal pulse, phase {phase}: sub-eyes {[round(float(height) * 1e3, 3) for height, _ in eyes]} mV")
        for (height, centre), expected in zip(eyes, (-2 * H0, 0.0, 2 * H0)):
            assert height == pytest.approx(2 * H0, abs=1e-9)
            assert centre == pytest.approx(expected, abs=1e-9)


@pytest.mark.parametrize("taps", [{0: H0, 1: 0.008}, {0: H0, 1: -0.008},
                                  {0: H0, 1: 0.008, -1: 0.005}, {0: H0, 1: 0.005, -1: 0.008},
                                  {0: H0, 1: -0.004, 2: 0.003}])
def test_post_and_precursors_close_the_eye_exactly(taps):
    """Each phase sees every run of three PRBS7 symbols, so each sub-eye loses 2*3*sum(|h_k|), k != 0."""
    pulse = tapped_pulse(taps)
    closure = 6 * sum(abs(tap) for offset, tap in taps.items() if offset != 0)
    for phase in (0, 1):
        samples, sent = link.prbs_eye(PATTERN, pulse, START, phase)
        assert np.allclose(samples, expected_samples(taps, phase), atol=1e-9)
        for height, _ in link.sub_eyes(samples, sent):
            assert height == pytest.approx(2 * H0 - closure, abs=1e-9)
    progress(f"taps {taps}: every sub-eye {(2 * H0 - closure) * 1e3:.1f} mV")


def test_swapped_sign_of_h1_is_seen():
    plus, _ = link.prbs_eye(PATTERN, tapped_pulse({0: H0, 1: 0.008}), START, 0)
    minus, _ = link.prbs_eye(PATTERN, tapped_pulse({0: H0, 1: -0.008}), START, 0)
    previous = PATTERN[(np.arange(0, 254, 2) - 1) % 127]
    assert np.allclose(plus - minus, 2 * 0.008 * previous, atol=1e-9)


def test_static_compression():
    pulse = tapped_pulse({0: H0})
    linear = H0 * np.array([-3.0, -1.0, 1.0, 3.0])

    # identity and pure gain
    plain, sent = link.prbs_eye(PATTERN, pulse, START, 0)
    same, _ = link.prbs_eye(PATTERN, pulse, START, 0, static=linear)
    half, _ = link.prbs_eye(PATTERN, pulse, START, 0, static=linear / 2)
    assert np.allclose(same, plain, atol=1e-12)
    assert np.allclose(half, plain / 2, atol=1e-12)

    # outer levels 10 % low
    squeezed, _ = link.prbs_eye(PATTERN, pulse, START, 0, static=linear * [0.9, 1, 1, 0.9])
    heights = [height for height, _ in link.sub_eyes(squeezed, sent)]
    assert heights == pytest.approx([1.7 * H0, 2 * H0, 1.7 * H0], abs=1e-9)

    # beyond the outer points along the outer segment
    taps = {0: H0, 1: -0.01}
    outer, sent = link.prbs_eye(PATTERN, tapped_pulse(taps), START, 0, static=linear * [0.9, 1, 1, 0.9])
    raw = expected_samples(taps, 0)
    gain = H0 - 0.01
    top = raw > 3 * gain
    assert np.any(top)
    slope = (2.7 * H0 - H0) / (3 * gain - gain)
    assert np.allclose(outer[top], 2.7 * H0 + slope * (raw[top] - 3 * gain), atol=1e-9)


def test_sub_eyes_pick_the_worst_in_either_order():
    levels = np.array([-3, -3, -1, -1, 1, 1, 3, 3])
    samples = np.array([-3.1, -2.8, -1.2, -0.7, 0.9, 1.3, 2.6, 3.2])
    expected = [(-1.2 + 2.8, (-1.2 - 2.8) / 2), (0.9 + 0.7, (0.9 - 0.7) / 2), (2.6 - 1.3, (2.6 + 1.3) / 2)]
    for order in (slice(None), slice(None, None, -1)):
        eyes = link.sub_eyes(samples[order], levels[order])
        for (height, centre), (want_height, want_centre) in zip(eyes, expected):
            assert height == pytest.approx(want_height)
            assert centre == pytest.approx(want_centre)


# Centring

def test_centre_codes_of_an_ideal_pulse():
    samples, _ = link.prbs_eye(PATTERN, tapped_pulse({0: H0}), START, 0)
    found = link.centre_codes(samples, linear_dac())
    progress("ideal pulse codes " + ", ".join(f"{item.name} {item.code} [{item.first}, {item.last}]" for item in found))
    assert [item.code for item in found] == [33, 64, 95]
    assert [(item.first, item.last) for item in found] == [(18, 48), (49, 79), (80, 110)]
    assert not any(item.narrow for item in found)


def test_centre_codes_follow_the_dac_sign_and_gain():
    samples, _ = link.prbs_eye(PATTERN, tapped_pulse({0: H0}), START, 0)
    double = link.centre_codes(samples, 2 * linear_dac())
    assert [item.code for item in double] == [48, 64, 79]
    with pytest.raises(ValueError):
        link.centre_codes(samples, -linear_dac())


def test_slicer_offset_moves_its_code_by_offset_over_step():
    """A slicer that flips at +8 mV with its DAC at code 64 needs its DAC 8 mV lower to flip at 0."""
    samples, _ = link.prbs_eye(PATTERN, tapped_pulse({0: H0}), START, 0)
    for offsets, expected in (((0.0, 0.008, 0.0), [33, 62, 95]), ((-0.012, 0.0, 0.02), [36, 64, 90])):
        found = link.centre_codes(samples, linear_dac(), offsets)
        progress(f"offsets {offsets}: codes {[item.code for item in found]}")
        assert [item.code for item in found] == expected
    zero_shift = linear_dac() + 0.05
    assert [item.code for item in link.centre_codes(samples, zero_shift)] == [33, 64, 95]
    with pytest.raises(ValueError):
        link.centre_codes(samples, linear_dac(), (0.0, np.nan, 0.0))


def test_narrow_eye_is_flagged():
    samples, _ = link.prbs_eye(PATTERN, tapped_pulse({0: H0, 1: 0.019}), START, 1)
    found = link.centre_codes(samples, linear_dac())
    progress(f"10 mV sub-eyes: runs of {[item.width for item in found]} codes")
    assert all(item.narrow for item in found)


def test_band_cut_off_at_a_dac_end_is_flagged():
    """With half the DAC's gain the outer sub-eyes lie partly beyond codes 0 and 127."""
    samples, _ = link.prbs_eye(PATTERN, tapped_pulse({0: H0}), START, 0)
    found = link.centre_codes(samples, 0.5 * linear_dac())
    progress("half-gain DAC runs " + ", ".join(f"{item.name} [{item.first}, {item.last}]" for item in found))
    lo, mid, hi = found
    assert lo.first == 0 and hi.last == link.DAC_CODES - 1
    assert lo.flagged and hi.flagged and not mid.flagged
    assert not (lo.narrow or hi.narrow)
    assert not any(item.flagged for item in link.centre_codes(samples, linear_dac()))


def test_closed_eye_can_still_count_true():
    """Closed by 26 mV, the overlapping levels balance and the count holds its target over 7 codes."""
    samples, sent = link.prbs_eye(PATTERN, tapped_pulse({0: H0, 1: 0.025}), START, 1)
    assert [height for height, _ in link.sub_eyes(samples, sent)] == pytest.approx([-0.026] * 3, abs=1e-9)
    found = link.centre_codes(samples, linear_dac())
    progress(f"closed sub-eyes: runs of {[item.width for item in found]} codes, flagged {[item.narrow for item in found]}")
    assert [(item.first, item.last) for item in found] == [(30, 36), (61, 67), (92, 98)]
    assert not any(item.narrow for item in found)


def test_widest_run_wins_in_either_order():
    samples, _ = link.prbs_eye(PATTERN, tapped_pulse({0: H0}), START, 0)
    for glitch, first, last, code in ((range(58, 60), 60, 79, 69), (range(70, 72), 49, 69, 59)):
        transfer = linear_dac()
        transfer[list(glitch)] = 0.1
        mid = link.centre_codes(samples, transfer)[1]
        assert (mid.first, mid.last, mid.code) == (first, last, code)


# Eye width

@pytest.mark.parametrize("eye, threshold, width", [(1, 0.0, 1 - 0.5 * 0.2), (2, 2 * H0, 1 - 0.2 * 2 / 3),
                                                  (0, -2 * H0, 1 - 0.2 * 2 / 3), (1, H0 / 2, 1 - 0.75 * 0.2),
                                                  (1, 1.5 * H0, 0.0)])
def test_eye_width_of_linear_edges(eye, threshold, width):
    """Edges of 100 ps (0.2 UI): the worst PRBS7 transitions shut each sub-eye over a known part of them."""
    pulse = edged_pulse(100e-12)
    centre = START + (UI + 100e-12) / 2
    found = link.eye_width(PATTERN, pulse, centre, 0, eye, threshold)
    progress(f"sub-eye {eye} at {threshold * 1e3:.0f} mV: {found:.4f} UI, expected {width:.4f} UI")
    assert found == pytest.approx(width, abs=0.005)


# Garbled input

def test_garbled_input_fails():
    time = np.arange(0, 10e-9, STEP)
    good = tapped_pulse({0: H0})
    samples, sent = link.prbs_eye(PATTERN, good, START, 0)
    calls = [
        lambda: link.Pulse(time, np.zeros(5)),
        lambda: link.Pulse(time[::-1], good.volts[:time.size]),
        lambda: link.Pulse(time, np.where(time > START, np.nan, 0.0)),
        lambda: link.Pulse(time, -good.volts[:time.size]),
        lambda: link.cursor_samples(good, 30e-9),
        lambda: link.prbs_eye([], good, START, 0),
        lambda: link.prbs_eye([0, 2, 1], good, START, 0),
        lambda: link.prbs_eye(PATTERN, good, START, 2),
        lambda: link.prbs_eye(PATTERN, good, START, 0, static=[1, 2, 3]),
        lambda: link.prbs_eye(PATTERN, good, START, 0, static=[0.3, 0.1, -0.1, -0.3]),
        lambda: link.sub_eyes(samples[:-1], sent),
        lambda: link.sub_eyes(samples[sent != 3], sent[sent != 3]),
        lambda: link.centre_codes(samples, linear_dac()[:100]),
        lambda: link.centre_codes(samples, np.full(link.DAC_CODES, np.nan)),
        lambda: link.centre_codes(samples[:100], linear_dac()),
        lambda: link.centre_codes([], linear_dac()),
        lambda: link.eye_width(PATTERN, good, START, 0, 3, 0.0),
        lambda: link.eye_width(PATTERN, good, START, 0, 1, np.nan),
    ]
    for index, call in enumerate(calls):
        with pytest.raises(ValueError):
            call()
            pytest.fail(f"garbled case {index} passed")
