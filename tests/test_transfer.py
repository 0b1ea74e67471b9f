"""Slicer transfer tests"""

import numpy as np
import pytest

from ovaleye import transfer

LSB = 0.004
DAC = (np.arange(transfer.DAC_CODES) - transfer.DAC_ZERO) * LSB


@pytest.mark.parametrize("below, above", [(1.1, 1.3), (1.3, 1.1)])
def test_unequal_gains_place_each_side(below, above):
    slicer = transfer.SlicerTransfer(0.01, below, above)
    flips = transfer.thresholds(DAC, slicer)
    assert flips[64] == pytest.approx(0.01)
    assert flips[14] == pytest.approx(0.01 - 50 * LSB * below)
    assert flips[114] == pytest.approx(0.01 + 50 * LSB * above)


@pytest.mark.parametrize("below, above", [(1.1, 1.3), (1.3, 1.1)])
def test_flips_give_back_each_gain(below, above):
    slicer = transfer.from_flips(DAC, -0.02, 18, -0.02 - 46 * LSB * below, 110, -0.02 + 46 * LSB * above)
    assert slicer.offset == pytest.approx(-0.02)
    assert slicer.gain_below == pytest.approx(below)
    assert slicer.gain_above == pytest.approx(above)


def test_far_codes_must_straddle_zero():
    with pytest.raises(ValueError, match="below and above"):
        transfer.from_flips(DAC, 0.0, 70, 0.02, 110, 0.2)
    with pytest.raises(ValueError, match="below and above"):
        transfer.from_flips(DAC, 0.0, 18, -0.2, 128, 0.2)


@pytest.mark.parametrize("bad", [(0.0, 1.1), (0.0, float("nan"), 1.1), (0.0, -1.1, 1.1), ("x", 1.1, 1.1)])
def test_garbled_transfer_fails(bad):
    with pytest.raises(ValueError):
        transfer.thresholds(DAC, bad)


def test_missing_flip_fails():
    with pytest.raises(ValueError, match="finite"):
        transfer.from_flips(DAC, 0.0, 18, float("nan"), 110, 0.2)


def test_falling_dac_fails():
    with pytest.raises(ValueError, match="rise"):
        transfer.thresholds(DAC[::-1], (0.0, 1.1, 1.1))
