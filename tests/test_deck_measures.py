"""Deck measure tests"""

from pathlib import Path

import numpy as np
import pytest

from ngspice_runner import only, run

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"
DEMUX = ROOT / "benches" / "demux.sp"
CLOCK_DELAY = ROOT / "benches" / "blocks" / "clock_delay.sp"

TIMING_FIGURES = ("clk_rise_ps", "shift_to_load_ps", "setup_ps", "hold_ps", "same_edge_hold_ps")
WORD_FIGURES = ("word_bits", "word_errors")


def progress(text):
    print(f"test_deck_measures: {text}", flush=True)


def control_section(path):
    """The .control section of a bench deck, exactly as the bench runs it."""
    text = path.read_text()
    start, end = text.find("\n.control\n"), text.find("\n.endc\n")
    assert 0 <= start < end, f"{path} has no .control section"
    return text[start + 1:end + len("\n.endc")]


def errors(log):
    return [line for line in log.split("\n") if line.lower().startswith("error")]


# Demultiplexer bench

def demux(folder, name, drop=(), **values):
    """The case circuit, less the elements in drop, with its parameters set and the bench's measures behind it."""
    lines = [line for line in (CASES / "demux_measures.cir").read_text().split("\n") if line.split(" ")[0] not in drop]
    lines += [f".param {key}={value}" for key, value in values.items()]
    return run(folder, name, "\n".join(lines + [control_section(DEMUX), ".end", ""]))


def test_demux_power_and_clock_edge(tmp_path):
    figures, log = demux(tmp_path, "power")
    progress(f"power {[only(figures, name) for name in ('clkbuf_uw', 'demux4_uw', 'clkdiv4_uw', 'therm2gray_uw')]} uW,"
             f" clock edge {only(figures, 'clk_rise_ps')} ps")
    assert not errors(log)

    # 100, 300, 30 and 200 uA at 1.2 V, shared by 2, 4, 1 and 2 blocks
    assert only(figures, "clkbuf_uw") == pytest.approx(60, abs=0.01)
    assert only(figures, "demux4_uw") == pytest.approx(90, abs=0.01)
    assert only(figures, "clkdiv4_uw") == pytest.approx(36, abs=0.01)
    assert only(figures, "therm2gray_uw") == pytest.approx(120, abs=0.01)

    # 20 % to 80 % of a linear edge
    assert only(figures, "clk_rise_ps") == pytest.approx(12, abs=0.5)
    figures, _ = demux(tmp_path, "slow_edge", clock_edge="50p")
    assert only(figures, "clk_rise_ps") == pytest.approx(30, abs=0.5)


# Each case moves one edge or delay so that a different change, node, edge or phase is the worst.
# Phase 0 shifts 0.5 ns + n + shift0_k, load0 rises at 1.9 ns + 4n: before 400 ps - shift0_k, after 600 ps + shift0_k.
# Phase 1 shifts 1 ns + n + shift1_k, clk250 rises at 1.4 ns + 4n: before 400 ps - shift1_k, after 600 ps + shift1_k.
# Retiming: count1b toggles 0.5 ns + count_delay after a clk0 edge, pclk1 rises 0.5 ns after clk0.
TIMING_CASES = {
    "phase 0 node 3 ahead": ({}, (240, 240, 650, 300)),
    "phase 0 node 0 ahead": ({"shift0_0": "160p", "shift0_1": "140p", "shift0_2": "120p", "shift0_3": "100p"},
                             (240, 240, 650, 300)),
    "phase 1 node 2 ahead": ({"shift1_2": "200p"}, (200, 200, 650, 300)),
    "phase 0 node 0 after": ({"load_at": "2.3n"}, (300, 310, 300, 300)),
    "load0 rise 2": ({"load_move2": "-60p"}, (180, 180, 650, 300)),
    "load0 rise 5": ({"load_move5": "-60p"}, (180, 180, 650, 300)),
    "clk250 rise 2": ({"clk250_move2": "-100p"}, (210, 210, 650, 300)),
    "clk250 rise 5": ({"clk250_move5": "-100p"}, (210, 210, 650, 300)),
    "retime setup": ({"count_delay": "300p", "word1_delay": "450p"}, (240, 200, 660, 450)),
    "word setup": ({"shift0_0": "400p", "shift0_1": "420p", "shift0_2": "440p", "shift0_3": "460p",
                    "shift1_0": "100p", "shift1_1": "120p", "shift1_2": "140p", "shift1_3": "160p",
                    "load_at": "4.8n", "clk250_at": "1.8n", "word0_delay": "450p", "count_delay": "-100p"},
                   (100, 550, 100, 300)),
    "word hold": ({"shift1_0": "400p", "shift1_1": "420p", "shift1_2": "440p", "shift1_3": "460p",
                   "clk250_at": "2n"}, (240, 240, 150, 300)),
}


