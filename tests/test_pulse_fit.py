# Pulse extraction from a PAM4 record

import numpy as np
import pytest

from ovaleye import link, pam4

UI = link.UI
START = 1e-9


def known_pulse(t):
    """A smooth main lobe 1 ns after launch, a small precursor and a decaying positive tail."""
    lobe = 0.07 * np.exp(-((t - 1.0e-9) / 150e-12) ** 2)
    undershoot = -0.01 * np.exp(-((t - 1.5e-9) / 150e-12) ** 2)
    tail = np.where(t > 1.2e-9, 0.002 * np.exp(-(t - 1.2e-9) / 3e-9), 0.0)
    return lobe + undershoot + tail


def record(levels, offset=0.004, scale=1.0):
    time = np.arange(0.0, START + levels.size * UI, 1e-12)
    volts = np.full(time.size, offset)
    for index, level in enumerate(levels):
        launch = START + index * UI
        near = (time >= launch) & (time < launch + 30e-9)
        volts[near] += scale * level * known_pulse(time[near] - launch)
    return time, volts


@pytest.fixture(scope="module")
def fitted():
    print("fitting a pulse to 300 symbols of PRBS7")
    levels = pam4.prbs7_levels(300)
    time, volts = record(levels)
    return link.pulse_from_prbs(time, volts, levels, START, span=40, step=5e-12)


def test_pulse_recovered(fitted):
    pulse, offset = fitted
    probe = np.array([0.4e-9, 1.0e-9, 1.5e-9, 3e-9, 10e-9])
    assert np.allclose(pulse.at(probe), known_pulse(probe), atol=2e-6)
    assert offset == pytest.approx(0.004, abs=1e-6)


def test_peak_time_and_height(fitted):
    pulse, _ = fitted
    assert pulse.time[np.argmax(pulse.volts)] == pytest.approx(1.0e-9, abs=5e-12)
    assert pulse.volts.max() == pytest.approx(known_pulse(np.array([1.0e-9]))[0], rel=1e-3)


def test_double_amplitude_doubles_pulse():
    levels = pam4.prbs7_levels(300)
    time, volts = record(levels, scale=2.0)
    pulse, _ = link.pulse_from_prbs(time, volts, levels, START, span=40, step=25e-12)
    assert pulse.volts.max() == pytest.approx(2 * 0.07, rel=2e-2)


def test_inverted_record_is_refused():
    levels = pam4.prbs7_levels(300)
    time, volts = record(-levels)
    with pytest.raises(ValueError, match="negative"):
        link.pulse_from_prbs(time, volts, levels, START, span=40, step=25e-12)


def test_late_start_shifts_pulse_earlier():
    levels = pam4.prbs7_levels(300)
    time, volts = record(levels)
    pulse, _ = link.pulse_from_prbs(time, volts, levels, START + 100e-12, span=40, step=5e-12)
    assert pulse.time[np.argmax(pulse.volts)] == pytest.approx(0.9e-9, abs=5e-12)


def test_garbled_inputs_fail():
    levels = pam4.prbs7_levels(300)
    time, volts = record(levels)
    with pytest.raises(ValueError):
        link.pulse_from_prbs(time, volts, np.where(levels == 3, 2, levels), START)
    with pytest.raises(ValueError):
        link.pulse_from_prbs(time[::-1], volts, levels, START)
    with pytest.raises(ValueError):
        link.pulse_from_prbs(time[:2000], volts[:2000], levels, START, span=40)
    bad = volts.copy()
    bad[100] = np.nan
    with pytest.raises(ValueError):
        link.pulse_from_prbs(time, bad, levels, START)
