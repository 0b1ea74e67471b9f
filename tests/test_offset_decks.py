"""Offset deck measure tests"""

import math
import re
from pathlib import Path

import numpy as np
import pytest

from ngspice_runner import errors, only, run, stand_in_deck

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"
OFFSET = ROOT / "benches" / "offset.sp"
SLICER_OFFSETS = ROOT / "benches" / "blocks" / "slicer_offsets.sp"
NAMES = ("p0_lo", "p0_mid", "p0_hi", "p1_lo", "p1_mid", "p1_hi")
INSTANCES = [f"xphase{phase}.xslice_{name}" for phase in (0, 1) for name in ("lo", "mid", "hi")]

# Bisection of 16 mV in 5 steps at the trimmed code leaves each threshold within 0.25 mV, and of
# 64 mV in 6 steps at code 64 within 0.5 mV
TRIMMED_MV = 0.25
UNTRIMMED_MV = 0.5


def progress(text):
    print(f"test_offset_decks: {text}", flush=True)


def deck_run(folder, name, text):
    # Run again where ngspice aborts on its own heap check, which it does now and then on the
    # stuck stand-ins of the no-flip case; any other failure, or three aborts, fails the test.
    return run(folder, name, text, init=(), runs=3, progress=progress)


def messages(log, prefix):
    return [line for line in log.split("\n") if line.startswith(prefix)]


def steps(log):
    return messages(log, "step ")


# Offset bench: trim search and bisection

def offset_bench(folder, name, offsets_mv, memory_mv, **values):
    """The bench deck as signoff runs it, less its title, on the stand-ins, each slicer with its offset and memory."""
    return deck_run(folder, name, stand_in_deck(OFFSET, 6, offsets_mv, memory_mv, values))


def binary_search_code(offset_mv, memory_mv, step_mv, zero_mv):
    """The zero code by the binary search's rule: keep a code bit while either test at zero input
    decides high, and hold a code at which the two tests differ."""
    code = 0
    for bit in range(6, -1, -1):
        trial = code + 2 ** bit
        centre = step_mv * (trial - 64) + zero_mv + offset_mv
        first, second = centre - memory_mv / 2 < 0, centre + memory_mv / 2 < 0
        if first or second:
            code = trial
        if first != second:
            break
    return code


def highest_code_deciding_high(offset_mv, memory_mv, step_mv, zero_mv):
    """The highest code at which zero input decides high after the decision of the lower threshold."""
    codes = [code for code in range(128) if step_mv * (code - 64) + zero_mv + offset_mv - abs(memory_mv) / 2 < 0]
    return max(codes) if codes else 0


def offset_expected(offset_mv, memory_mv, step_mv, zero_mv):
    """Zero code, residual at it and offset at code 64 of one stand-in pair.

    Where the memory band is narrower than a step, the search keeps the highest code at which zero
    input still decides high after the decision of the lower threshold, so the residual lies
    between |memory| / 2 - step and |memory| / 2.
    """
    untrimmed = zero_mv + offset_mv
    code = binary_search_code(offset_mv, memory_mv, step_mv, zero_mv)
    return code, step_mv * (code - 64) + untrimmed, untrimmed


def case_bench(folder, name, step, zero, offsets, memory, **values):
    """The bench on the stand-ins of one case, and each pair's expected zero code, residual and untrimmed offset."""
    figures, log = offset_bench(folder, name, offsets, memory, step=f"{step}m", zero=f"{zero}m", **values)
    return figures, log, [offset_expected(*values, step, zero) for values in zip(offsets, memory)]


# Case A has its worst residual (negative) first and its worst untrimmed offset last, case B the
# reverse and two slicers whose threshold after a high decision is the lower one
OFFSET_CASES = {
    "worst trimmed first": (4, 0.3, [4.63, -22.43, -27.37, -9.39, 2.08, 32.11], [1.5, 2.4, 3.0, 2.0, 1.1, 3.4]),
    "worst trimmed last": (3, -0.4, [-30.22, 28.27, -9.43, 12.76, -0.51, 19.83], [1.1, -2.0, 2.5, -5.0, 1.0, 3.0]),
}


