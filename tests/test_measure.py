"""Lane measurement tests"""

import math
from pathlib import Path

import numpy as np
import pytest

from ovaleye.measure import (MeasureError, compare_levels, energy_pj_per_bit, eye_width_ui, eye_window,
                             slicer_margins, smallest_margin, sub_eye_heights, symbols_from_words, words_from_bits,
                             words_from_waveforms, worst_sub_eye)
from ovaleye.waveform import WaveformError, read_wrdata

CASES = Path(__file__).parent / "cases"
GRAY_BITS = {-3: (0, 0), -1: (0, 1), 1: (1, 1), 3: (1, 0)}
UI = 500e-12


def random_levels(count, seed):
    return np.random.default_rng(seed).choice([-3, -1, 1, 3], size=count)


def pack(levels, order):
    words = []
    for group in np.reshape(levels, (-1, len(order))):
        word = 0
        for level, (msb, lsb) in zip(group, order):
            high, low = GRAY_BITS[int(level)]
            word |= high << msb | low << lsb
        words.append(word)
    return np.array(words)


def test_symbols_from_a_known_word():
    order = [(2 * k + 1, 2 * k) for k in range(8)]
    levels = symbols_from_words([0x00B4], order)
    print(f"0x00B4 -> {levels.tolist()}")
    assert list(levels) == [-3, -1, 1, 3, -3, -3, -3, -3]

    # swap msb and lsb of every symbol
    swapped = symbols_from_words([0x00B4], [(low, high) for high, low in order])
    assert list(swapped) == [-3, 3, 1, -1, -3, -3, -3, -3]


def test_symbols_round_trip_in_an_interleaved_order():
    order = [(15 - k, 7 - k) for k in range(8)]
    sent = random_levels(8 * 40, seed=3)
    received = symbols_from_words(pack(sent, order), order)
    print(f"round trip of {sent.size} symbols")
    assert np.array_equal(received, sent)
    bits = {k: (pack(sent, order) >> k) & 1 for k in range(16)}
    assert np.array_equal(symbols_from_words(bits, order), sent)

    with pytest.raises(MeasureError, match="repeats a bit"):
        symbols_from_words([0], [(1, 0), (1, 2)])
    with pytest.raises(MeasureError, match="repeats a bit or leaves"):
        symbols_from_words([0], [(16, 0)])
    with pytest.raises(MeasureError, match="non-empty"):
        symbols_from_words([], order)
    with pytest.raises(MeasureError, match="out of range"):
        symbols_from_words([1 << 16], order)


