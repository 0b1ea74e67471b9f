"""In-place slicer transfer: fine reads, far codes, memory band and kickback"""

import math
import re
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))

import transfer  # noqa: E402
from runs import Failure  # noqa: E402

DAC = (np.arange(128) - 64) * 4.2e-3
# Far codes of that DAC: -168 and +168 mV, nearest to -+170 mV
LOW, HIGH = 24, 104


def progress(text):
    print(f"test_inplace_transfer: {text}", flush=True)


class FakeCorner:
    name = "tt"
    behavioural = False


class StandIn:
    """Log of the in-place deck for six slicers of known transfer behind a CTLE of known gain.

    A slicer flips where the pins exceed its offset plus its gain on that side times the DAC
    voltage, plus kick where the other phase's clock is held low, and half its memory band higher
    after a high decision or lower after a low one (memory at code 64, far_memory elsewhere, and
    fine_memory on the far codes' fine reads where given). Each run's body is kept by name.
    """

    def __init__(self, folder, offsets_mv, below, above, kick_mv=(0,) * 6, ctle_gain=0.7, ctle_offset_mv=0.4,
                 silent=(), far_only=False, memory_mv=(0,) * 6, far_memory_mv=None, fine_memory_mv=None):
        self.folder, self.offsets, self.below, self.above = folder, np.array(offsets_mv) * 1e-3, below, above
        self.kick, self.gain, self.ctle_offset, self.silent = np.array(kick_mv) * 1e-3, ctle_gain, ctle_offset_mv * 1e-3, silent
        self.far_only = far_only
        self.memory = np.array(memory_mv) * 1e-3
        self.far_memory = self.memory if far_memory_mv is None else np.array(far_memory_mv) * 1e-3
        self.fine_memory = None if fine_memory_mv is None else np.array(fine_memory_mv) * 1e-3
        self.bodies = {}

    def levels(self, body):
        source = re.search(r"^vinp inp_source 0 pwl\((.*?)\)$", body, re.M | re.S)
        values = [float(value) for value in source.group(1).replace("\n+", " ").split()]
        samples = int(re.search(r"^\.param samples=(\d+)$", body, re.M).group(1))
        levels = 2 * (np.array(values[3::2]) - 1)
        assert levels.size == samples
        return levels

    def __call__(self, corner, name, body, minutes=60):
        self.bodies[name] = body
        code = int(re.search(r"^\.param centre=0 span=0 code=(\d+)$", body, re.M).group(1))
        clocks = [int(value) for value in re.search(r"^\.param clock0=(\d) clock180=(\d)$", body, re.M).groups()]
        pins = self.gain * self.levels(body) + self.ctle_offset
        swing = DAC[code] - DAC[64]
        lines = []
        for index, (phase, level) in enumerate(transfer.SLICERS):
            slicer = f"p{phase}_{level}"
            gain = self.below[index] if swing < 0 else self.above[index]
            kicked = not clocks[1 - phase] and (code != 64 or not self.far_only)
            threshold = self.offsets[index] + gain * swing + (self.kick[index] if kicked else 0)
            band = self.memory[index] if code == 64 else self.far_memory[index]
            if self.fine_memory is not None and code != 64 and "fine" in name:
                band = self.fine_memory[index]
            high = np.zeros(pins.size, dtype=bool)
            for sample, level in enumerate(pins):
                high[sample] = level > threshold + (band / 2 if sample and high[sample - 1] else -band / 2)
            if not clocks[phase] or (name, slicer) in self.silent or high.all() or not high.any():
                lines.append(f"slicer_offsets: {slicer} did not flip inside the ramp")
                continue
            low_sample = int(np.flatnonzero(~high)[-1])
            high_sample = int(np.flatnonzero(high)[0])
            if low_sample == pins.size - 1 or high_sample == 0:
                lines.append(f"slicer_offsets: {slicer} did not flip inside the ramp")
                continue
            lines += [f"offset_{slicer}_mv = {(pins[low_sample] + pins[high_sample]) / 2 * 1e3:.6g}",
                      f"memory_{slicer}_mv = {(pins[low_sample] - pins[high_sample]) * 1e3:.6g}",
                      f"low_sample_{slicer} = {low_sample}", f"high_sample_{slicer} = {high_sample}"]
        lines += [f"pins_{end}_mv = {pins[index] * 1e3:.6g}" for end, index in
                  (("first_p0", 0), ("last_p0", -1), ("first_p1", 0), ("last_p1", -1))]
        folder = self.folder / name
        folder.mkdir(parents=True)
        (folder / f"{name}.log").write_text("\n".join(lines) + "\n")
        return folder


