"""Noise, peak distortion and budget tests"""

import math

import numpy as np
import pytest

from ovaleye import link, noise, pam4

UI = link.UI
START = 2e-9
STEP = 1e-12
H0 = 0.1
PATTERN = pam4.prbs7_levels(pam4.PERIOD)
TAPS = {-1: 0.01, 0: H0, 1: -0.015, 2: 0.005}


def progress(text):
    print(f"test_noise: {text}", flush=True)


def flat_pulse(taps, slopes=None):
    """Trapezoids flat for UI/4 either side of START + k*UI, so h_k is taps[k] there.

    slopes[k] tilts tap k's flat top through START + k*UI, which gives that cursor a known slope.
    """
    slopes = slopes or {}
    time = np.arange(0, 20e-9, STEP)
    volts = np.zeros_like(time)
    for offset, tap in taps.items():
        distance = time - START - offset * UI
        shape = np.clip((0.75 * UI - np.abs(distance)) / (0.5 * UI), 0, 1)
        top = tap + slopes.get(offset, 0.0) * np.clip(distance, -UI / 4, UI / 4)
        volts += shape * top
    return link.Pulse(time, volts)


def q_function(x):
    return 0.5 * math.erfc(x / math.sqrt(2))


# Slicer noise
def test_slicer_noise_known_answer():
    progress("G = 52.69 fF, gamma 0.849, 27 C")
    expected = 1e6 * math.sqrt(8 * 1.380649e-23 * 300.15 * 0.849 / 52.69e-15)
    assert noise.slicer_noise_uv_rms(52.69, 0.849, 27) == pytest.approx(expected, rel=1e-12)
    assert 700 < expected < 760


def test_slicer_noise_halves_with_four_times_the_gm_time():
    progress("G four times larger")
    assert noise.slicer_noise_uv_rms(4 * 50.0, 1.0, 27) == pytest.approx(noise.slicer_noise_uv_rms(50.0, 1.0, 27) / 2)


@pytest.mark.parametrize("arguments", [(0.0, 1.0, 27), (-5.0, 1.0, 27), (50.0, float("nan"), 27), (50.0, 1.0, -300)])
def test_slicer_noise_rejects_garbled_input(arguments):
    progress(f"slicer noise of {arguments}")
    with pytest.raises(ValueError):
        noise.slicer_noise_uv_rms(*arguments)


def test_total_noise_adds_in_power():
    progress("0.3 and 0.4 mV")
    assert noise.total_noise(0.3e-3, 0.4e-3) == pytest.approx(0.5e-3)
    with pytest.raises(ValueError):
        noise.total_noise(0.3e-3, -0.4e-3)


# Peak distortion
def test_known_cursors_give_exact_heights():
    progress("h-1 10 mV, h0 100 mV, h1 -15 mV, h2 5 mV")
    smallest, heights = noise.pda_sub_eyes(flat_pulse(TAPS), START)
    expected = 2 * H0 - 6 * (0.01 + 0.015 + 0.005)
    assert heights == pytest.approx([expected] * 3, abs=1e-12)
    assert smallest == pytest.approx(expected, abs=1e-12)


def test_static_compression_after_the_linear_sum():
    progress("outer levels compressed to 0.27 V")
    static = [-0.27, -0.1, 0.1, 0.27]
    smallest, heights = noise.pda_sub_eyes(flat_pulse(TAPS), START, static=static)

    # Apply the outer segment's slope of 0.85 to the worst linear samples
    isi = 3 * 0.03
    top = 0.1 + 0.85 * (3 * H0 - isi - 0.1)
    bottom = 0.1 + 0.85 * (H0 + isi - 0.1)
    assert heights[2] == pytest.approx(top - bottom, abs=1e-12)
    assert heights[1] == pytest.approx(2 * H0 - 2 * isi, abs=1e-12)
    assert smallest == pytest.approx(top - bottom, abs=1e-12)


def test_doubled_noise_moves_the_eye_by_its_multiple():
    progress("noise 1 mV then 2 mV")
    pulse = flat_pulse(TAPS)
    _, clean = noise.pda_sub_eyes(pulse, START)
    _, single = noise.pda_sub_eyes(pulse, START, noise_rms=1e-3)
    _, double = noise.pda_sub_eyes(pulse, START, noise_rms=2e-3)
    assert np.subtract(clean, single) == pytest.approx([14e-3] * 3, abs=1e-12)
    assert np.subtract(single, double) == pytest.approx([14e-3] * 3, abs=1e-12)
    _, seven = noise.pda_sub_eyes(pulse, START, noise_rms=1e-3, multiple=7)
    assert np.subtract(clean, seven) == pytest.approx([7e-3] * 3, abs=1e-12)


