"""Slicer threshold transfer"""

from typing import NamedTuple

import numpy as np

DAC_CODES = 128
DAC_ZERO = 64


class SlicerTransfer(NamedTuple):
    """Input at which one slicer flips, as a function of its DAC code.

    offset is the flip input at code 64 (V). gain_below and gain_above are the flip input per
    volt of DAC on each side of code 64, each measured in place at a far code on its side.
    """

    offset: float
    gain_below: float
    gain_above: float


def _dac(dac):
    dac = np.asarray(dac, dtype=float)
    if dac.shape != (DAC_CODES,) or not np.all(np.isfinite(dac)):
        raise ValueError(f"a DAC transfer needs {DAC_CODES} finite values, got shape {dac.shape}")
    if not np.all(np.diff(dac) > 0):
        raise ValueError("the DAC transfer does not rise at every code")
    return dac


def _checked(transfer):
    values = np.array(transfer, dtype=float)
    if values.shape != (3,) or not np.all(np.isfinite(values)):
        raise ValueError(f"a slicer transfer needs a finite offset and two gains, got {transfer!r}")
    if not np.all(values[1:] > 0):
        raise ValueError(f"slicer gains must be positive, got {values[1]!r} and {values[2]!r}")
    return SlicerTransfer(*values)


def thresholds(dac, transfer):
    """Flip input of one slicer at every code, in V."""
    dac = _dac(dac)
    offset, below, above = _checked(transfer)
    swing = dac - dac[DAC_ZERO]
    return offset + np.where(swing < 0, below, above) * swing


def from_flips(dac, offset, low_code, low_flip, high_code, high_flip):
    """Transfer of one slicer from its flip at code 64 and at one far code on each side."""
    dac = _dac(dac)
    if not (0 <= low_code < DAC_ZERO < high_code < DAC_CODES):
        raise ValueError(f"far codes {low_code} and {high_code} must lie below and above code {DAC_ZERO} "
                         f"inside the DAC")
    flips = np.array([offset, low_flip, high_flip], dtype=float)
    if not np.all(np.isfinite(flips)):
        raise ValueError(f"flip inputs must be finite, got {flips.tolist()}")
    below = (low_flip - offset) / (dac[low_code] - dac[DAC_ZERO])
    above = (high_flip - offset) / (dac[high_code] - dac[DAC_ZERO])
    return _checked((offset, below, above))


def threshold_table(dac, transfers):
    """Flip input of each slicer at every code, shape (slicers, 128), in V."""
    return np.array([thresholds(dac, transfer) for transfer in transfers])