OFFSETS = [7.4, 26.3, -7.2, -10.3, -24.9, 4.4]


def measured(tmp_path, below, above, **settings):
    stand_in = StandIn(tmp_path, OFFSETS, below, above, **settings)
    return transfer.measure(transfer.Place(FakeCorner(), stand_in, []), DAC), stand_in


# Fine-read placement

def test_a_dwelling_ramp_steps_finely_over_each_window_and_fast_between():
    intervals = {(0, "lo"): (0.010, 0.0142), (1, "hi"): (-0.0500, -0.0460), (0, "mid"): (0.0120, 0.0160)}
    ramp = transfer.dwelling(intervals, 0.0007, 0.01)
    steps = np.diff(ramp.levels)
    progress(f"{ramp.levels.size} samples, steps {np.round(steps * 1e3, 2)} mV, windows {ramp.windows}")
    assert np.all(steps > 0) and np.max(steps) <= 0.01 + 1e-12
    # p0 lo and p0 mid overlap into one window, 55.8 mV above the end of p1 hi's, crossed in six steps
    assert np.sum(steps > 0.0007 + 1e-9) == 6
    for slicer, (low, high) in intervals.items():
        first, last = ramp.windows[slicer]
        inside = ramp.levels[first:last + 1]
        assert inside[0] == pytest.approx(low) or (inside[0] >= low and inside[0] - 0.0007 < low)
        assert inside[-1] >= high - 1e-12 and inside[-1] - 0.0007 < high
        assert np.diff(inside) == pytest.approx(0.0007)


def test_fine_intervals_bound_each_band_by_its_coarse_samples():
    # p0 lo flips cleanly between samples 3 and 4, p0 mid alternates from 4 to 6, p0 hi flips
    # at the top of the ramp and p1 lo at its foot, where the bounds fall outside it
    levels = np.arange(10) * 0.003
    result = transfer.Read(np.zeros(6), np.zeros(6), np.array([3, 6, 8, -1, -1, -1]),
                           np.array([4, 4, 9, 0, -1, -1]), np.zeros(4), levels)
    intervals = transfer.fine_intervals(result, [(0, "lo"), (0, "mid"), (0, "hi"), (1, "lo")], 0.001, 0.002)
    progress(f"intervals {intervals}")
    assert intervals[0, "lo"] == pytest.approx((0.009 - 0.001, 0.015 + 0.001))
    assert intervals[0, "mid"] == pytest.approx((0.009 - 0.001, 0.024 + 0.001))
    assert intervals[0, "hi"] == pytest.approx((0.024 - 0.001, 0.030 + 0.001))
    assert intervals[1, "lo"][0] == pytest.approx(-0.003 - 0.001)

    # A band guess wider than two coarse steps reaches past the second high sample
    wide = transfer.fine_intervals(result, [(0, "lo"), (0, "mid")], 0.001, 0.0075)
    assert wide[0, "lo"] == pytest.approx((0.009 - 0.001, 0.012 + 0.0075 + 0.001))
    assert wide[0, "mid"] == pytest.approx((0.009 - 0.001, 0.024 + 0.001))


