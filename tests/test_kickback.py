"""Kickback between the phases: thresholds with the other phase clocked and held low"""

import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))

import lane  # noqa: E402
import transfer  # noqa: E402
from test_inplace_transfer import DAC, OFFSETS, FakeCorner, StandIn  # noqa: E402


def progress(text):
    print(f"test_kickback: {text}", flush=True)


def bench_output(capsys, stand_in):
    """Exit state and printed figures of the model bench's in-place reads on a stand-in deck."""
    try:
        result = transfer.measure(transfer.Place(FakeCorner(), stand_in, []), DAC)
    except lane.Failure as error:
        progress(f"in-place reads stopped: {error}")
        return 1, {}
    transfer.print_transfer(result)
    figures = {}
    for line in capsys.readouterr().out.split("\n"):
        if " = " in line:
            name, value = line.split(" = ")
            figures[name] = float(value)
    return 0, figures


# Moves at the far codes only, as the circuit shows them, the largest in either phase
@pytest.mark.parametrize("kick_mv, largest, slicer", [([0.3, 0, 0, 18.2, -13.5, 18.4], 18.4, "p1_hi"),
                                                      ([-1.6, 0.4, 0, 0.2, 0, 0.9], 1.6, "p0_lo")])
def test_each_slicer_is_compared_with_the_other_phase_stopped(tmp_path, monkeypatch, capsys, kick_mv, largest, slicer):
    stand_in = StandIn(tmp_path, OFFSETS, [1.2] * 6, [1.15] * 6, kick_mv=kick_mv, far_only=True)
    code, figures = bench_output(capsys, stand_in)
    moves = {name: [figures[f"kickback_{name}_p{phase}_{level}_mv"] for phase, level in transfer.SLICERS]
             for name in transfer.READS}
    progress(f"moves {moves} mV, largest {figures['kickback_mv']} mV, runs {sorted(stand_in.bodies)}")
    assert code == 0
    assert moves["zero"] == pytest.approx([0] * 6, abs=0.55)
    for name in ("low", "high"):
        assert moves[name] == pytest.approx(-np.array(kick_mv), abs=0.55)
    assert figures["kickback_mv"] == pytest.approx(largest, abs=0.55)
    assert figures["kickback_resolution_mv"] == pytest.approx(1.5 * figures["fine_step_mv"], abs=0.002)
    assert abs(figures[f"kickback_low_{slicer}_mv"]) == pytest.approx(largest, abs=0.55)
    assert ".param clock0=0 clock180=1\n" in stand_in.bodies["slicer_low_p0_stopped_fine"]
    assert ".param clock0=1 clock180=0\n" in stand_in.bodies["slicer_high_p1_stopped_fine"]


def test_a_missing_threshold_fails(tmp_path, monkeypatch, capsys):
    stand_in = StandIn(tmp_path, OFFSETS, [1.2] * 6, [1.2] * 6, silent={("slicer_high_p0_stopped_fine", "p1_mid"),
                                                                             ("slicer_high_p0_stopped_fine_wide", "p1_mid")})
    code, figures = bench_output(capsys, stand_in)
    progress(f"exit code {code}, figures {sorted(figures)}")
    assert code == 1
    assert "kickback_mv" not in figures


# Resolution of a difference of two fine reads

@pytest.mark.parametrize("step_mv, resolution_mv", [(0.5, 0.75), (0.2, 0.3), (1.0, 1.5), (0.0, 0.0)])
def test_resolution_of_a_known_step(step_mv, resolution_mv):
    found = transfer.difference_resolution(step_mv * 1e-3) * 1e3
    reads = transfer.Transfer((), (18, 110), {}, {}, step_mv * 1e-3, 0.4e-3)
    progress(f"fine step {step_mv} mV: resolution {found:.3f} mV")
    assert found == pytest.approx(resolution_mv)
    assert reads.kickback_resolution() * 1e3 == pytest.approx(resolution_mv)


@pytest.mark.parametrize("step", [-0.5e-3, float("nan"), float("inf")])
def test_resolution_refuses_a_bad_step(step):
    with pytest.raises(lane.Failure):
        transfer.difference_resolution(step)


def ramp_read(levels, lower, upper):
    """The deck's flip on a rising ramp for a slicer whose threshold is lower after a low decision
    and upper after a high one: midway between its highest low and lowest high inputs."""
    high, decided = [], []
    for level in levels:
        high = level > (upper if high else lower)
        decided.append(high)
    decided = np.array(decided)
    return (levels[~decided].max() + levels[decided].min()) / 2


def test_resolution_bounds_emulated_reads():
    # Read slicers with bands of 0 to 4.5 steps at every ramp phase. Reads of one band differ by
    # under a step, and reads of two bands by up to the resolution, which they come close to.
    step = 0.5e-3
    errors = {}
    for band in np.array([0.0, 0.3, 1.0, 1.7, 2.5, 4.5]) * step:
        centre = 0.1e-3
        found = []
        for phase in np.linspace(0, step, 101, endpoint=False):
            levels = centre - 10 * step + phase + step * np.arange(40)
            found.append(ramp_read(levels, centre - band / 2, centre + band / 2) - centre)
        errors[band] = np.array(found)
    every = np.concatenate(list(errors.values()))
    one_band = max(float(np.max(found) - np.min(found)) for found in errors.values())
    widest = float(every.max() - every.min())
    resolution = transfer.difference_resolution(step)
    progress(f"read errors {every.min() * 1e3:.3f} to {every.max() * 1e3:.3f} mV, widest difference "
             f"{one_band * 1e3:.3f} mV on one band and {widest * 1e3:.3f} mV on two, resolution "
             f"{resolution * 1e3:.3f} mV")
    assert every.min() >= -step - 1e-12 and every.max() <= step / 2 + 1e-12
    assert one_band < step
    assert 0.95 * resolution < widest <= resolution + 1e-12