@pytest.mark.parametrize("cursor", [-1, 1, 2])
def test_swapped_cursor_sign_gives_the_same_heights(cursor):
    progress(f"sign of h{cursor} swapped")
    swapped = dict(TAPS)
    swapped[cursor] = -swapped[cursor]
    assert noise.pda_sub_eyes(flat_pulse(swapped), START)[1] == pytest.approx(
        noise.pda_sub_eyes(flat_pulse(TAPS), START)[1], abs=1e-12)


def test_jitter_closes_through_the_slope():
    progress("main cursor sloped 0.5 mV/ps, 1 ps rms and 2 ps peak")
    slope = 0.5e-3 / 1e-12
    pulse = flat_pulse({0: H0}, {0: slope})
    _, heights = noise.pda_sub_eyes(pulse, START, jitter_rms=1e-12, jitter_peak=2e-12)
    timing = 7 * 1e-12 + 2e-12
    assert heights == pytest.approx([2 * H0 - 4 * timing * slope, 2 * H0 - 2 * timing * slope,
                                     2 * H0 - 4 * timing * slope], abs=1e-9)


def test_isi_slopes_add_to_the_jitter():
    progress("h1 sloped -0.2 mV/ps, 3 ps peak")
    slope = -0.2e-3 / 1e-12
    pulse = flat_pulse({0: H0, 1: 0.01}, {1: slope})
    _, heights = noise.pda_sub_eyes(pulse, START, jitter_peak=3e-12)
    expected = 2 * H0 - 6 * 0.01 - 2 * 3e-12 * 3 * abs(slope)
    assert heights == pytest.approx([expected] * 3, abs=1e-9)


@pytest.mark.parametrize("order", ["lo_worst", "hi_worst"])
def test_smallest_sub_eye_in_either_order(order):
    progress(f"unequal compression, {order}")
    static = [-0.25, -0.1, 0.1, 0.28] if order == "lo_worst" else [-0.28, -0.1, 0.1, 0.25]
    smallest, heights = noise.pda_sub_eyes(flat_pulse(TAPS), START, static=static)
    worst = 0 if order == "lo_worst" else 2
    assert heights[worst] < heights[2 - worst]
    assert heights[worst] < heights[1]
    assert smallest == heights[worst]


@pytest.mark.parametrize("arguments", [{"noise_rms": -1e-3}, {"noise_rms": float("nan")}, {"jitter_rms": -1e-12},
                                       {"jitter_peak": float("inf")}, {"static": [0.3, 0.1, -0.1, -0.3]}])
def test_pda_rejects_garbled_input(arguments):
    progress(f"peak distortion with {arguments}")
    with pytest.raises(ValueError):
        noise.pda_sub_eyes(flat_pulse(TAPS), START, **arguments)


def test_pda_rejects_an_instant_outside_the_record():
    progress("instant after the record")
    with pytest.raises(ValueError, match="outside"):
        noise.pda_sub_eyes(flat_pulse(TAPS), 30e-9)


# Symbol error rate
def expected_ser(sent, margin_sigma):
    """Inner levels err over two thresholds and outer ones over one, each at the same margin."""
    crossings = np.where(np.abs(sent) == 1, 2, 1)
    return float(np.mean(crossings)) * q_function(margin_sigma)


@pytest.mark.parametrize("phase", [0, 1])
def test_error_rate_of_a_known_margin_is_the_gaussian_tail(phase):
    progress(f"margin 5 sigma, phase {phase}")
    pulse = flat_pulse({0: H0})
    _, sent = link.prbs_eye(PATTERN, pulse, START, phase)
    thresholds = [-2 * H0, 0.0, 2 * H0]
    result = noise.log10_ser(PATTERN, pulse, START, phase, thresholds, H0 / 5)
    assert result == pytest.approx(math.log10(expected_ser(sent, 5.0)), abs=1e-9)


def test_tiny_error_rate_is_a_number():
    progress("margin 30 sigma")
    pulse = flat_pulse({0: H0})
    _, sent = link.prbs_eye(PATTERN, pulse, START, 0)
    result = noise.log10_ser(PATTERN, pulse, START, 0, [-2 * H0, 0.0, 2 * H0], H0 / 30)

    # Use the asymptotic tail, accurate to 1e-6 at 30 sigma
    x = 30.0
    tail = math.exp(-x * x / 2) / (x * math.sqrt(2 * math.pi)) * (1 - 1 / x ** 2 + 3 / x ** 4)
    crossings = float(np.mean(np.where(np.abs(sent) == 1, 2, 1)))
    assert result == pytest.approx(math.log10(crossings * tail), abs=1e-5)
    assert -200 < result < -195