def test_the_deck_gets_the_ramp_code_and_clocks(tmp_path):
    stand_in = StandIn(tmp_path, OFFSETS, [1.2] * 6, [1.2] * 6)
    place = transfer.Place(FakeCorner(), stand_in, ["alter shift one", "alter shift two"])
    ramp = transfer.dwelling({(0, "lo"): (0.009, 0.013), (0, "hi"): (-0.013, -0.008)}, 0.0007, 0.01)
    result = transfer.read(place, "placed", ramp, code=64, stopped=1)
    body = stand_in.bodies["placed"]
    assert "* slicer shifts\nalter shift one\nalter shift two\n" in body
    assert ".param centre=0 span=0 code=64\n" in body
    assert f".param samples={ramp.levels.size}\n" in body and ".param clock0=1 clock180=0\n" in body
    assert stand_in.levels(body) == pytest.approx(ramp.levels, abs=1e-9)
    assert "pulse(" not in body.split(".control")[0].split("rinp")[0].split("* differential input")[1]
    progress(f"flips {np.round(result.flips * 1e3, 2)} mV")
    assert np.isnan(result.flips[3:]).all() and np.isnan(result.flips[1])
    assert result.flips[[0, 2]] * 1e3 == pytest.approx([7.4, -7.2], abs=0.26)


# Known transfers through the stand-in log

@pytest.mark.parametrize("below, above", [([1.10, 1.25, 1.18, 1.05, 1.31, 1.15], [1.25, 1.10, 1.12, 1.31, 1.05, 1.21]),
                                          ([1.25, 1.10, 1.12, 1.31, 1.05, 1.21], [1.10, 1.25, 1.18, 1.05, 1.31, 1.15])])
def test_each_side_gets_its_own_gain(tmp_path, below, above):
    result, stand_in = measured(tmp_path, below, above)
    found = np.array([[item.offset * 1e3, item.gain_below, item.gain_above] for item in result.slicers])
    progress(f"far codes {result.far_codes}; offset, gains {np.round(found, 4).tolist()}; runs {sorted(stand_in.bodies)}")
    assert result.far_codes == (LOW, HIGH)
    # Half a fine step at the pins, 0.25 mV, over 168 mV of DAC is 0.15 % of a gain
    assert found[:, 0] == pytest.approx(OFFSETS, abs=0.26)
    assert found[:, 1] == pytest.approx(below, abs=0.004)
    assert found[:, 2] == pytest.approx(above, abs=0.004)
    assert result.kickback == pytest.approx(0.0, abs=0.6e-3)
    assert result.step == pytest.approx(0.5e-3, rel=0.02)


@pytest.mark.parametrize("kick_mv, largest, read", [([0, 0, 0, 14.6, -18.4, 13.0], -18.4, "p1_mid"),
                                                    ([-2.5, 0, 1.2, 0, 0, 0.8], -2.5, "p0_lo")])
def test_kickback_is_the_largest_move_either_phase(tmp_path, kick_mv, largest, read):
    result, stand_in = measured(tmp_path, [1.2] * 6, [1.2] * 6, kick_mv=kick_mv)
    moves = {name: result.moves(name) * 1e3 for name in transfer.READS}
    progress(f"moves {({name: np.round(move, 2).tolist() for name, move in moves.items()})}, largest "
             f"{result.kickback * 1e3:.2f} mV")
    for name in transfer.READS:
        assert moves[name] == pytest.approx(-np.array(kick_mv), abs=0.55)
    assert result.kickback * 1e3 == pytest.approx(abs(largest), abs=0.55)


def test_the_memory_band_is_the_widest_fine_read_and_two_steps():
    memory = {"zero": np.array([1.0, 2.5, 0.5, -0.5, 1.5, 1.0]) * 1e-3, "low": np.full(6, -0.5e-3),
              "high": np.array([0.5, 0.5, 0.5, 3.0, 0.5, 0.5]) * 1e-3}
    result = transfer.Transfer((), (LOW, HIGH), {}, memory, 0.5e-3, 0.0)
    assert result.memory_band() == pytest.approx(4.0e-3)
    memory["high"][3] = -0.5e-3
    assert result.memory_band() == pytest.approx(3.5e-3)
    narrow = transfer.Transfer((), (LOW, HIGH), {}, {name: np.full(6, -0.5e-3) for name in memory}, 0.52e-3, 0.0)
    assert narrow.memory_band() == pytest.approx(0.54e-3)