@pytest.mark.parametrize("case", OFFSET_CASES)
def test_offset_known(tmp_path, case):
    step, zero, offsets, memory = OFFSET_CASES[case]
    figures, log, expected = case_bench(tmp_path, "known", step, zero, offsets, memory)
    assert not errors(log)
    assert not messages(log, "offset:")
    for name, band, (code, residual, untrimmed) in zip(NAMES, memory, expected):
        found = [only(figures, f"{name}_{figure}") for figure in ("zero_code", "trimmed_mv", "untrimmed_mv", "memory_mv")]
        progress(f"{case}: {name} code, residual, untrimmed, memory {found},"
                 f" expected {code} {residual:.2f} {untrimmed:.2f} {band}")
        assert found[0] == code
        assert found[1] == pytest.approx(residual, abs=TRIMMED_MV + 0.01)
        assert found[2] == pytest.approx(untrimmed, abs=UNTRIMMED_MV + 0.01)
        assert found[3] == pytest.approx(band, abs=2 * TRIMMED_MV + 0.01)

    # Worst of six by magnitude, from the pair the case puts first or last
    worst_trimmed = max((abs(residual), pair) for pair, (_, residual, _) in enumerate(expected))
    worst_untrimmed = max((abs(untrimmed), pair) for pair, (_, _, untrimmed) in enumerate(expected))
    progress(f"{case}: trimmed {only(figures, 'trimmed_mv')} mV, expected {worst_trimmed[0]:.2f} from"
             f" {NAMES[worst_trimmed[1]]}; untrimmed {only(figures, 'untrimmed_mv')} mV, expected"
             f" {worst_untrimmed[0]:.2f} from {NAMES[worst_untrimmed[1]]}")
    assert {worst_trimmed[1], worst_untrimmed[1]} == {0, 5}
    assert only(figures, "trimmed_mv") == pytest.approx(worst_trimmed[0], abs=TRIMMED_MV + 0.01)
    assert only(figures, "untrimmed_mv") == pytest.approx(worst_untrimmed[0], abs=UNTRIMMED_MV + 0.01)
    assert only(figures, "trimmed_mv") == max(abs(only(figures, f"{name}_trimmed_mv")) for name in NAMES)
    assert only(figures, "untrimmed_mv") == max(abs(only(figures, f"{name}_untrimmed_mv")) for name in NAMES)

    # The predicted codes save steps: the binary search took 18
    progress(f"{case}: {len(steps(log))} steps")
    assert len(steps(log)) <= 16


def test_offset_without_flip_prints_no_worst(tmp_path):
    # p0_hi never decides high and p1_mid never low, at any code
    step, zero, offsets, memory = OFFSET_CASES["worst trimmed first"]
    offsets = offsets[:2] + [500] + offsets[3:4] + [-500] + offsets[5:]
    figures, log, expected = case_bench(tmp_path, "no_flip", step, zero, offsets, memory)
    progress(f"p0_hi and p1_mid stuck: printed {sorted(figures)}; {messages(log, 'offset:')}")
    assert not errors(log)
    assert "trimmed_mv" not in figures and "untrimmed_mv" not in figures
    for pair, name in enumerate(NAMES):
        stuck = name in ("p0_hi", "p1_mid")
        for figure in ("zero_code", "trimmed_mv", "untrimmed_mv", "memory_mv"):
            assert (f"{name}_{figure}" in figures) != stuck, f"{name}_{figure}"
        if not stuck:
            code, residual, _ = expected[pair]
            assert only(figures, f"{name}_zero_code") == code
            assert only(figures, f"{name}_trimmed_mv") == pytest.approx(residual, abs=TRIMMED_MV + 0.01)
        assert any(name in line for line in messages(log, "offset:")) == stuck


def test_offset_reads_beyond_window_at_code_64(tmp_path):
    # p0_lo and p1_hi flip outside +-64 mV at code 64 and inside +-128 mV, on either side, and
    # p0_mid's threshold after a high decision lies outside +-64 mV while the other lies inside
    step, zero, offsets, memory = OFFSET_CASES["worst trimmed last"]
    offsets = [100.3, 62.1] + offsets[2:5] + [-100.7]
    memory = [memory[0], 5.0] + memory[2:]
    figures, log, expected = case_bench(tmp_path, "beyond_window", step, zero, offsets, memory)
    progress(f"p0_lo, p0_mid and p1_hi beyond +-64 mV at code 64: untrimmed"
             f" {[figures.get(f'{name}_untrimmed_mv') for name in NAMES]}, expected"
             f" {[round(untrimmed, 2) for _, _, untrimmed in expected]}; {len(steps(log))} steps")
    assert not errors(log)
    assert not messages(log, "offset:")
    assert_pairs(figures, expected, memory)
    assert only(figures, "untrimmed_mv") == pytest.approx(101.1, abs=UNTRIMMED_MV + 0.01)
    assert only(figures, "trimmed_mv") == pytest.approx(max(abs(residual) for _, residual, _ in expected),
                                                        abs=TRIMMED_MV + 0.01)