@pytest.mark.parametrize("case", TIMING_CASES)
def test_demux_timing(tmp_path, case):
    values, (shift_to_load, setup, hold, same_edge_hold) = TIMING_CASES[case]
    figures, log = demux(tmp_path, "timing", **values)
    found = [only(figures, name) for name in ("shift_to_load_ps", "setup_ps", "hold_ps", "same_edge_hold_ps")]
    progress(f"{case}: shift to load, setup, hold, same-edge hold {found} ps")
    assert not errors(log)
    assert found == pytest.approx([shift_to_load, setup, hold, same_edge_hold], abs=1)
    assert only(figures, "word_bits") == 80
    assert only(figures, "word_errors") == 0


@pytest.mark.parametrize("values, expected", [
    ({"wrong_msb": 1}, 5),
    ({"wrong_lsb": 1}, 5),
    ({"dropout": 1}, 1),
    ({"wrong_msb": 1, "wrong_lsb": 1, "dropout": 1}, 11),
])
def test_demux_word_errors(tmp_path, values, expected):
    figures, log = demux(tmp_path, "words", **values)
    progress(f"{values}: {only(figures, 'word_errors')} word errors")
    assert not errors(log)
    assert only(figures, "word_bits") == 80
    assert only(figures, "word_errors") == expected


@pytest.mark.parametrize("values, drop, printed", [
    ({"stuck_shift": 1}, (), ("clk_rise_ps",)),
    ({"stuck_count": 1}, (), ("clk_rise_ps", "shift_to_load_ps")),
    ({}, ("vp1_lsb2",), TIMING_FIGURES),
    ({}, ("vpclk0",), ()),
])
def test_demux_missing_input_prints_no_figure(tmp_path, values, drop, printed):
    figures, log = demux(tmp_path, "missing", drop, **values)
    message = [line for line in log.split("\n") if line.startswith("demux:")]
    progress(f"{values or drop}: printed {[name for name in TIMING_FIGURES + WORD_FIGURES if name in figures]};"
             f" {message}")
    assert only(figures, "clkbuf_uw") == pytest.approx(60, abs=0.01)
    for name in TIMING_FIGURES + WORD_FIGURES:
        assert (name in figures) == (name in printed), name
    assert len(message) == 1 and "not found" in message[0]


# Clock path delay

def clock_delay(folder, name, **values):
    """The stand-ins, with their parameters set, ahead of the whole bench deck, as benches/lane.py runs it."""
    lines = [(CASES / "clock_delay_measures.cir").read_text()]
    lines += [f".param {key}={value}" for key, value in values.items()]
    return run(folder, name, "\n".join(lines + [CLOCK_DELAY.read_text(), ".end", ""]))


@pytest.mark.parametrize("buffer_delay, aperture, output_delay", [(60, 40, 30), (20, 110, 10)])
def test_clock_delay_known(tmp_path, buffer_delay, aperture, output_delay):
    figures, log = clock_delay(tmp_path, "known", buffer_delay=f"{buffer_delay}p", aperture=f"{aperture}p",
                               output_delay=f"{output_delay}p")
    found = [only(figures, name) for name in ("clock_buffer_delay_ps", "clock_delay_ps", "clk_to_q_ps")]
    progress(f"buffer {buffer_delay} ps, aperture {aperture} ps, output {output_delay} ps:"
             f" buffer, sampling instant, clk to q {found} ps")
    assert not errors(log)
    assert found == pytest.approx([buffer_delay, buffer_delay + aperture, buffer_delay + aperture + output_delay],
                                  abs=2)
    assert 0 < only(figures, "clock_delay_resolution_ps") < 2.5