def test_printed_figures_name_each_slicer(tmp_path, capsys):
    result, _ = measured(tmp_path, [1.2] * 6, [1.15] * 6, kick_mv=[0, 0, 0, 0, 15.0, 0])
    transfer.print_transfer(result)
    figures = dict(line.split(" = ") for line in capsys.readouterr().out.strip().split("\n"))
    progress(f"{len(figures)} figures")
    assert int(figures["far_low_code"]) == LOW and int(figures["far_high_code"]) == HIGH
    assert float(figures["gain_below_p1_mid"]) == pytest.approx(1.2, abs=0.004)
    assert float(figures["gain_above_p1_mid"]) == pytest.approx(1.15, abs=0.004)
    assert float(figures["offset_p1_mid_mv"]) == pytest.approx(-24.9, abs=0.26)
    assert float(figures["kickback_mv"]) == pytest.approx(15.0, abs=0.55)
    assert float(figures["kickback_low_p1_mid_mv"]) == pytest.approx(-15.0, abs=0.55)
    assert all(math.isfinite(float(value)) for value in figures.values())


# Failures

def test_a_far_code_outside_the_dac_fails(tmp_path):
    short = (np.arange(128) - 64) * 1.2e-3
    with pytest.raises(Failure, match=r"far code for -170 mV lies outside the DAC.*code 0"):
        transfer.far_codes(short)
    stand_in = StandIn(tmp_path, OFFSETS, [1.2] * 6, [1.2] * 6)
    with pytest.raises(Failure, match="outside the DAC"):
        transfer.measure(transfer.Place(FakeCorner(), stand_in, []), short)
    assert not stand_in.bodies


@pytest.mark.parametrize("run, slicer", [("slicer_low_fine", "p0_hi"), ("slicer_zero_p0_stopped_fine", "p1_lo")])
def test_a_fine_read_without_a_flip_stops(tmp_path, run, slicer):
    # The read is made once more with twice the room, where the slicer stays silent too
    with pytest.raises(Failure) as error:
        measured(tmp_path, [1.2] * 6, [1.2] * 6, silent={(run, slicer), (f"{run}_wide", slicer)})
    progress(str(error.value))
    assert f"slicer {slicer} did not flip in {run}_wide" in str(error.value)
    assert re.search(r"code \d+, (both phases clocked|phase 0 held low), ramp of \d+ samples", str(error.value))
    assert not (tmp_path / f"{run}_wide_wide").exists()


def test_a_coarse_read_without_a_flip_is_widened_once_then_stops(tmp_path):
    result, stand_in = measured(tmp_path, [1.2] * 6, [1.2] * 6, silent={("slicer_high", "p1_lo")})
    assert "slicer_high_wide" in stand_in.bodies
    assert result.slicers[3].gain_above == pytest.approx(1.2, abs=0.004)
    with pytest.raises(Failure, match=r"slicer p1_lo did not flip in slicer_high_wide \(code 104"):
        measured(tmp_path / "again", [1.2] * 6, [1.2] * 6,
                 silent={("slicer_high", "p1_lo"), ("slicer_high_wide", "p1_lo")})


def test_a_flip_outside_its_window_stops(tmp_path):
    stand_in = StandIn(tmp_path, OFFSETS, [1.2] * 6, [1.2] * 6)
    place = transfer.Place(FakeCorner(), stand_in, [])
    # p0 lo flips at 7.4 mV, about 10 mV of input, inside the ramp but below its own window
    ramp = transfer.dwelling({(0, "lo"): (0.0135, 0.02), (0, "mid"): (-0.03, 0.0)}, 0.0007, 0.01)
    with pytest.raises(Failure, match=r"p0_lo did not flip inside its window"):
        transfer.read(place, "outside", ramp)