def test_offset_beyond_every_window_prints_no_untrimmed(tmp_path):
    # A 5.5 mV step trims p0_lo at 330 mV and p1_hi at -325 mV, but both lie beyond the widest
    # window of +-320 mV at code 64
    step, zero, offsets, memory = OFFSET_CASES["worst trimmed first"]
    step = 5.5
    offsets = [330.0] + offsets[1:5] + [-325.0]
    figures, log, expected = case_bench(tmp_path, "beyond_reach", step, zero, offsets, memory)
    progress(f"p0_lo and p1_hi beyond +-320 mV at code 64: printed {sorted(figures)}; {messages(log, 'offset:')}")
    assert not errors(log)
    assert "untrimmed_mv" not in figures
    assert "p0_lo_untrimmed_mv" not in figures and "p1_hi_untrimmed_mv" not in figures
    for name, (code, residual, untrimmed) in zip(NAMES, expected):
        assert only(figures, f"{name}_zero_code") == code
        assert only(figures, f"{name}_trimmed_mv") == pytest.approx(residual, abs=TRIMMED_MV + 0.01)
        if name not in ("p0_lo", "p1_hi"):
            assert only(figures, f"{name}_untrimmed_mv") == pytest.approx(untrimmed, abs=UNTRIMMED_MV + 0.01)
    assert [line for line in messages(log, "offset:")] == \
        [f"offset: {name} did not flip inside the +-320 mV window at code 64" for name in ("p0_lo", "p1_hi")]


def test_offset_beyond_window_at_trimmed_code_prints_no_trimmed(tmp_path):
    # p0_mid's threshold after a high decision and p1_lo's after a low one lie 30 mV above the
    # other, outside the 16 mV window at the trimmed code but inside +-64 mV at code 64
    step, zero, offsets, memory = OFFSET_CASES["worst trimmed first"]
    memory = memory[:1] + [30] + memory[2:3] + [-30] + memory[4:]
    figures, log, expected = case_bench(tmp_path, "beyond_trim_window", step, zero, offsets, memory)
    progress(f"p0_mid and p1_lo beyond 16 mV at the trimmed code: printed {sorted(figures)};"
             f" {messages(log, 'offset:')}")
    assert not errors(log)
    assert "trimmed_mv" not in figures
    for name, (code, residual, untrimmed) in zip(NAMES, expected):
        wide = name in ("p0_mid", "p1_lo")
        for figure in ("zero_code", "trimmed_mv", "memory_mv"):
            assert (f"{name}_{figure}" in figures) != wide, f"{name}_{figure}"
        if not wide:
            assert only(figures, f"{name}_zero_code") == code
            assert only(figures, f"{name}_trimmed_mv") == pytest.approx(residual, abs=TRIMMED_MV + 0.01)
        assert only(figures, f"{name}_untrimmed_mv") == pytest.approx(untrimmed, abs=UNTRIMMED_MV + 0.01)
        assert any(name in line and "+-16 mV" in line for line in messages(log, "offset:")) == wide
    assert only(figures, "untrimmed_mv") == pytest.approx(max(abs(untrimmed) for _, _, untrimmed in expected),
                                                          abs=UNTRIMMED_MV + 0.01)


def test_offset_trims_at_both_ends_of_the_code_range(tmp_path):
    # p0_lo trims at code 0, which the search never runs, and p1_hi at code 127; both lie
    # between 128 and 256 mV from zero at code 64
    step, zero, offsets, memory = OFFSET_CASES["worst trimmed first"]
    offsets = [254.0] + offsets[1:5] + [-252.3]
    figures, log, expected = case_bench(tmp_path, "code_range", step, zero, offsets, memory)
    progress(f"p0_lo and p1_hi at the ends of the code range: printed {sorted(figures)}; {messages(log, 'offset:')}")
    assert not errors(log)
    assert (expected[0][0], expected[5][0]) == (0, 127)
    assert not messages(log, "offset:")
    assert_pairs(figures, expected, memory)
    assert only(figures, "untrimmed_mv") == pytest.approx(254.3, abs=UNTRIMMED_MV + 0.01)


