"""Clock load deck and script tests"""

import sys
from pathlib import Path

import pytest

from ngspice_runner import only, run

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))
import clock_load  # noqa: E402

CASE = ROOT / "tests" / "cases" / "clock_load_measures.cir"
DECK = ROOT / "benches" / "blocks" / "clock_load.sp"


def progress(text):
    print(f"test_clock_load: {text}", flush=True)


def deck(folder, name, **values):
    """The stand-ins, with their parameters set, ahead of the whole bench deck."""
    lines = [CASE.read_text()]
    lines += [f".param {key}={value}" for key, value in values.items()]
    return run(folder, name, "\n".join(lines + [DECK.read_text(), ".end", ""]))


# Pins of two demux4 and the divider's clock input of each phase, unequal in both orders, so that
# a swapped phase or a factor of 2 in the charge shows
@pytest.mark.parametrize("divider_pin0, divider_pin180", [(7, 3), (3, 7)])
def test_pin_charge_and_power_known(tmp_path, divider_pin0, divider_pin180):
    figures, log = deck(tmp_path, "known", divider_pin0=f"{divider_pin0}f", divider_pin180=f"{divider_pin180}f")
    pins = [only(figures, f"pins_p{phase}_ff") for phase in (0, 1)]
    progress(f"divider pins {divider_pin0} and {divider_pin180} fF: phase pins {pins} fF")
    assert not [line for line in log.split("\n") if line.lower().startswith("error")]

    # Two 10 fF demux4 pins and the divider pin; the ideal 50 ps edges cost about 0.7 fF at a 5 ps step
    assert pins[0] == pytest.approx(20 + divider_pin0, abs=1)
    assert pins[1] == pytest.approx(20 + divider_pin180, abs=1)
    for phase in (0, 1):
        assert only(figures, f"slicer_pins_p{phase}_ff") == pytest.approx(15, abs=1)

    # 100 uA at 1.2 V
    assert only(figures, "clkbuf0_uw") == pytest.approx(120, abs=0.01)
    assert only(figures, "clkbuf1_uw") == pytest.approx(120, abs=0.01)


def test_edges_known(tmp_path):
    figures, _ = deck(tmp_path, "edges", out_delay="80p", slicer_rise="50p", slicer_fall="190p")
    found = {name: only(figures, name) for name in ("out_rise_ps", "out_fall_ps", "slicer_rise_ps", "slicer_fall_ps",
                                                    "stretch_ps", "slicer_high_ps")}
    progress(f"edges {found}")

    # The bench clock is high for 500 ps between its 50 % points
    assert found["out_rise_ps"] == pytest.approx(80, abs=0.5)
    assert found["out_fall_ps"] == pytest.approx(80, abs=0.5)
    assert found["slicer_rise_ps"] == pytest.approx(50, abs=0.5)
    assert found["slicer_fall_ps"] == pytest.approx(190, abs=0.5)
    assert found["stretch_ps"] == pytest.approx(110, abs=0.5)
    assert found["slicer_high_ps"] == pytest.approx(640, abs=0.5)


@pytest.mark.parametrize("values", [{"stuck": 1}, {"dead": 1}])
def test_missing_edge_prints_no_figure(tmp_path, values):
    figures, log = deck(tmp_path, "missing", **values)
    messages = [line for line in log.split("\n") if line.startswith("clock_load:")]
    progress(f"{values}: {messages}")
    assert not set(clock_load.FIGURES) & set(figures)
    assert any("no figure is printed" in line for line in messages)


# The script's reading of a log

LOG = "\n".join(f"{name} = {index + 1.5}" for index, name in enumerate(clock_load.FIGURES))


def test_figures_read():
    found = clock_load.figures("ngspice noise\n" + LOG + "\n")
    assert found["clkbuf0_uw"] == 1.5
    assert found["pins_p1_ff"] == 4.5
    assert found["slicer_high_ps"] == len(clock_load.FIGURES) + 0.5


@pytest.mark.parametrize("text, message", [
    (LOG.replace("pins_p1_ff = 4.5\n", ""), "pins_p1_ff was printed 0 times"),
    (LOG.replace("stretch_ps = ", "stretch_ps = x"), "is not a number"),
    (LOG + "\nclkbuf0_uw = 1.5", "clkbuf0_uw was printed 2 times"),
    ("", "was printed 0 times"),
])
def test_figures_missing_or_garbled_fail(text, message):
    with pytest.raises(clock_load.Failure, match=message):
        clock_load.figures(text)


def test_header_names_the_corner():
    text = clock_load.header(clock_load.CORNERS["ss_hot"])
    assert "mos_ss" in text and "res_wcs" in text and "cap_wcs" in text
    assert ".temp 125" in text and ".param vdd=1.14" in text