@pytest.mark.parametrize("log, message", [
    ("offset_p0_lo_mv = 7.4\nlow_sample_p0_lo = 3\nhigh_sample_p0_lo = 4\n", "no memory_p0_lo_mv"),
    ("offset_p0_lo_mv = 7.4\nmemory_p0_lo_mv = 0.5\nlow_sample_p0_lo = 3\nhigh_sample_p0_lo = four\n", "not a number"),
    ("offset_p0_lo_mv = 7.4\nmemory_p0_lo_mv = 0.5\nlow_sample_p0_lo = 3\nhigh_sample_p0_lo = 4\n", "no pins_first_p0_mv"),
])
def test_a_missing_or_garbled_figure_fails(tmp_path, log, message):
    def run(corner, name, body):
        (tmp_path / f"{name}.log").write_text(log)
        return tmp_path

    ramp = transfer.uniform(0.0, 0.048, slicers=[(0, "lo")])
    with pytest.raises(Failure, match=message):
        transfer.read(transfer.Place(FakeCorner(), run, []), "garbled", ramp)


def test_the_behavioural_corner_reads_nothing():
    class Behavioural(FakeCorner):
        behavioural = True

    def run(corner, name, body):
        raise AssertionError("no run expected")

    result = transfer.measure(transfer.Place(Behavioural(), run, []), DAC)
    assert result.far_codes == (LOW, HIGH)
    assert [item.gain_below for item in result.slicers] == [1.0] * 6
    assert result.kickback == 0.0


def test_runs_shared_with_a_busy_pool_never_stall():
    import concurrent.futures
    import threading

    # The caller holds the pool's only worker, so every other call must run in the caller
    with concurrent.futures.ThreadPoolExecutor(max_workers=1) as pool:
        def caller():
            return transfer.in_parallel(pool, [lambda index=index: (index, threading.get_ident())
                                               for index in range(3)])
        results = pool.submit(caller).result(timeout=10)
    progress(f"results {[index for index, _ in results]}")
    assert [index for index, _ in results] == [0, 1, 2]
    assert len({thread for _, thread in results}) == 1


# Memory bands: the fine reads find each band, and the code-64 read sets the room of the rest

@pytest.mark.parametrize("memory_mv", [[2.5, 0.5, 3.5, 1.5, 5.0, 0.0], [5.0, 0.0, 1.5, 3.5, 0.5, 2.5]])
def test_each_fine_read_finds_the_memory_band(tmp_path, memory_mv):
    result, stand_in = measured(tmp_path, [1.2] * 6, [1.2] * 6, memory_mv=memory_mv)
    progress(f"bands {({name: np.round(band * 1e3, 2).tolist() for name, band in result.memory.items()})} mV, "
             f"memory band {result.memory_band() * 1e3:.2f} mV")
    # A band reads up to three fine steps short, and a slicer whose band holds no two samples
    # reads minus a step
    for name in transfer.READS:
        for band, read in zip(memory_mv, result.memory[name] * 1e3):
            if band > 1.0:
                assert band - 1.5 - 1e-3 <= read <= band + 1e-3
            else:
                assert read == pytest.approx(-0.5, abs=0.01) or band - 1.5 - 1e-3 <= read <= band + 1e-3
    assert 5.0 <= result.memory_band() * 1e3 <= 6.0 + 1e-3
    # The band's middle reads low by up to a step, where the last low decision falls two steps short
    assert [item.offset * 1e3 for item in result.slicers] == pytest.approx(OFFSETS, abs=0.76)


@pytest.mark.parametrize("far_memory_mv", [[1.0, 1.0, 1.0, 8.0, 1.0, 1.0], [8.0, 1.0, 1.0, 1.0, 1.0, 1.0]])
def test_a_far_band_wider_than_at_code_64_is_read_whole(tmp_path, far_memory_mv):
    result, stand_in = measured(tmp_path, [1.2] * 6, [1.2] * 6, memory_mv=[1.0] * 6, far_memory_mv=far_memory_mv)
    wide = int(np.argmax(far_memory_mv))
    progress(f"bands at the low far code {np.round(result.memory['low'] * 1e3, 2).tolist()} mV")
    assert 8.0 - 1.5 - 1e-3 <= result.memory["low"][wide] * 1e3 <= 8.0 + 1e-3
    assert 8.0 <= result.memory_band() * 1e3 <= 9.0 + 1e-3
    assert result.slicers[wide].offset * 1e3 == pytest.approx(OFFSETS[wide], abs=0.76)