def test_doubled_noise_raises_the_error_rate_as_the_tail():
    progress("margin 6 sigma then 3 sigma")
    pulse = flat_pulse({0: H0})
    _, sent = link.prbs_eye(PATTERN, pulse, START, 0)
    thresholds = [-2 * H0, 0.0, 2 * H0]
    low = noise.log10_ser(PATTERN, pulse, START, 0, thresholds, H0 / 6)
    high = noise.log10_ser(PATTERN, pulse, START, 0, thresholds, H0 / 3)
    assert low == pytest.approx(math.log10(expected_ser(sent, 6.0)), abs=1e-9)
    assert high == pytest.approx(math.log10(expected_ser(sent, 3.0)), abs=1e-9)


@pytest.mark.parametrize("shift", [-0.3, 0.3])
def test_off_centre_threshold_sees_the_nearer_level(shift):
    progress(f"mid threshold moved by {shift} h0")
    pulse = flat_pulse({0: H0})
    _, sent = link.prbs_eye(PATTERN, pulse, START, 0)
    sigma = H0 / 5
    result = noise.log10_ser(PATTERN, pulse, START, 0, [-2 * H0, shift * H0, 2 * H0], sigma)

    # Add each symbol's own tails: the -1 and +1 symbols see the mid threshold at their own margin
    margins = {-3: [1.0], -1: [1.0, 1.0 + shift], 1: [1.0 - shift, 1.0], 3: [1.0]}
    rate = np.mean([sum(q_function(margin / 0.2) for margin in margins[level]) for level in sent])
    assert result == pytest.approx(math.log10(rate), abs=1e-9)


def test_random_jitter_adds_through_each_sample_slope():
    progress("main cursor sloped 1 mV/ps, 2 ps rms")
    slope = 1e-3 / 1e-12
    pulse = flat_pulse({0: H0}, {0: slope})
    _, sent = link.prbs_eye(PATTERN, pulse, START, 0)
    sigma_v = H0 / 8
    result = noise.log10_ser(PATTERN, pulse, START, 0, [-2 * H0, 0.0, 2 * H0], sigma_v, jitter_rms=2e-12)
    sigma = np.sqrt(sigma_v ** 2 + (2e-12 * slope * np.abs(sent)) ** 2)
    crossings = np.where(np.abs(sent) == 1, 2, 1)
    rate = np.mean([count * q_function(H0 / s) for count, s in zip(crossings, sigma)])
    assert result == pytest.approx(math.log10(rate), abs=1e-6)


def test_deterministic_jitter_is_a_dual_dirac():
    progress("main cursor sloped 1 mV/ps, 5 ps peak")
    slope = 1e-3 / 1e-12
    pulse = flat_pulse({0: H0}, {0: slope})
    _, sent = link.prbs_eye(PATTERN, pulse, START, 0)
    sigma = H0 / 6
    result = noise.log10_ser(PATTERN, pulse, START, 0, [-2 * H0, 0.0, 2 * H0], sigma, jitter_peak=5e-12)

    # Average the two instants, where each level's sample is L * (h0 +- 5 mV)
    rates = []
    for delta in (-5e-3, 5e-3):
        for level in sent:
            sample = level * (H0 + delta)
            below = q_function((sample - (level - 1) * H0) / sigma) if level > -3 else 0.0
            above = q_function(((level + 1) * H0 - sample) / sigma) if level < 3 else 0.0
            rates.append(below + above)
    assert result == pytest.approx(math.log10(np.mean(rates)), abs=1e-9)


@pytest.mark.parametrize("thresholds", [[0.0, 0.1], [0.1, 0.0, -0.1], [-0.2, float("nan"), 0.2]])
def test_error_rate_rejects_garbled_thresholds(thresholds):
    progress(f"thresholds {thresholds}")
    with pytest.raises(ValueError, match="thresholds"):
        noise.log10_ser(PATTERN, flat_pulse({0: H0}), START, 0, thresholds, 1e-3)


@pytest.mark.parametrize("arguments", [{"noise_rms": 0.0}, {"noise_rms": -1e-3}, {"noise_rms": 1e-3, "jitter_rms": -1e-12},
                                       {"noise_rms": 1e-3, "phase": 2}])
