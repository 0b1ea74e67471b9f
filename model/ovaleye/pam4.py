"""PRBS7 and PAM4 Gray mapping"""

import numpy as np

PERIOD = 127
LEVELS = (-3, -1, 1, 3)


def prbs7_bits(count, state=0x7F):
    """PRBS7 of x^7 + x^6 + 1: each bit is b6 xor b5 of the 7-bit state, then shifted in as b0."""
    if isinstance(count, bool) or not isinstance(count, (int, np.integer)) or count < 0:
        raise ValueError(f"bit count {count!r} is not a whole number")
    if isinstance(state, bool) or not isinstance(state, (int, np.integer)) or not 0 < state <= 0x7F:
        raise ValueError(f"PRBS7 state {state!r} must be 1 to 0x7F")
    bits = np.empty(count, dtype=np.int8)
    for index in range(count):
        bit = ((state >> 6) ^ (state >> 5)) & 1
        state = ((state << 1) | bit) & 0x7F
        bits[index] = bit
    return bits


def _as_bits(bits):
    bits = np.asarray(bits)
    if bits.ndim != 1:
        raise ValueError(f"bits must be one-dimensional, not of shape {bits.shape}")
    if bits.size and not np.all((bits == 0) | (bits == 1)):
        raise ValueError("bits must be 0 or 1")
    return bits.astype(np.int8)


def gray_levels(bits):
    """Levels -3, -1, +1, +3 from bit pairs 00, 01, 11, 10, first bit as msb."""
    bits = _as_bits(bits)
    if bits.size % 2:
        raise ValueError(f"{bits.size} bits do not make whole symbols")
    msb, lsb = bits[0::2], bits[1::2]
    table = np.array([[-3, -1], [3, 1]], dtype=np.int8)
    return table[msb, lsb]


def prbs7_levels(count, state=0x7F):
    """count PAM4 symbols from 2*count PRBS7 bits; the symbols repeat every 127."""
    if isinstance(count, bool) or not isinstance(count, (int, np.integer)) or count < 0:
        raise ValueError(f"symbol count {count!r} is not a whole number")
    return gray_levels(prbs7_bits(2 * count, state))


def bits_of_levels(levels):
    """msb and lsb arrays of PAM4 levels."""
    levels = np.asarray(levels)
    if levels.ndim != 1:
        raise ValueError(f"levels must be one-dimensional, not of shape {levels.shape}")
    if levels.size and not np.all(np.isin(levels, LEVELS)):
        raise ValueError(f"levels must be among {LEVELS}")
    msb = (levels > 0).astype(np.int8)
    lsb = (np.abs(levels) == 1).astype(np.int8)
    return msb, lsb