# The in-place deck itself on the stand-in slicers, CTLE and DACs of tests/cases/offset_measures.cir

def stand_in_place(folder, offsets_mv, memory_mv, **values):
    from test_offset_decks import INSTANCES, deck_run, phase_stand_ins

    def run(corner, name, body, minutes=60):
        text = "\n".join([f"* Ovaleye {name} on stand-ins", phase_stand_ins(),
                          *[f".param {key}={value}" for key, value in values.items()], body, ".end", ""])
        deck_run(folder, name, text)
        return folder

    shifts = [f"alter @v.{instance}.voffset[dc] = {offset * 1e-3:g}" for instance, offset in zip(INSTANCES, offsets_mv)]
    shifts += [f"alter @v.{instance}.vmemory[dc] = {band * 1e-3:g}" for instance, band in zip(INSTANCES, memory_mv)]
    return transfer.Place(FakeCorner(), run, shifts)


@pytest.mark.parametrize("code", [64, 30])
def test_the_deck_reads_a_dwelling_ramp(tmp_path, code):
    # Stand-in CTLE of gain 0.7 and 0.4 mV offset, DAC steps of 4 mV and a zero of 0.3 mV
    gain, ctle_offset, zero, step = 0.7, 0.4, 0.3, 4.0
    offsets, memory = [7.4, 26.3, -7.2, -10.3, -24.9, 4.4], [0.0, 2.5, 0.0, 1.5, 0.0, 3.0]
    place = stand_in_place(tmp_path, offsets, memory, gain=gain, ctle_offset=f"{ctle_offset}m", zero=f"{zero}m",
                           step=f"{step}m")
    flips_mv = np.array(offsets) + zero + step * (code - 64)
    intervals = {slicer: ((flip - 2.5 - ctle_offset) * 1e-3 / gain, (flip + 3.5 - ctle_offset) * 1e-3 / gain)
                 for slicer, flip in zip(transfer.SLICERS, flips_mv)}
    ramp = transfer.dwelling(intervals, 0.5e-3 / gain, 7e-3 / gain)
    result = transfer.read(place, "dwelling", ramp, code=code)
    progress(f"code {code}: {ramp.levels.size} samples, flips {np.round(result.flips * 1e3, 2).tolist()} mV, "
             f"bands {np.round(result.memory * 1e3, 2).tolist()} mV, expected {np.round(flips_mv, 2).tolist()}")
    assert result.levels.size == ramp.levels.size
    # One fine step at the pins, and a step more where the band alternates
    for flip, expected, band, read_band in zip(result.flips * 1e3, flips_mv, memory, result.memory * 1e3):
        assert flip == pytest.approx(expected, abs=0.51 if band == 0 else 1.01)
        assert read_band == pytest.approx(-0.5, abs=0.05) if band == 0 else band - 1.5 - 0.05 <= read_band <= band + 0.05
    assert pytest.approx(gain, rel=0.01) == transfer.pins_gain(result)[0]


def test_a_band_past_its_fine_window_is_read_once_more_with_twice_the_room(tmp_path):
    # A band that widens from 1 to 6 mV on the far codes' fine ramps reaches past the first windows
    result, stand_in = measured(tmp_path, [1.2] * 6, [1.15] * 6, memory_mv=[1.0] * 6, fine_memory_mv=[6.0] * 6)
    progress(f"runs {sorted(stand_in.bodies)}")
    assert "slicer_low_fine_wide" in stand_in.bodies
    assert result.slicers[0].gain_below == pytest.approx(1.2, abs=0.004)
    assert result.slicers[0].gain_above == pytest.approx(1.15, abs=0.004)
    with pytest.raises(Failure, match=r"did not flip inside its window .* in slicer_low_fine_wide"):
        measured(tmp_path / "again", [1.2] * 6, [1.15] * 6, memory_mv=[1.0] * 6, fine_memory_mv=[20.0] * 6)
