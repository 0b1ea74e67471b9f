"""Per-phase against shared centring tests"""

import numpy as np
import pytest

from ovaleye import link, pam4, per_phase, transfer

LSB = 0.004
DAC = (np.arange(link.DAC_CODES) - link.DAC_ZERO) * LSB
LEVELS = pam4.prbs7_levels(pam4.PERIOD)
SPREAD = 0.011


def phase_samples(shift):
    """Levels at 60 mV a unit, every other symbol 11 mV up and the rest 11 mV down, shifted."""
    wobble = np.where(np.arange(LEVELS.size) % 2 == 0, SPREAD, -SPREAD)
    return 0.06 * LEVELS + wobble + shift, LEVELS


def table(gains=((1.0,) * 3, (1.0,) * 3)):
    return np.array([[transfer.thresholds(DAC, (0.0, gain, gain)) for gain in phase] for phase in gains])


PHASES = [phase_samples(0.0), phase_samples(0.010)]
ZEROS = [[64] * 3] * 2


def test_known_margins():
    # Sub-eyes 98 mV high; phase 1's centres lie halfway between codes, 2 mV from the nearest
    result = per_phase.compare(PHASES, table(), [[34, 64, 94], [37, 66, 97]], ZEROS, LSB)
    assert result.bound == pytest.approx(0.094)
    assert result.logic == pytest.approx(0.094)
    assert result.shortfall_steps == pytest.approx(0.0)

    # Shared steps: phase 0 wants 0, phase 1 2.5 codes up; both the best and the counted take 1
    assert result.best_steps == (-29, 1, 31)
    assert result.counted_steps == (-29, 1, 31)
    assert result.best_shared == pytest.approx(0.086)
    assert result.counted_shared == pytest.approx(0.086)
    assert result.can_buy == pytest.approx(0.008)
    assert result.gets == pytest.approx(0.008)


def test_codes_off_centre_fall_short_in_steps():
    result = per_phase.compare(PHASES, table(), [[34, 62, 94], [37, 66, 97]], ZEROS, LSB)
    assert result.logic == pytest.approx(0.098 - 2 * 0.008)
    assert result.shortfall_steps == pytest.approx((0.094 - 0.082) / LSB)


@pytest.mark.parametrize("order", [(0, 1), (1, 0)])
def test_phases_in_either_order(order):
    codes = [[34, 64, 94], [37, 66, 97]]
    result = per_phase.compare([PHASES[i] for i in order], table(), [codes[i] for i in order], ZEROS, LSB)
    assert result.bound == pytest.approx(0.094)
    assert result.counted_shared == pytest.approx(0.086)


def test_unequal_gain_moves_the_counted_step():
    # Phase 1's mid slicer at gain 1.5: its count holds from step -6 to 9, phase 0's from -12 to 12
    steps = per_phase.pooled_steps([samples for samples, _ in PHASES], table(((1, 1, 1), (1, 1.5, 1))),
                                   np.array(ZEROS))
    assert steps[1] == 1
    result = per_phase.compare(PHASES, table(((1, 1, 1), (1, 1.5, 1))), [[34, 64, 94], [37, 66, 97]], ZEROS, LSB)
    assert result.counted_shared == pytest.approx(0.086)


def test_memory_band_comes_off_every_margin():
    band = [[0.002] * 3, [0.003] * 3]
    result = per_phase.compare(PHASES, table(), [[34, 64, 94], [37, 66, 97]], ZEROS, LSB, memory=band)
    assert result.bound == pytest.approx(0.094 - 0.003)
    assert result.logic == pytest.approx(0.094 - 0.003)
    assert result.best_shared == pytest.approx(0.086 - 0.003)


def test_no_count_at_the_target_gives_no_shared_margin():
    flat = [(np.full(LEVELS.size, 0.3), LEVELS)] * 2
    result = per_phase.compare(flat, table(), [[34, 64, 94], [37, 66, 97]], ZEROS, LSB)
    assert result.counted_steps == (None, None, None)
    assert result.counted_shared == float("-inf")


@pytest.mark.parametrize("bad", ["table", "codes", "zeros", "step", "memory", "phases"])
def test_garbled_inputs_fail(bad):
    arguments = {"phases": PHASES, "thresholds": table(), "codes": [[34, 64, 94], [37, 66, 97]],
                 "zeros": ZEROS, "step": LSB, "memory": None}
    arguments.update({"table": {"thresholds": table()[:, :, ::-1]}, "codes": {"codes": [[34, 64, 128], [37, 66, 97]]},
                      "zeros": {"zeros": [[64, 64], [64, 64]]}, "step": {"step": 0.0},
                      "memory": {"memory": [[0.001, -0.001, 0.0]] * 2}, "phases": {"phases": PHASES[:1]}}[bad])
    with pytest.raises(ValueError):
        per_phase.compare(**arguments)


def test_memory_band_narrows_the_counted_run():
    # A 20 mV band on p0 mid narrows its run to steps -9..9, so the pooled run is -9..9 and its middle 0
    band = [[0.0, 0.02, 0.0], [0.0, 0.0, 0.0]]
    result = per_phase.compare(PHASES, table(), [[34, 64, 94], [37, 66, 97]], ZEROS, LSB, memory=band)
    assert result.counted_steps == (-29, 0, 31)
    assert result.counted_shared == pytest.approx(0.078)