def assert_pairs(figures, expected, memory):
    for name, band, (code, residual, untrimmed) in zip(NAMES, memory, expected):
        found = [only(figures, f"{name}_{figure}") for figure in ("zero_code", "trimmed_mv", "untrimmed_mv", "memory_mv")]
        progress(f"{name} code, residual, untrimmed, memory {found}, expected {code} {residual:.2f} {untrimmed:.2f} {band}")
        assert found[0] == code
        assert found[1] == pytest.approx(residual, abs=TRIMMED_MV + 0.01)
        assert found[2] == pytest.approx(untrimmed, abs=UNTRIMMED_MV + 0.01)
        assert found[3] == pytest.approx(band, abs=2 * TRIMMED_MV + 0.01)


def test_offset_holds_a_split_code_where_the_binary_search_does(tmp_path):
    # A memory band of -10.5 mV, as at ss_hot, spans more than two steps, so several codes split
    # the two tests at zero input; the binary search holds the first it tries, below the highest
    step, zero = 4, 0.3
    offsets = [-25.19, -21.49, 13.6, -7.23, 26.1, -33.4]
    memory = [-10.5] * 6
    assert [binary_search_code(offset, band, step, zero) for offset, band in zip(offsets, memory)] != \
        [highest_code_deciding_high(offset, band, step, zero) for offset, band in zip(offsets, memory)]
    figures, log, expected = case_bench(tmp_path, "split_codes", step, zero, offsets, memory)
    assert not errors(log)
    assert not messages(log, "offset:")
    assert_pairs(figures, expected, memory)


@pytest.mark.parametrize("step", [2.5, 6.5])
def test_offset_finds_codes_far_from_the_predicted_step(tmp_path, step):
    # The codes predicted with 4.2 mV a step miss by up to 5 codes, so the search moves out
    # past each miss
    zero = -0.2
    offsets = [38.7, -36.18, 21.32, -14.69, 7.17, -39.58]
    memory = [2.2, 1.4, -3.1, 2.9, 0.8, -1.7]
    figures, log, expected = case_bench(tmp_path, "far_step", step, zero, offsets, memory)
    progress(f"step {step} mV: {len(steps(log))} steps")
    assert not errors(log)
    assert not messages(log, "offset:")
    assert_pairs(figures, expected, memory)


@pytest.mark.parametrize("common", [0.92, 1.06])
def test_offset_reads_at_ctle_common_mode(tmp_path, common):
    # Each stand-in's offset moves 0.2 mV per mV of input common mode away from 1.0 V (vdd - 0.2),
    # so the offsets move only where the inputs sit at the CTLE's own common mode
    step, zero, offsets, memory = OFFSET_CASES["worst trimmed first"]
    slope = 0.2
    moved = [offset + slope * (common - 1.0) * 1e3 for offset in offsets]
    figures, log, _ = case_bench(tmp_path, "common", step, zero, offsets, memory, ctle_common=common,
                                 common_slope=slope)
    expected = [offset_expected(offset, band, step, zero) for offset, band in zip(moved, memory)]
    progress(f"CTLE at {common} V: printed {only(figures, 'ctle_common_v')} V, untrimmed"
             f" {[only(figures, f'{name}_untrimmed_mv') for name in NAMES]}, expected"
             f" {[round(untrimmed, 2) for _, _, untrimmed in expected]}")
    assert not errors(log)
    assert not messages(log, "offset:")
    assert only(figures, "ctle_common_v") == pytest.approx(common, abs=1e-6)
    assert_pairs(figures, expected, memory)


@pytest.mark.parametrize("common", [0.5, 1.3])
def test_offset_refuses_ctle_common_mode_outside_range(tmp_path, common):
    step, zero, offsets, memory = OFFSET_CASES["worst trimmed first"]
    figures, log, _ = case_bench(tmp_path, "common_outside", step, zero, offsets, memory, ctle_common=common)
    progress(f"CTLE at {common} V: printed {sorted(figures)}; {messages(log, 'offset:')[:1]}")
    assert not errors(log)
    assert not steps(log)
    assert sorted(figures) == ["ctle_common_v"]
    assert any("CTLE output common mode" in line for line in messages(log, "offset:"))