def test_error_rate_rejects_garbled_input(arguments):
    progress(f"error rate with {arguments}")
    values = {"phase": 0} | arguments
    with pytest.raises(ValueError):
        noise.log10_ser(PATTERN, flat_pulse({0: H0}), START, values["phase"], [-0.2, 0.0, 0.2], values["noise_rms"],
                        jitter_rms=values.get("jitter_rms", 0.0))


# Budgets
BUDGET_TAPS = {-2: 0.001, -1: 0.004, 0: H0, 1: -0.01, 2: 0.003, 3: 0.002}


def budget_arguments(**changes):
    arguments = {"static": None, "launch_v": 0.4, "channel_cursor_v": 0.07, "offset_v": 1e-3, "dac_step_v": 4e-3,
                 "kickback_v": 0.5e-3, "noise_rms": 0.8e-3, "jitter_rms": 0.0, "jitter_peak": 0.0}
    arguments.update(changes)
    return arguments


def test_voltage_budget_of_known_cursors():
    progress("launch 400 mV, channel cursor 70 mV, h0 100 mV, h-2 1, h-1 4, h1 -10, h2 3, h3 2 mV, mid sub-eye")
    items = noise.voltage_budget(flat_pulse(BUDGET_TAPS), START, **budget_arguments(), eye=1)
    expected = [
        ("Launch amplitude, outer level", 400.0),
        ("PAM4 sub-eye, two of three level steps", -400.0 / 3),
        ("Channel and pad loss, main cursor", 140.0 - 800.0 / 3),
        ("CTLE gain, main cursor", 60.0),
        ("CTLE compression", 0.0),
        ("ISI of h-1, worst case", -24.0),
        ("ISI of h1, worst case", -60.0),
        ("ISI of h2, worst case", -18.0),
        ("ISI of the other cursors, worst case", -18.0),
        ("Residual offset after trim", -2.0),
        ("DAC step, half a step", -4.0),
        ("Kickback", -1.0),
        ("Noise, 14 x rms", -11.2),
        ("Jitter", 0.0),
        ("Sub-eye left, mid", 200.0 - 120.0 - 2.0 - 4.0 - 1.0 - 11.2),
    ]
    assert [item.name for item in items] == [name for name, _ in expected]
    assert [item.value for item in items] == pytest.approx([value for _, value in expected], abs=1e-9)
    assert all(item.unit == "mV" for item in items)

    # Check the left line against the peak-distortion eye less the threshold errors
    smallest, _ = noise.pda_sub_eyes(flat_pulse(BUDGET_TAPS), START, noise_rms=0.8e-3)
    assert items[-1].value == pytest.approx(1e3 * smallest - 2.0 - 4.0 - 1.0, abs=1e-9)


def known_budget(kind):
    if kind == "voltage":
        return noise.voltage_budget(flat_pulse(BUDGET_TAPS), START, **budget_arguments(), eye=1)
    return noise.timing_budget(0.66, 25e-12, 40e-12, 1e-12, 3e-12, 10e-12)


BUDGET_ITEMS = [("voltage", name) for name in (
    "PAM4 sub-eye, two of three level steps", "Channel and pad loss, main cursor", "CTLE gain, main cursor",
    "ISI of h-1, worst case", "ISI of h1, worst case", "ISI of h2, worst case", "ISI of the other cursors, worst case",
    "Residual offset after trim", "DAC step, half a step", "Kickback", "Noise, 14 x rms")] + [("timing", name) for name in (
    "ISI closing of the width", "Skew between the phases", "Slicer aperture", "Jitter, 14 x rms plus twice the peak",
    "Clock path residual")]


@pytest.mark.parametrize("kind, name", BUDGET_ITEMS)
def test_missing_item_is_caught(kind, name):
    progress(f"{kind} budget without {name}")
    items = known_budget(kind)
    index = [item.name for item in items].index(name)
    assert noise.balanced(items[:-1], items[-1]) == items
    with pytest.raises(ValueError, match="does not add up"):
        noise.balanced(items[:index] + items[index + 1:-1], items[-1])


@pytest.mark.parametrize("kind, name", BUDGET_ITEMS)
def test_swapped_sign_is_caught(kind, name):
    progress(f"{kind} budget with the sign of {name} swapped")
    items = known_budget(kind)
    index = [item.name for item in items].index(name)
    swapped = items[index]._replace(value=-items[index].value)
    with pytest.raises(ValueError, match="does not add up"):
        noise.balanced(items[:index] + [swapped] + items[index + 1:-1], items[-1])