@pytest.mark.parametrize("values, clk_to_q", [
    ({"decides": 0}, None),
    ({"offset": 0.1}, None),
    ({"aperture": "450p"}, 540),
])
def test_clock_delay_without_flip_prints_no_delay(tmp_path, values, clk_to_q):
    figures, log = clock_delay(tmp_path, "no_flip", **values)
    messages = [line for line in log.split("\n") if line.startswith("clock_delay:")]
    progress(f"{values}: {messages}")
    assert "clock_delay_ps" not in figures and "clock_delay_resolution_ps" not in figures
    assert any("did not flip" in line for line in messages)
    if clk_to_q is None:
        assert "clk_to_q_ps" not in figures and "clock_buffer_delay_ps" not in figures
    else:
        assert only(figures, "clk_to_q_ps") == pytest.approx(clk_to_q, abs=2)


# DAC settling

DAC_SETTLING = ROOT / "benches" / "dac_settling.sp"
SETTLING_FIGURES = ("settle_down_ns", "settle_up_ns", "settle_centre_ns", "settle_ns")


def dac_settling(folder, name, **values):
    """The stand-ins, with their parameters set, ahead of the whole bench deck."""
    lines = [(CASES / "dac_settling_measures.cir").read_text()]
    lines += [f".param {key}={value}" for key, value in values.items()]
    return run(folder, name, "\n".join(lines + [DAC_SETTLING.read_text(), ".end", ""]))


def first_order(tau_ns, step_mv):
    """Time for a first-order step to come within 1 mV of its end."""
    return tau_ns * np.log(step_mv)


@pytest.mark.parametrize("tau_up, tau_down, kick", [(8, 5, 1), (5, 8, 1), (8, 5, 0)])
def test_dac_settling_known(tmp_path, tau_up, tau_down, kick):
    figures, log = dac_settling(tmp_path, "known", tau_up=f"{tau_up}n", tau_down=f"{tau_down}n", kick=kick)
    found = [only(figures, name) for name in SETTLING_FIGURES]
    progress(f"tau up {tau_up} ns, down {tau_down} ns, kick {kick}: down, up, centre, worst {found} ns")
    assert not errors(log)

    # 127 steps of 4 mV each way, then 63 steps down
    assert only(figures, "settle_down_step_mv") == pytest.approx(-508, abs=0.5)
    assert only(figures, "settle_up_step_mv") == pytest.approx(508, abs=0.5)
    assert only(figures, "settle_centre_step_mv") == pytest.approx(-252, abs=0.5)
    expected = [first_order(tau_down, 508), first_order(tau_up, 508), first_order(tau_down, 252)]
    assert found[:3] == pytest.approx(expected, abs=0.3)
    assert found[3] == pytest.approx(max(expected), abs=0.3)


def test_dac_settling_reaches_100_ns(tmp_path):
    figures, log = dac_settling(tmp_path, "slow", tau_up="16n", tau_down="5n")
    progress(f"tau up 16 ns: up {figures.get('settle_up_ns')} ns, worst {figures.get('settle_ns')} ns")
    assert not errors(log)

    # A 16 ns time constant settles at 100 ns and drifts less than 0.1 mV over the window's last 20 ns
    assert only(figures, "settle_up_ns") == pytest.approx(first_order(16, 508), abs=0.5)
    assert only(figures, "settle_ns") == pytest.approx(first_order(16, 508), abs=0.5)


@pytest.mark.parametrize("values, printed", [
    ({"tau_down": "40n"}, ("settle_up_ns",)),
    ({"tau_up": "40n"}, ("settle_down_ns", "settle_centre_ns")),
    ({"stuck": 1}, ()),
])
def test_dac_settling_without_settling_prints_no_worst(tmp_path, values, printed):
    figures, log = dac_settling(tmp_path, "unsettled", **values)
    messages = [line for line in log.split("\n") if line.startswith("dac_settling:")]
    progress(f"{values}: printed {[name for name in SETTLING_FIGURES if name in figures]}; {messages}")
    for name in SETTLING_FIGURES:
        assert (name in figures) == (name in printed), name
    assert len(messages) == 3 - len(printed)