def test_offset_with_the_dac_reversed_prints_no_trimmed(tmp_path):
    # Codes above 64 lower the threshold, so the search runs to code 127 and no pair trims there
    step, zero, offsets, memory = OFFSET_CASES["worst trimmed first"]
    figures, log, _ = case_bench(tmp_path, "reversed", -step, zero, offsets, memory)
    progress(f"DAC reversed: printed {sorted(figures)}; {messages(log, 'offset:')}")
    assert not errors(log)
    assert "trimmed_mv" not in figures
    assert not any(f"{name}_trimmed_mv" in figures for name in NAMES)
    assert sum("+-16 mV" in line for line in messages(log, "offset:")) == 6


def test_offset_with_a_dac_that_turns_back_prints_no_zero_code(tmp_path):
    # p0_lo's codes around its zero: 60 decides high in both tests, 61 splits them, raised 2 mV,
    # and 62, lowered 3 mV, decides high in both again, which no rising threshold can do
    step, zero = 4, 0.3
    offsets = [9.8, -22.43, -27.37, 25.71, 2.08, 32.11]
    memory = [1.0, 2.4, 3.0, 2.0, 1.1, 3.4]
    figures, log, expected = case_bench(tmp_path, "turns_back", step, zero, offsets, memory,
                                        kink_code=61, kink_up="2m", kink_down="3m")
    progress(f"p0_lo turns back: printed {sorted(figures)}; {messages(log, 'offset:')}")
    assert not errors(log)
    assert "trimmed_mv" not in figures
    for figure in ("zero_code", "trimmed_mv", "memory_mv"):
        assert f"p0_lo_{figure}" not in figures
    assert only(figures, "p0_lo_untrimmed_mv") == pytest.approx(expected[0][2], abs=UNTRIMMED_MV + 0.01)
    assert [line for line in messages(log, "offset:") if "p0_lo" in line] == \
        [line for line in messages(log, "offset:") if "no zero code" in line]
    assert any("p0_lo found no zero code" in line for line in messages(log, "offset:"))
    for pair, name in enumerate(NAMES[1:], 1):
        assert only(figures, f"{name}_zero_code") == expected[pair][0]
        assert only(figures, f"{name}_trimmed_mv") == pytest.approx(expected[pair][1], abs=TRIMMED_MV + 0.01)


# In-place slicer offsets on a ramp

def phase_stand_ins():
    """The stand-ins without demux4 and clkdiv4, which the in-place deck leaves out, so a deck that
    still instantiates them fails."""
    text = (CASES / "offset_measures.cir").read_text()
    for cell in ("demux4", "clkdiv4"):
        text, found = re.subn(rf"(?ms)^\.subckt {cell}\s.*?^\.ends {cell}\n", "", text)
        assert found == 1, f"offset_measures.cir has no stand-in {cell}"
    return text


def slicer_offsets(folder, name, offsets_mv, memory_mv, **values):
    """The stand-ins ahead of the block deck, with shift lines inserted as benches/lane.py does."""
    body = SLICER_OFFSETS.read_text()
    marker = "* slicer shifts\n"
    assert body.count(marker) == 1
    shifts = [f"alter @v.{instance}.voffset[dc] = {offset * 1e-3:g}" for instance, offset in zip(INSTANCES, offsets_mv)]
    shifts += [f"alter @v.{instance}.vmemory[dc] = {band * 1e-3:g}" for instance, band in zip(INSTANCES, memory_mv)]
    body = body.replace(marker, marker + "\n".join(shifts) + "\n")
    text = "\n".join(["* Ovaleye slicer_offsets on stand-ins", phase_stand_ins(),
                      *[f".param {key}={value}" for key, value in values.items()], body, ".end", ""])
    return deck_run(folder, name, text)


def ramp_mv(times):
    """The deck's differential bench input in mV, times in ns."""
    return np.clip(-48 + 3 * (np.asarray(times) - 1), -48, 48)