def test_budget_of_mixed_units_is_refused():
    progress("a dB line among millivolts")
    items = noise.voltage_budget(flat_pulse(BUDGET_TAPS), START, **budget_arguments())
    with pytest.raises(ValueError, match="items in mV"):
        noise.balanced(items[:2] + [noise.Item("Loss", -8.0, "dB")] + items[2:-1], items[-1])


def test_voltage_budget_compression_of_the_outer_sub_eye():
    progress("outer levels compressed to 0.27 V, hi sub-eye")
    static = [-0.27, -0.1, 0.1, 0.27]
    items = noise.voltage_budget(flat_pulse(TAPS), START, **budget_arguments(static=static), eye=2)
    values = {item.name: item.value for item in items}

    # The outer segment's slope of 0.85 takes 15 % of the linear 20 mV
    assert values["CTLE compression"] == pytest.approx(-3.0, abs=1e-9)
    assert items[-1].name == "Sub-eye left, hi"
    assert items[-1].value == pytest.approx(17.0 - 2.0 - 4.0 - 1.0 - 11.2, abs=1e-9)


@pytest.mark.parametrize("order", ["lo_worst", "hi_worst"])
def test_voltage_budget_takes_the_smallest_sub_eye(order):
    progress(f"voltage budget, {order}")
    static = [-0.25, -0.1, 0.1, 0.28] if order == "lo_worst" else [-0.28, -0.1, 0.1, 0.25]
    pulse = flat_pulse(TAPS)
    items = noise.voltage_budget(pulse, START, **budget_arguments(static=static))
    smallest, _ = noise.pda_sub_eyes(pulse, START, static=static, noise_rms=0.8e-3)
    assert items[-1].name == f"Sub-eye left, {'lo' if order == 'lo_worst' else 'hi'}"
    assert items[-1].value == pytest.approx(1e3 * smallest - 7.0)


def test_voltage_budget_jitter_through_the_slope():
    progress("main cursor sloped 0.5 mV/ps, 1 ps rms and 2 ps peak, mid sub-eye")
    pulse = flat_pulse({0: H0}, {0: 0.5e-3 / 1e-12})
    items = noise.voltage_budget(pulse, START, **budget_arguments(jitter_rms=1e-12, jitter_peak=2e-12), eye=1)
    values = {item.name: item.value for item in items}
    assert values["Jitter"] == pytest.approx(-2 * 9 * 0.5, abs=1e-6)


def test_voltage_budget_names_its_kickback():
    progress("kickback named as stated")
    items = noise.voltage_budget(flat_pulse(TAPS), START, **budget_arguments(), kickback_name="Kickback, stated")
    assert ("Kickback, stated", -1.0, "mV") in [tuple(item) for item in items]


@pytest.mark.parametrize("change", [{"offset_v": -1e-3}, {"noise_rms": float("nan")}, {"dac_step_v": -4e-3},
                                    {"launch_v": 0.0}, {"channel_cursor_v": -0.07}, {"kickback_v": None},
                                    {"eye": 3}])
def test_voltage_budget_rejects_garbled_input(change):
    progress(f"voltage budget with {change}")
    with pytest.raises((ValueError, TypeError)):
        noise.voltage_budget(flat_pulse(TAPS), START, **budget_arguments(**change))


def test_timing_budget_known_answer():
    progress("0.66 UI open, 25 ps skew, 40 ps aperture, 1 ps rms, 3 ps peak, 10 ps clock path")
    items = noise.timing_budget(0.66, 25e-12, 40e-12, 1e-12, 3e-12, 10e-12, eye_name="mid")
    assert [item.value for item in items] == pytest.approx([500.0, -170.0, -25.0, -40.0, -20.0, -10.0, 235.0])
    assert items[-1].name == "Width left, mid"
    assert all(item.unit == "ps" for item in items)


@pytest.mark.parametrize("arguments", [(1.2, 25e-12, 40e-12, 1e-12, 3e-12, 10e-12),
                                       (0.6, -25e-12, 40e-12, 1e-12, 0, 0), (0.6, 25e-12, float("nan"), 0, 0, 0),
                                       (0.6, 25e-12, 40e-12, 0, 0, -1e-12)])
def test_timing_budget_rejects_garbled_input(arguments):
    progress(f"timing budget of {arguments}")
    with pytest.raises(ValueError):
        noise.timing_budget(*arguments)
