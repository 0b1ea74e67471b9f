"""Via-resistance run tests"""

import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))

import via_resistance  # noqa: E402

POST = "dc_gain_db = -6.0206\ngain_1ghz_db = 0.5\npeaking_db = 6.5206\ncal_residual_ratio = 0.29\n"
LOG = "ctle_power_mw = 3.1\nout_offset_v = -2.000000e-03\n"


def test_offset_referred_to_the_input():
    # -2 mV at the output through a gain of one half is -4 mV at the input
    found = via_resistance.figures(LOG, POST)
    assert found["output_offset_mv"] == pytest.approx(-2.0)
    assert found["input_offset_mv"] == pytest.approx(-4.0, rel=1e-4)
    assert found["peaking_db"] == pytest.approx(6.5206)
    assert found["cal_residual_ratio"] == pytest.approx(0.29)


@pytest.mark.parametrize("log, post, words", [
    ("ctle_power_mw = 3.1\n", POST, "out_offset_v was printed 0 times"),
    (LOG + LOG, POST, "out_offset_v was printed 2 times"),
    (LOG.replace("-2.000000e-03", "nan-ish"), POST, "is not a number"),
    (LOG, POST.replace("peaking_db = 6.5206\n", ""), "peaking_db was printed 0 times"),
])
def test_missing_or_garbled_output_fails(log, post, words):
    with pytest.raises(via_resistance.Failure, match=words):
        via_resistance.figures(log, post)


@pytest.mark.parametrize("figure, values, worst", [
    ("input_offset_mv", [-4.2, 2.8], -4.2), ("input_offset_mv", [2.8, -4.2], -4.2),
    ("peaking_db", [7.5, 6.6], 6.6), ("peaking_db", [6.6, 7.5], 6.6),
    ("cal_residual_ratio", [0.29, 0.23], 0.29), ("cal_residual_ratio", [0.23, 0.29], 0.29),
])
def test_worst_in_both_orders(figure, values, worst):
    assert via_resistance.WORST[figure](values) == worst