def ramp_expected(offset_mv, memory_mv, phase, gain, ctle_offset_mv, zero_mv, delay_ns=0.15):
    """Offset and memory figures for one stand-in slicer, or None where it does not flip, and its
    smallest distance from a threshold.

    The stand-in samples delay_ns after each bench clock edge, which is the middle of the deck's
    averaging window, so each level is the pin voltage at its own sample.
    """
    pins = gain * ramp_mv(np.arange(1361) * 0.025) + ctle_offset_mv
    first_edge, first_index = ((0.5, 60), (1.025, 81))[phase]
    high, decisions, margin = False, [], math.inf
    for edge in range(33):
        level = gain * ramp_mv(first_edge + edge + delay_ns) + ctle_offset_mv
        threshold = zero_mv + offset_mv + (memory_mv / 2 if high else -memory_mv / 2)
        margin = min(margin, abs(level - threshold))
        high = level > threshold
        decisions.append(high)
    levels = [pins[first_index + 40 * sample - 14:first_index + 40 * sample + 27].mean() for sample in range(32)]
    lows = [level for level, high in zip(levels, decisions[1:]) if not high]
    highs = [level for level, high in zip(levels, decisions[1:]) if high]
    if not lows or not highs or min(highs) <= levels[0] or max(lows) >= levels[-1]:
        return None, margin
    return ((max(lows) + min(highs)) / 2, max(lows) - min(highs)), margin


# The lane's offsets with no memory, then unequal memory bands through a lower gain and an offset CTLE
RAMP_CASES = {
    "lane offsets": (0.7, 5, 0.3, [7.3, 22.1, -7.2, -10.3, -22.8, 4.4], [0] * 6),
    "memory bands": (0.5, -3, -0.4, [-15.2, 3.1, 11.7, 16.6, -4.9, -12.3], [2.4, 6.0, 0.8, 4.5, 1.6, 3.2]),
}


@pytest.mark.parametrize("case", RAMP_CASES)
def test_slicer_offsets_known(tmp_path, case):
    gain, ctle_offset, zero, offsets, memory = RAMP_CASES[case]
    figures, log = slicer_offsets(tmp_path, "known", offsets, memory, gain=gain, ctle_offset=f"{ctle_offset}m",
                                  zero=f"{zero}m")
    assert not errors(log)
    assert not messages(log, "slicer_offsets:")

    # One ramp step at the pins per clock of a phase
    step = 3 * gain
    for slicer, (name, offset, band) in enumerate(zip(NAMES, offsets, memory)):
        found = [only(figures, f"{kind}_{name}_mv") for kind in ("offset", "memory")]
        expected, margin = ramp_expected(offset, band, slicer // 3, gain, ctle_offset, zero)
        resolution = min(step, (step + band) / 2)
        progress(f"{case}: {name} offset, memory {found} mV, expected {expected[0]:.3f} {expected[1]:.3f},"
                 f" true offset {offset + zero:.2f} within {resolution:.2f}")
        assert margin > 0.05
        assert found == pytest.approx(expected, abs=0.01)
        assert abs(found[0] - (offset + zero)) <= resolution + 0.01
        if band >= 2 * step:
            assert found[1] > 0


def test_slicer_offsets_without_flip_prints_no_figure(tmp_path):
    # p0_mid never decides high and p1_lo never low inside the ramp
    gain, ctle_offset, zero = 0.7, 0, 0.3
    offsets, memory = [6.8, 40, -7.9, -40, -22.1, 5.2], [0.4] * 6
    figures, log = slicer_offsets(tmp_path, "no_flip", offsets, memory, gain=gain, ctle_offset=ctle_offset,
                                  zero=f"{zero}m")
    progress(f"p0_mid and p1_lo stuck: printed {sorted(figures)}; {messages(log, 'slicer_offsets:')}")
    assert not errors(log)
    for slicer, (name, offset, band) in enumerate(zip(NAMES, offsets, memory)):
        stuck = name in ("p0_mid", "p1_lo")
        expected, _ = ramp_expected(offset, band, slicer // 3, gain, ctle_offset, zero)
        assert (expected is None) == stuck
        for kind in ("offset", "memory"):
            assert (f"{kind}_{name}_mv" in figures) != stuck, f"{kind}_{name}_mv"
        if not stuck:
            assert only(figures, f"offset_{name}_mv") == pytest.approx(expected[0], abs=0.01)
        assert any(name in line and "did not flip" in line for line in messages(log, "slicer_offsets:")) == stuck