def test_words_from_bits_and_waveforms():
    words = np.array([0x0001, 0x8000, 0xA5C3, 0xFFFF])
    bits = {k: (words >> k) & 1 for k in range(16)}
    print(f"words {[hex(w) for w in words_from_bits(bits)]}")
    assert np.array_equal(words_from_bits(bits), words)

    # build CMOS node voltages that hold each word for 4 ns
    t = np.linspace(0, 16e-9, 1601)
    slot = np.minimum((t // 4e-9).astype(int), 3)
    waveforms = {k: 1.2 * ((words[slot] >> k) & 1) for k in range(16)}
    word_times = np.array([2e-9, 6e-9, 10e-9, 14e-9])
    assert np.array_equal(words_from_waveforms(t, waveforms, word_times, 1.2), words)

    # an undecided bit or a missing one must fail
    waveforms[9] = waveforms[9] * 0 + 0.6
    with pytest.raises(WaveformError, match="undecided"):
        words_from_waveforms(t, waveforms, word_times, 1.2)
    del bits[4]
    with pytest.raises(MeasureError, match=r"missing \[4\]"):
        words_from_bits(bits)
    bits[4] = np.array([0, 2, 0, 0])
    with pytest.raises(MeasureError, match="bit 4"):
        words_from_bits(bits)


def test_compare_counts_errors_at_the_given_offset():
    sent = random_levels(1200, seed=7)
    received = sent[24:24 + 800].copy()
    received[[5, 300, 799]] = -received[[5, 300, 799]]
    errors, compared = compare_levels(sent, received, 24, least=800)
    print(f"offset 24: {errors} errors in {compared} symbols")
    assert (errors, compared) == (3, 800)

    # one symbol or one word off counts most symbols wrong
    for offset in (16, 23, 25, 32):
        errors, compared = compare_levels(sent, received, offset, least=800)
        print(f"offset {offset}: {errors} errors")
        assert errors > 400


def test_compare_counts_every_received_symbol():
    sent = random_levels(170, seed=5)
    received = sent[:160].copy()
    received[150:] = -received[150:]
    assert compare_levels(sent, received, 0, least=160) == (10, 160)
    assert compare_levels(sent, sent[10:], 10, least=160) == (0, 160)
    with pytest.raises(MeasureError, match="offset 11 needs 171 sent symbols for 160 received, 170 given"):
        compare_levels(sent, received, 11, least=160)
    with pytest.raises(MeasureError, match="only 160 symbols received, 200 required"):
        compare_levels(sent, received, 0, least=200)


def test_compare_rejects_bad_input():
    sent = random_levels(100, seed=1)
    print("empty and invalid levels and offsets")
    with pytest.raises(MeasureError, match="received: need a non-empty"):
        compare_levels(sent, [], 0, least=1)
    with pytest.raises(MeasureError, match="sent: need a non-empty"):
        compare_levels([], sent, 0, least=1)
    with pytest.raises(MeasureError, match="level 2 at index 3"):
        compare_levels(sent, [1, 3, -1, 2], 0, least=1)
    with pytest.raises(MeasureError, match="least >= 1"):
        compare_levels(sent, sent, 0, least=0)
    for offset in (-1, 1.0, None, "11"):
        with pytest.raises(MeasureError, match="whole number"):
            compare_levels(sent, sent[:50], offset, least=1)


def phase_samples():
    samples = {
        -3: [-0.125, -0.115, -0.120],
        -1: [-0.045, -0.032, -0.040],
        1: [0.036, 0.047, 0.040],
        3: [0.112, 0.130, 0.121],
    }
    levels = np.repeat([-3, -1, 1, 3], 3)
    values = np.concatenate([samples[level] for level in (-3, -1, 1, 3)])
    shuffle = np.random.default_rng(4).permutation(levels.size)
    return values[shuffle], levels[shuffle]


def test_sub_eye_heights_known_answer():
    values, levels = phase_samples()
    heights, centres = np.transpose(sub_eye_heights(values, levels))
    print(f"sub-eyes {heights * 1e3} mV, centres {centres * 1e3} mV")
    assert np.allclose(heights, [0.070, 0.068, 0.065], rtol=0, atol=1e-12)
    assert np.allclose(centres, [-0.080, 0.002, 0.0795], rtol=0, atol=1e-12)

    # close the mid sub-eye with one late -1 sample
    values = values.copy()
    values[np.nonzero(levels == -1)[0][0]] = 0.050
    height, _ = sub_eye_heights(values, levels)[1]
    assert height == pytest.approx(0.036 - 0.050)

    with pytest.raises(MeasureError, match="no samples at level 3"):
        sub_eye_heights(values[levels != 3], levels[levels != 3])
    with pytest.raises(MeasureError, match="12 samples for 11 levels"):
        sub_eye_heights(values, levels[:-1])


def test_worst_sub_eye_in_both_orders():
    small = [(0.070, -0.08), (0.041, 0.001), (0.066, 0.08)]
    large = [(0.069, -0.07), (0.055, 0.002), (0.072, 0.09)]
    first = worst_sub_eye([small, large])
    second = worst_sub_eye([large, small])
    print(f"worst: {first} then {second}")
    assert first == (pytest.approx(0.041), pytest.approx(0.001), 0, 1)
    assert second == (pytest.approx(0.041), pytest.approx(0.001), 1, 1)

    # the worst eye index must follow the smallest height within a phase as well
    low_first = [(0.030, 0.0), (0.050, 0.0), (0.060, 0.0)]
    high_first = [(0.060, 0.0), (0.050, 0.0), (0.030, 0.0)]
    assert worst_sub_eye([low_first])[3] == 0
    assert worst_sub_eye([high_first])[3] == 2
    with pytest.raises(MeasureError, match="no phases"):
        worst_sub_eye([])


def test_slicer_margins_known_answer():
    values, levels = phase_samples()
    centred = slicer_margins(values, levels, [-0.080, 0.002, 0.0795])
    print(f"margins at the sub-eye centres {np.array(centred) * 1e3} mV")
    assert centred == pytest.approx([0.070, 0.068, 0.065], abs=1e-12)

    # lo sits nearer its lower level and mid nearer its upper one
    off_centre = slicer_margins(values, levels, [-0.100, 0.010, 0.0795])
    print(f"margins off centre {np.array(off_centre) * 1e3} mV")
    assert off_centre == pytest.approx([0.030, 0.052, 0.065], abs=1e-12)

    # the same samples in the reverse order give the same margins
    assert slicer_margins(values[::-1], levels[::-1], [-0.100, 0.010, 0.0795]) == pytest.approx(off_centre, abs=1e-12)


def test_a_threshold_outside_its_sub_eye_gives_a_negative_margin():
    values, levels = phase_samples()
    outside = slicer_margins(values, levels, [-0.130, 0.040, 0.120])
    print(f"thresholds below lo, above mid and hi: {np.array(outside) * 1e3} mV")
    assert outside == pytest.approx([-0.030, -0.008, -0.016], abs=1e-12)


def test_slicer_margins_reject_missing_or_garbled_input():
    values, levels = phase_samples()
    for thresholds in ([math.nan, 0.0, 0.08], [-0.08, 0.0], [[-0.08, 0.0, 0.08]], [-0.08, None, 0.08]):
        with pytest.raises(MeasureError, match="threshold"):
            slicer_margins(values, levels, thresholds)
    with pytest.raises(MeasureError, match="no samples at level 3"):
        slicer_margins(values[levels != 3], levels[levels != 3], [-0.08, 0.0, 0.08])
    garbled = values.copy()
    garbled[4] = math.nan
    with pytest.raises(MeasureError, match="non-finite"):
        slicer_margins(garbled, levels, [-0.08, 0.0, 0.08])
    with pytest.raises(MeasureError, match="12 samples for 11 levels"):
        slicer_margins(values, levels[:-1], [-0.08, 0.0, 0.08])


def test_smallest_margin_in_both_orders():
    first = smallest_margin({"p0_lo": 0.052, "p1_hi": 0.031, "p0_mid": 0.047})
    second = smallest_margin({"p0_mid": 0.047, "p1_hi": 0.031, "p0_lo": 0.052})
    print(f"smallest: {first} then {second}")
    assert first == second == ("p1_hi", pytest.approx(0.031))
    assert smallest_margin({"p0_lo": 0.010, "p1_lo": -0.020}) == ("p1_lo", pytest.approx(-0.020))
    assert smallest_margin({"p1_lo": -0.020, "p0_lo": 0.010}) == ("p1_lo", pytest.approx(-0.020))

    for margins in ({}, None, [0.01, 0.02]):
        with pytest.raises(MeasureError, match="no margins"):
            smallest_margin(margins)
    for value in (math.nan, "x", None):
        with pytest.raises(MeasureError, match="p1_mid"):
            smallest_margin({"p0_lo": 0.01, "p1_mid": value})


def pam4_trace(levels, rise, step_volts=0.04):
    # linear edge over rise from each symbol start, flat for the rest of the UI
    voltage = step_volts * np.asarray(levels, dtype=float)
    starts = np.arange(levels.size) * UI
    t = np.ravel(np.column_stack([starts, starts + rise]))
    v = np.ravel(np.column_stack([np.concatenate([[voltage[0]], voltage[:-1]]), voltage]))
    return t, v, starts


def test_eye_width_of_linear_edges():
    levels = random_levels(400, seed=9)
    t, v, starts = pam4_trace(levels, rise=300e-12)
    inner = slice(2, -2)
    starts, levels = starts[inner], levels[inner]

    # mid eye at +20 mV opens from 262.5 ps to 537.5 ps after the symbol start
    early, late = eye_window(t, v, starts, levels, 1, 0.020, UI, instant=350e-12)
    print(f"mid eye window {early * 1e12:.1f} to {late * 1e12:.1f} ps")
    assert early == pytest.approx(262.5e-12, abs=0.5e-12)
    assert late == pytest.approx(537.5e-12, abs=0.5e-12)
    assert eye_width_ui(t, v, starts, levels, 1, 0.020, UI, instant=350e-12) == pytest.approx(0.55, abs=0.002)
    assert eye_width_ui(t, v, starts, levels, 1, 0.020, UI) == pytest.approx(0.55, abs=0.002)

    # hi eye at +80 mV opens from 250 ps to 550 ps, lo eye is shut there
    width = eye_width_ui(t, v, starts, levels, 2, 0.080, UI)
    print(f"hi eye {width:.3f} UI")
    assert width == pytest.approx(0.60, abs=0.002)
    assert eye_width_ui(t, v, starts, levels, 0, 0.080, UI) == 0.0

    # delay the trace so that the mid eye straddles the next symbol start
    width = eye_width_ui(t + 150e-12, v, starts, levels, 1, 0.020, UI)
    early, late = eye_window(t + 150e-12, v, starts, levels, 1, 0.020, UI)
    print(f"delayed mid eye {early * 1e12:.1f} to {late * 1e12:.1f} ps")
    assert (early, late) == (pytest.approx(412.5e-12, abs=0.5e-12), pytest.approx(687.5e-12, abs=0.5e-12))
    assert width == pytest.approx(0.55, abs=0.002)

    # mirror the hi eye case onto the lo eye at -80 mV
    width = eye_width_ui(t, v, starts, levels, 0, -0.080, UI)
    print(f"lo eye {width:.3f} UI")
    assert width == pytest.approx(0.60, abs=0.002)


def raised_cosine_trace(levels, rise, times, step_volts=0.04):
    # raised-cosine edge over rise from each symbol start, read at the given times
    voltage = step_volts * np.asarray(levels, dtype=float)
    symbol = np.clip((times // UI).astype(int), 0, levels.size - 1)
    before = np.where(symbol > 0, voltage[symbol - 1], voltage[0])
    into = np.clip((times - symbol * UI) / rise, 0.0, 1.0)
    return before + (voltage[symbol] - before) * (1 - np.cos(np.pi * into)) / 2


def test_smooth_eye_width_does_not_follow_the_points():
    levels = random_levels(200, seed=12)
    starts = np.arange(levels.size) * UI
    inner = slice(2, -2)
    rise = 300e-12

    # mid eye at +20 mV: open from rise*acos(-0.75)/pi after a start to UI + rise*acos(0.75)/pi
    expected = (UI + rise * (np.arccos(0.75) - np.arccos(-0.75)) / np.pi) / UI
    widths = {}
    for seed in (1, 2):
        rng = np.random.default_rng(seed)
        t = np.concatenate([[0.0], np.cumsum(rng.uniform(30e-12, 70e-12, int(levels.size * UI / 50e-12)))])
        t = t[t < levels.size * UI]
        v = raised_cosine_trace(levels, rise, t)
        widths[seed] = (eye_width_ui(t, v, starts[inner], levels[inner], 1, 0.020, UI, smooth=True),
                        eye_width_ui(t, v, starts[inner], levels[inner], 1, 0.020, UI))
    print(f"expected {expected:.4f} UI, spline and straight lines on two point sets: {widths}")
    for smooth, straight in widths.values():
        assert smooth == pytest.approx(expected, abs=0.002)
    assert max(abs(straight - expected) for _, straight in widths.values()) > 0.004

    # a threshold of the wrong sign shuts the mid eye at +-100 mV
    t = np.linspace(0, levels.size * UI, levels.size * 25)
    v = raised_cosine_trace(levels, rise, t)
    assert eye_width_ui(t[:-1], v[:-1], starts[inner], levels[inner], 1, 0.100, UI, smooth=True) == 0.0


def test_eye_width_closed_at_instant_and_bad_input():
    levels = random_levels(100, seed=6)
    t, v, starts = pam4_trace(levels, rise=300e-12)
    inner = slice(2, -2)
    print("closed instant and bad input")
    assert eye_width_ui(t, v, starts[inner], levels[inner], 1, 0.0, UI, instant=150e-12) == 0.0
    with pytest.raises(WaveformError, match="outside"):
        eye_width_ui(t, v, starts, levels, 1, 0.0, UI, instant=350e-12)
    with pytest.raises(MeasureError, match="eye must be"):
        eye_width_ui(t, v, starts[inner], levels[inner], 3, 0.0, UI)
    only_upper = levels[inner] == 1
    with pytest.raises(MeasureError, match="no symbol at level -1"):
        eye_width_ui(t, v, starts[inner][only_upper], levels[inner][only_upper], 1, 0.0, UI)


def test_energy_of_a_current_pulse():
    # draw 1 mA, and 3 mA for 0.2 ns, with the window ends off the time grid
    t = np.array([0.0, 0.3, 0.301, 0.5, 0.501, 1.0]) * 1e-9
    current = np.array([1.0, 1.0, 3.0, 3.0, 1.0, 1.0]) * 1e-3
    window = (0.1e-9, 0.7005e-9)
    energy = energy_pj_per_bit(t, current, 1.2, *window)
    expected_power = 1.2 * (1e-3 * 0.6005e-9 + 2e-3 * 0.200e-9) / 0.6005e-9
    print(f"pulse: {energy:.4f} pJ/bit")
    assert energy == pytest.approx(expected_power / 4e9 * 1e12, rel=1e-9)
    assert energy_pj_per_bit(t, current, 1.2, *window, bit_rate=2e9) == pytest.approx(2 * energy)
    assert energy_pj_per_bit(t, current, np.full(t.size, 2.4), *window) == pytest.approx(2 * energy)


def test_energy_from_ngspice_source_current():
    data = read_wrdata(CASES / "wrdata_load_pairs.txt", ["v(mid)", "i(vsup)"])
    drawn = -data["i(vsup)"]
    energy = energy_pj_per_bit(data["time"], drawn, 1.2, 0.2e-9, 0.9e-9)
    print(f"1 kohm at 1.2 V: {energy:.4f} pJ/bit")
    assert energy == pytest.approx(1.44e-3 / 4e9 * 1e12, rel=1e-6)

    # the source's own branch current is negative and must not pass
    with pytest.raises(MeasureError, match="not positive"):
        energy_pj_per_bit(data["time"], data["i(vsup)"], 1.2, 0.2e-9, 0.9e-9)
    with pytest.raises(MeasureError, match="outside"):
        energy_pj_per_bit(data["time"], drawn, 1.2, 0.2e-9, 1.1e-9)
    with pytest.raises(MeasureError, match="empty window"):
        energy_pj_per_bit(data["time"], drawn, 1.2, 0.5e-9, 0.5e-9)
