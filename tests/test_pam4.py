"""PRBS7 and Gray map tests"""

import numpy as np
import pytest

from ovaleye import pam4


def progress(text):
    print(f"test_pam4: {text}", flush=True)


def test_first_bits_from_all_ones():
    # x^7 + x^6 + 1 worked by hand from state 1111111
    expected = [0, 0, 0, 0, 0, 0, 1, 0, 0, 0, 0, 0, 1, 1]
    assert pam4.prbs7_bits(14).tolist() == expected
    assert pam4.prbs7_bits(7, state=0x01).tolist() == [0, 0, 0, 0, 0, 1, 1]


def test_period_is_127():
    bits = pam4.prbs7_bits(3 * 127)
    assert np.array_equal(bits[:127], bits[127:254])
    assert np.array_equal(bits[:127], bits[254:])
    assert int(bits[:127].sum()) == 64
    windows = {tuple(bits[index:index + 7]) for index in range(127)}
    assert len(windows) == 127 and (0,) * 7 not in windows
    progress("PRBS7 repeats after 127 bits and passes every nonzero 7-bit state once")


def test_gray_map_both_ways():
    assert pam4.gray_levels([0, 0, 0, 1, 1, 1, 1, 0]).tolist() == [-3, -1, 1, 3]
    assert pam4.gray_levels([1, 0, 0, 1]).tolist() == [3, -1]
    msb, lsb = pam4.bits_of_levels([-3, -1, 1, 3])
    assert msb.tolist() == [0, 0, 1, 1]
    assert lsb.tolist() == [0, 1, 1, 0]

    bits = pam4.prbs7_bits(508)
    msb, lsb = pam4.bits_of_levels(pam4.gray_levels(bits))
    assert np.array_equal(msb, bits[0::2]) and np.array_equal(lsb, bits[1::2])


def test_levels_use_two_bits_each():
    levels = pam4.prbs7_levels(300)
    assert np.array_equal(levels, pam4.gray_levels(pam4.prbs7_bits(600)))
    assert np.array_equal(levels[:127], levels[127:254])
    assert not np.array_equal(levels[:63], levels[63:126])


def test_level_counts_per_phase():
    levels = pam4.prbs7_levels(2 * 127)
    for phase in (0, 1):
        seen = levels[phase::2]
        counts = {level: int(np.sum(seen == level)) for level in pam4.LEVELS}
        progress(f"phase {phase}, one period of 127 symbols: {counts}")
        assert len(seen) == 127
        assert counts == {-3: 31, -1: 32, 1: 32, 3: 32}

        window = np.tile(seen, 8)
        assert [int(np.sum(window > threshold)) for threshold in (-2, 0, 2)] == [768, 512, 256]


def test_garbled_input_fails():
    for call in (lambda: pam4.gray_levels([0, 1, 1]),
                 lambda: pam4.gray_levels([0, 2]),
                 lambda: pam4.gray_levels([[0, 1], [1, 0]]),
                 lambda: pam4.bits_of_levels([-3, 2]),
                 lambda: pam4.bits_of_levels([0]),
                 lambda: pam4.prbs7_bits(-1),
                 lambda: pam4.prbs7_bits(10, state=0),
                 lambda: pam4.prbs7_bits(10, state=0x80),
                 lambda: pam4.prbs7_levels(2.5)):
        with pytest.raises(ValueError):
            call()
    assert pam4.prbs7_levels(0).size == 0
