# Sampling instant, threshold margins and absolute-code gain

import numpy as np
import pytest

from ovaleye import link, measure, pam4

UI = link.UI
PATTERN = pam4.prbs7_levels(127)


def triangle(rise, fall, peak=0.08):
    """A pulse that rises linearly over rise to its peak at 1 ns and falls over fall."""
    time = np.arange(0.0, 6e-9, 1e-12)
    volts = np.interp(time, [1e-9 - rise, 1e-9, 1e-9 + fall], [0.0, peak, 0.0])
    return link.Pulse(time, volts)


def test_symmetric_pulse_centres_on_peak():
    print("instant of a symmetric pulse")
    instant = link.best_instant(PATTERN, triangle(400e-12, 400e-12), 0.0, step=5e-12)
    assert instant == pytest.approx(1e-9, abs=6e-12)


def test_slow_fall_moves_instant_late_and_slow_rise_early():
    print("instant of asymmetric pulses, both ways")
    late = link.best_instant(PATTERN, triangle(200e-12, 700e-12), 0.0, step=5e-12)
    early = link.best_instant(PATTERN, triangle(700e-12, 200e-12), 0.0, step=5e-12)
    assert late > 1e-9 + 20e-12
    assert early < 1e-9 - 20e-12
    assert late - 1e-9 == pytest.approx(1e-9 - early, abs=6e-12)


def test_closed_eye_fails():
    flat = link.Pulse(np.arange(0.0, 6e-9, 1e-12), np.full(6000, 0.01))
    with pytest.raises(ValueError, match="closed"):
        link.best_instant(PATTERN, flat, 0.0, step=25e-12)


def test_slicer_margins_known_answer():
    levels = np.array([-3, -1, 1, 3] * 4)
    samples = levels * 0.05
    margins = measure.slicer_margins(samples, levels, [-0.1, 0.01, 0.1])
    assert margins == pytest.approx([0.1, 0.08, 0.1])
    swapped = measure.slicer_margins(samples, levels, [-0.1, -0.01, 0.1])
    assert swapped[1] == pytest.approx(0.08)
    wrong_side = measure.slicer_margins(samples, levels, [-0.1, 0.07, 0.1])
    assert wrong_side[1] == pytest.approx(-0.04)