# The offset deck with one clock held low

def flips_log(stopped):
    running = [(phase, slicer) for phase, slicer in transfer.SLICERS if phase != stopped]
    lines = []
    for index, (phase, slicer) in enumerate(running):
        lines += [f"offset_p{phase}_{slicer}_mv = {index + 1.5}", f"memory_p{phase}_{slicer}_mv = -2",
                  f"low_sample_p{phase}_{slicer} = {10 + index}", f"high_sample_p{phase}_{slicer} = {11 + index}"]
    return "\n".join(lines + [f"pins_{end}_mv = {value}" for end, value in
                              (("first_p0", -33), ("last_p0", 33), ("first_p1", -32), ("last_p1", 34))]) + "\n"


@pytest.mark.parametrize("stopped, clocks", [(None, "clock0=1 clock180=1"), (0, "clock0=0 clock180=1"),
                                             (1, "clock0=1 clock180=0")])
def test_the_offset_deck_holds_the_stopped_clock_low(tmp_path, stopped, clocks):
    decks = {}

    def run_deck(corner, name, body, minutes=60):
        decks[name] = body
        (tmp_path / f"{name}.log").write_text(flips_log(stopped))
        return tmp_path

    flips = transfer.slicer_flips(transfer.Place(FakeCorner(), run_deck, []), "flips", stopped=stopped)
    progress(f"stopped {stopped}: {flips * 1e3} mV")
    assert f".param {clocks}\n" in decks["flips"]
    assert np.isnan(flips).tolist() == [phase == stopped for phase, _ in transfer.SLICERS]
    assert flips[~np.isnan(flips)] * 1e3 == pytest.approx(np.arange(len(flips[~np.isnan(flips)])) + 1.5)


def test_only_the_slicers_asked_for_are_read(tmp_path):
    def run_deck(corner, name, body, minutes=60):
        (tmp_path / f"{name}.log").write_text(flips_log(0).replace("offset_p1_mid_mv = 2.5", "offset_p1_mid_mv = -24.5"))
        return tmp_path

    flips = transfer.slicer_flips(transfer.Place(FakeCorner(), run_deck, []), "flips", centre=-0.036, span=0.012,
                                  stopped=0, slicers=[(1, "mid")])
    progress(f"p1 mid alone: {flips * 1e3} mV")
    assert np.isnan(flips).tolist() == [True, True, True, True, False, True]
    assert flips[4] == pytest.approx(-24.5e-3)


def test_a_stopped_phase_that_still_prints_nothing_for_the_other_fails(tmp_path):
    def run_deck(corner, name, body, minutes=60):
        (tmp_path / f"{name}.log").write_text(flips_log(1).split("offset_p0_hi")[0])
        return tmp_path

    with pytest.raises(lane.Failure, match="p0_hi did not flip"):
        transfer.slicer_flips(transfer.Place(FakeCorner(), run_deck, []), "flips", stopped=1)


# The offset deck on the stand-ins of tests/test_offset_decks.py, one clock held low

def stopped_deck(folder, name, stopped, offsets_mv, memory_mv, **values):
    from test_offset_decks import INSTANCES, SLICER_OFFSETS, deck_run, phase_stand_ins

    body = SLICER_OFFSETS.read_text()
    clocks = ".param clock0=1 clock180=1\n"
    assert body.count(clocks) == 1
    body = body.replace(clocks, f".param clock0={int(stopped != 0)} clock180={int(stopped != 1)}\n")
    shifts = [f"alter @v.{instance}.voffset[dc] = {offset * 1e-3:g}" for instance, offset in zip(INSTANCES, offsets_mv)]
    shifts += [f"alter @v.{instance}.vmemory[dc] = {band * 1e-3:g}" for instance, band in zip(INSTANCES, memory_mv)]
    body = body.replace("* slicer shifts\n", "* slicer shifts\n" + "\n".join(shifts) + "\n")
    text = "\n".join(["* Ovaleye slicer_offsets on stand-ins", phase_stand_ins(),
                      *[f".param {key}={value}" for key, value in values.items()], body, ".end", ""])
    return deck_run(folder, name, text)


@pytest.mark.parametrize("stopped", [0, 1])
def test_a_held_clock_leaves_the_other_phase_alone(tmp_path, stopped):
    from test_offset_decks import NAMES, ramp_expected

    gain, ctle_offset, zero = 0.7, 5, 0.3
    offsets, memory = [7.3, 22.1, -7.2, -10.3, -22.8, 4.4], [0.4, 0, 1.2, 0, 0.8, 0]
    figures, log = stopped_deck(tmp_path, "stopped", stopped, offsets, memory, gain=gain,
                                ctle_offset=f"{ctle_offset}m", zero=f"{zero}m")
    messages = [line for line in log.split("\n") if line.startswith("slicer_offsets:")]
    progress(f"phase {stopped} held low: printed {sorted(figures)}; {messages}")
    for slicer, (name, offset, band) in enumerate(zip(NAMES, offsets, memory)):
        if slicer // 3 == stopped:
            assert f"offset_{name}_mv" not in figures
            assert any(name in line and "did not flip" in line for line in messages)
        else:
            expected, _ = ramp_expected(offset, band, slicer // 3, gain, ctle_offset, zero)
            assert figures[f"offset_{name}_mv"] == pytest.approx([expected[0]], abs=0.01)
