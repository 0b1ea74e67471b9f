# Ovaleye slicer transfer in place

import concurrent.futures
import math
import sys
from pathlib import Path
from typing import Callable, NamedTuple

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "model"))

from ovaleye.transfer import DAC_CODES, DAC_ZERO, SlicerTransfer, from_flips  # noqa: E402

from runs import Failure, cores, figure  # noqa: E402

DECK = ROOT / "benches/blocks/slicer_offsets.sp"
NAMES = ("lo", "mid", "hi")
SLICERS = [(phase, name) for phase in (0, 1) for name in NAMES]
READS = ("zero", "low", "high")

# Far codes: nearest to this DAC voltage either side of code 64
FAR_DAC = 0.17

# Coarse ramps of 32 samples: about code 64 over +-48 mV at the CTLE input, and at a far code
# about the flips that each slicer's offset and a gain of 1.25 predict, with room for gains 0.2
# either side (1.07 to 1.31 over the corners on 50 % slicer clocks, 1.23 to 1.31 at tt on the
# stretched slicer clock)
SAMPLES = 32
SPAN = 0.048
SLICER_GAIN_GUESS = 1.25
GAIN_ROOM = 0.2

# Fine reads at the slicer pins: the step, the room either side of a coarse read's bracket and
# the largest step between two fine windows. A window also reaches a band above the coarse
# read's lowest high sample: 6 mV at code 64 (bands read up to 3.5 mV in place at tt, 4.5 mV at
# ff_cold in the offset bench), and in every later read the widest band read at code 64 and 2 mV.
FINE_STEP = 0.5e-3
FINE_ROOM = 0.75e-3
FIRST_BAND_ROOM = 6e-3
BAND_MARGIN = 2e-3
JUMP = 7e-3

# Stopped reads: a coarse ramp of 24 samples over the running flips of the phase read and this
# much either side, then a fine ramp as above
STOPPED_SAMPLES = 24
STOPPED_ROOM = 0.022

# Sample times: phase 0 averages the pins over 1.15 + k to 2.15 + k ns and phase 1 over
# 1.675 + k to 2.675 + k ns, so sample k's level is placed midway between their centres
KNOT = 1.9125e-9
PERIOD = 1e-9


class OutsideWindow(Failure):
    """A slicer that did not flip, or whose band reached past its window, where a read looked."""


def progress(text):
    print(f"transfer: {text}", file=sys.stderr, flush=True)


class Place(NamedTuple):
    """How a bench runs the in-place deck: its corner, its deck runner run(corner, name, body),
    which returns the run's folder, and the alter lines that give the slicers their shifts."""

    corner: object
    run: Callable
    shifts: list


class Ramp(NamedTuple):
    """Differential CTLE input at each sample (V, rising) and each read slicer's window, the
    first and last sample inside which it must flip."""

    levels: np.ndarray
    windows: dict


class Read(NamedTuple):
    """One run of the deck: flip input at the pins (V), memory band (V) and the samples that
    bound each band, nan or -1 for a slicer not read, and the pins at the ramp's ends (V, first
    and last of phase 0, then of phase 1)."""

    flips: np.ndarray
    memory: np.ndarray
    low: np.ndarray
    high: np.ndarray
    ends: np.ndarray
    levels: np.ndarray


def uniform(centre, span, samples=SAMPLES, slicers=SLICERS):
    levels = centre - span + 2 * span * (np.arange(samples) + 0.5) / samples
    return Ramp(levels, {slicer: (0, samples - 1) for slicer in slicers})


def dwelling(intervals, step, jump):
    """Ramp that steps by step over each slicer's interval (low, high) of the input and by at
    most jump between them."""
    if step <= 0 or jump < step:
        raise Failure(f"a dwelling ramp needs 0 < step <= jump, not {step} and {jump}")
    segments = []
    for low, high in sorted(intervals.values()):
        if segments and low <= segments[-1][1] + 2 * step:
            segments[-1][1] = max(segments[-1][1], high)
        else:
            segments.append([low, high])
    levels = []
    for low, high in segments:
        if levels:
            count = math.ceil((low - levels[-1]) / jump) - 1
            levels += list(np.linspace(levels[-1], low, count + 2)[1:-1])
        levels += list(low + step * np.arange(math.ceil((high - low) / step - 1e-9) + 1))
    levels = np.array(levels)
    windows = {}
    for slicer, (low, high) in intervals.items():
        inside = np.flatnonzero((levels >= low - step / 4) & (levels <= high + step * 3 / 4))
        windows[slicer] = (int(inside[0]), int(inside[-1]))
    return Ramp(levels, windows)


def describe(ramp, code, stopped):
    clocks = "both phases clocked" if stopped is None else f"phase {stopped} held low"
    return (f"code {code}, {clocks}, ramp of {ramp.levels.size} samples from {ramp.levels[0] * 1e3:.1f} to "
            f"{ramp.levels[-1] * 1e3:.1f} mV at the CTLE input")


def source_lines(levels):
    """Both input sources as piecewise-linear waveforms through the ramp's levels."""
    times = KNOT + PERIOD * np.arange(levels.size)
    lines = []
    for name, side, sign in (("vinp", "inp_source", 1), ("vinn", "inn_source", -1)):
        points = [f"0 {1 + sign * levels[0] / 2:.9g}"]
        points += [f"{time:.6g} {1 + sign * level / 2:.9g}" for time, level in zip(times, levels)]
        rows = [" ".join(points[index:index + 6]) for index in range(0, len(points), 6)]
        lines.append(f"{name} {side} 0 pwl(" + "\n+ ".join(rows) + ")")
    return "\n".join(lines) + "\n"


def deck(place, ramp, code=DAC_ZERO, stopped=None, codes=None):
    """The in-place deck on a ramp with every DAC at code, or at its own of six codes."""
    body = DECK.read_text()
    marker, settings, samples = "* slicer shifts\n", ".param centre=0 span=0.048 code=64\n", ".param samples=32\n"
    clocks = ".param clock0=1 clock180=1\n"
    own = ".param" + "".join(f" code_p{phase}_{level}={{code}}" for phase, level in SLICERS) + "\n"
    sources = [line + "\n" for line in body.split("\n") if line.startswith(("vinp ", "vinn "))]
    if any(body.count(line) != 1 for line in (marker, settings, samples, clocks, own)) or len(sources) != 2:
        raise Failure(f"{DECK.relative_to(ROOT)} lacks its single shift marker, settings, sample, clock, code or "
                      f"input lines")
    if not (isinstance(code, (int, np.integer)) and 0 <= code < DAC_CODES):
        raise Failure(f"code {code} lies outside the DAC")
    body = body.replace(marker, marker + "".join(line + "\n" for line in place.shifts))
    body = body.replace(settings, f".param centre=0 span=0 code={int(code)}\n")
    body = body.replace(samples, f".param samples={ramp.levels.size}\n")
    body = body.replace(sources[0] + sources[1], source_lines(ramp.levels))
    if codes is not None:
        if len(codes) != len(SLICERS) or not all(isinstance(value, (int, np.integer)) and 0 <= value < DAC_CODES
                                                 for value in codes):
            raise Failure(f"need six codes from 0 to 127, p0 lo .. p1 hi, not {list(codes)}")
        body = body.replace(own, ".param" + "".join(f" code_p{phase}_{level}={int(value)}"
                                                    for (phase, level), value in zip(SLICERS, codes)) + "\n")
    if stopped is not None:
        body = body.replace(clocks, f".param clock0={int(stopped != 0)} clock180={int(stopped != 1)}\n")
    return body


def read(place, name, ramp, code=DAC_ZERO, stopped=None, codes=None):
    """Run the deck on a ramp and read every slicer of ramp.windows, each of which must flip inside
    its window; a stopped phase's slicers cannot be read."""
    if any(phase == stopped for phase, _ in ramp.windows):
        raise Failure(f"{name} asks for a slicer of phase {stopped}, whose clock is held low")
    if ramp.levels.size < 2 or not np.all(np.diff(ramp.levels) > 0):
        raise Failure(f"{name} needs a rising ramp of two samples or more")
    folder = place.run(place.corner, name, deck(place, ramp, code, stopped, codes))
    text = (folder / f"{name}.log").read_text(errors="replace")
    flips, memory = np.full(6, np.nan), np.full(6, np.nan)
    low, high = np.full(6, -1), np.full(6, -1)
    where = describe(ramp, code, stopped)
    for index, (phase, level) in enumerate(SLICERS):
        if (phase, level) not in ramp.windows:
            continue
        slicer = f"p{phase}_{level}"
        if f"offset_{slicer}_mv" not in text:
            raise OutsideWindow(f"slicer {slicer} did not flip in {name} ({where}); see {folder / name}.log")
        flips[index] = figure(text, f"offset_{slicer}_mv") * 1e-3
        memory[index] = figure(text, f"memory_{slicer}_mv") * 1e-3
        low[index], high[index] = (int(figure(text, f"{side}_sample_{slicer}")) for side in ("low", "high"))
        first, last = ramp.windows[phase, level]
        if not (first <= low[index] < last and first < high[index] <= last):
            raise OutsideWindow(f"slicer {slicer} did not flip inside its window of samples {first} to {last} in {name} "
                          f"({where}): highest low at sample {low[index]}, lowest high at {high[index]}")
    ends = np.array([figure(text, f"pins_{end}_mv") for end in ("first_p0", "last_p0", "first_p1", "last_p1")]) * 1e-3
    return Read(flips, memory, low, high, ends, ramp.levels)


def slicer_flips(place, name, centre=0.0, span=SPAN, code=DAC_ZERO, stopped=None, slicers=SLICERS, codes=None):
    """Input at the slicer pins, in V, at which each lane slicer flips with every DAC at one code,
    or at its own of the six codes p0 lo .. p1 hi where codes is given, measured in place with the
    lane's shifts while the CTLE input ramps over centre +- span in 32 samples. With stopped set to
    a phase, that phase's clock is held low and its slicers read nan, as do slicers left out of
    slicers."""
    read_slicers = [slicer for slicer in slicers if slicer[0] != stopped]
    return read(place, name, uniform(centre, span, slicers=read_slicers), code, stopped, codes).flips


def coarse(place, name, centre, span, code=DAC_ZERO, stopped=None, slicers=SLICERS, samples=SAMPLES):
    """A coarse read, run again once over twice the span where a slicer did not flip inside the
    first, at half the resolution; a mismatch draw can leave a flip outside the first ramp."""
    try:
        return read(place, name, uniform(centre, span, samples, slicers), code, stopped)
    except Failure as error:
        progress(f"{name} run again over twice the span: {error}")
        return read(place, f"{name}_wide", uniform(centre, 2 * span, samples, slicers), code, stopped)


def offsets(place):
    """Each lane slicer's offset in V, its flip input at code 64 on the coarse ramp, p0 lo .. p1 hi."""
    if place.corner.behavioural:
        return np.zeros(6)
    return coarse(place, "slicer_offsets", 0.0, SPAN).flips


def pins_gain(result):
    """Pins per volt of CTLE input and the pins at zero input, from a read's phase 0 ends."""
    first, last = result.ends[:2]
    gain = (last - first) / (result.levels[-1] - result.levels[0])
    if not gain > 0:
        raise Failure(f"the pins fell from {first * 1e3:.2f} to {last * 1e3:.2f} mV over a rising ramp")
    return gain, first - gain * result.levels[0]


def far_codes(dac):
    """Codes nearest -FAR_DAC and +FAR_DAC of DAC voltage about code 64."""
    dac = np.asarray(dac, dtype=float)
    if dac.shape != (DAC_CODES,) or not np.all(np.diff(dac) > 0):
        raise Failure(f"a DAC transfer needs {DAC_CODES} rising values, got shape {dac.shape}")
    swing = dac - dac[DAC_ZERO]
    step = float(np.mean(np.diff(dac)))
    found = []
    for target in (-FAR_DAC, FAR_DAC):
        code = int(np.argmin(np.abs(swing - target)))
        if abs(swing[code] - target) > step:
            raise Failure(f"the far code for {target * 1e3:+.0f} mV lies outside the DAC, which reaches "
                          f"{swing[code] * 1e3:+.1f} mV at code {code}")
        found.append(code)
    return tuple(found)


def fine_intervals(result, slicers, room, band):
    """Each slicer's input interval for a fine read, the coarse samples that bound its memory band,
    band above the lowest high sample where that reaches further, and room either side (V at the
    input).

    Every sample below the lowest one decided high was decided low, so the band's lower edge, the
    threshold after a low decision, lies between that sample and the one before. Every sample
    above the highest one decided low was decided high, and the second of them followed a high
    decision, so the upper edge lay below it on the coarse ramp. A coarse ramp often crosses a band
    with no two samples inside it, and then that second sample is the one after the lowest high.
    The decisions alternate across the band on a fine ramp, which can widen it (p1 hi at code 110
    with phase 0 held low at tt), hence the band guess.
    """
    intervals = {}
    for phase, level in slicers:
        index = SLICERS.index((phase, level))
        low, high = result.low[index], result.high[index]
        levels = result.levels

        # Extend the ramp by its end steps where a bound falls outside it
        def at(sample):
            if sample < 0:
                return levels[0] + sample * (levels[1] - levels[0])
            if sample >= levels.size:
                return levels[-1] + (sample - levels.size + 1) * (levels[-1] - levels[-2])
            return levels[sample]

        intervals[phase, level] = (at(high - 1) - room, max(at(max(high, low + 1) + 1), at(high) + band) + room)
    return intervals


def fine(place, name, result, code, band, stopped=None):
    """Fine read of every slicer that result read, about its coarse band and band (V at the pins)
    above its lowest high sample, and its step at the pins (V)."""
    gain, _ = pins_gain(result)
    slicers = [slicer for index, slicer in enumerate(SLICERS) if result.low[index] >= 0]
    try:
        intervals = fine_intervals(result, slicers, FINE_ROOM / gain, band / gain)
        found = read(place, name, dwelling(intervals, FINE_STEP / gain, JUMP / gain), code, stopped)
    except OutsideWindow as error:
        # Read once more with room for twice the band where a flip or its band lay outside its
        # window, as alternating decisions on the fine ramp can widen a band
        progress(f"{name} again with twice the band: {error}")
        intervals = fine_intervals(result, slicers, (FINE_ROOM + band) / gain, 2 * band / gain)
        found = read(place, f"{name}_wide", dwelling(intervals, FINE_STEP / gain, JUMP / gain), code, stopped)
    return found, pins_gain(found)[0] * FINE_STEP / gain


def difference_resolution(step):
    """Largest error (V) of a difference of two fine reads of one slicer whose ramps stepped by
    at most step at the pins.

    A read places the flip midway between the highest input decided low and the lowest decided
    high. The lowest high lies up to one step above the band's lower edge and the highest low up
    to two steps below its upper edge, where the decisions alternate, so a read lies from one
    step below to half a step above the band's centre. Two reads of one band differ by less than
    a step from the truth, but the two reads of a kickback can see different bands, so their
    difference is good to one and a half steps either way.
    """
    step = float(step)
    if not (math.isfinite(step) and step >= 0):
        raise Failure(f"a fine step must be finite and not negative, not {step!r}")
    below, above = step, step / 2
    return below + above


def in_parallel(pool, calls):
    """Results of calls, the first run in this thread and the rest on the pool; a call that has
    not started once the first is done runs here too, so a pool whose workers all wait never stalls."""
    futures = [pool.submit(call) for call in calls[1:]]
    results = [calls[0]()]
    for call, future in zip(calls[1:], futures):
        results.append(call() if future.cancel() else future.result())
    return results


class Transfer(NamedTuple):
    """Every lane slicer's transfer read in place, p0 lo .. p1 hi.

    flips holds the fine reads' flip inputs at the pins (V) by read (zero, low, high) and clocks
    (None for both clocked, or the phase held low), memory the running reads' memory bands (V)
    by read, step the largest fine step at the pins (V), and kickback the largest change of a
    threshold between both phases clocked and the other phase held low (V).
    """

    slicers: tuple
    far_codes: tuple
    flips: dict
    memory: dict
    step: float
    kickback: float

    def moves(self, name):
        """Running less stopped flip of each slicer at one read (V)."""
        stopped = np.where([phase == 0 for phase, _ in SLICERS], self.flips[name, 1], self.flips[name, 0])
        return self.flips[name, None] - stopped

    def kickback_resolution(self):
        """What the largest fine step allows for the kickback, a difference of two reads (V)."""
        return difference_resolution(self.step)

    def memory_bands(self):
        """Each slicer's memory band (V): its widest fine read plus two steps. A ramp reads a band
        short by about two steps, because the first input decided high lies up to one step inside
        its lower edge and the last decided low up to two inside its upper edge, where the
        decisions alternate; a slicer that did not alternate reads one step."""
        widest = np.max([self.memory[name] for name in READS], axis=0)
        return np.maximum(self.step, widest + 2 * self.step)

    def memory_band(self):
        """Widest memory band of the six slicers (V)."""
        return float(np.max(self.memory_bands()))


def ideal(dac):
    """The transfer of the behavioural stand-ins: no offset, memory or kickback, and unit gains."""
    codes = far_codes(dac)
    flips = {}
    for name, code in zip(READS, (DAC_ZERO, *codes)):
        swing = dac[code] - dac[DAC_ZERO]
        flips[name, None] = np.full(6, swing)
        flips[name, 0] = np.where([phase == 1 for phase, _ in SLICERS], swing, np.nan)
        flips[name, 1] = np.where([phase == 0 for phase, _ in SLICERS], swing, np.nan)
    return Transfer(tuple(SlicerTransfer(0.0, 1.0, 1.0) for _ in SLICERS), codes, flips,
                    {name: np.zeros(6) for name in READS}, 0.0, 0.0)


def measure(place, dac, pool=None, held=True):
    """Each lane slicer's transfer, memory bands and kickback between the phases, read in place.
    The runs share pool with the caller, or a pool of one worker less than the cores. Without
    held the reads with a phase held low are left out, and the kickback is None."""
    dac = np.asarray(dac, dtype=float)
    codes = dict(zip(READS, (DAC_ZERO, *far_codes(dac))))
    if place.corner.behavioural:
        return ideal(dac)
    own = None
    if pool is None:
        own = pool = concurrent.futures.ThreadPoolExecutor(max_workers=max(1, cores() - 1))
    try:
        return measured(place, dac, codes, pool, held)
    finally:
        if own is not None:
            own.shutdown()


def measured(place, dac, codes, pool, held=True):
    """The reads of measure, at DAC codes by read name, on pool."""
    zero = coarse(place, "slicer_offsets", 0.0, SPAN)
    gain, pins_offset = pins_gain(zero)

    # Place each far ramp about the flips that the offsets and the gain guess predict
    def far_ramp(name):
        swing = dac[codes[name]] - dac[DAC_ZERO]
        expected = (zero.flips + SLICER_GAIN_GUESS * swing - pins_offset) / gain
        room = GAIN_ROOM * abs(swing) / gain
        return (expected.max() + expected.min()) / 2, (expected.max() - expected.min()) / 2 + room

    # Read code 64 fine and both far codes coarse
    first, *far = in_parallel(pool, [lambda: fine(place, "slicer_zero_fine", zero, DAC_ZERO, FIRST_BAND_ROOM),
                                     *(lambda name=name: coarse(place, f"slicer_{name}", *far_ramp(name), codes[name])
                                       for name in ("low", "high"))])
    running = dict(zip(READS, (zero, *far)))
    band = max(0.0, float(np.max(first[0].memory))) + BAND_MARGIN

    # Read each phase with the other's clock held low, coarse about its running flips, then fine
    def stopped_read(name, running, found, stopped):
        code = codes[name]
        local, local_offset = pins_gain(running)
        read_slicers = [slicer for slicer in SLICERS if slicer[0] != stopped]
        inputs = (found.flips[[SLICERS.index(slicer) for slicer in read_slicers]] - local_offset) / local
        centre = (inputs.max() + inputs.min()) / 2
        span = (inputs.max() - inputs.min()) / 2 + STOPPED_ROOM / local
        clocked = coarse(place, f"slicer_{name}_p{stopped}_stopped", centre, span, code, stopped, read_slicers,
                         STOPPED_SAMPLES)
        return fine(place, f"slicer_{name}_p{stopped}_stopped_fine", clocked, code, band, stopped)

    # Read each far code fine, then every code with each phase held low in turn
    def chain(name):
        found, step = first if name == "zero" else fine(place, f"slicer_{name}_fine", running[name], codes[name],
                                                        band)
        if not held:
            return {None: found}, step
        reads = in_parallel(pool, [lambda stopped=stopped: stopped_read(name, running[name], found, stopped)
                                   for stopped in (1, 0)])
        return {None: found, 1: reads[0][0], 0: reads[1][0]}, max(step, reads[0][1], reads[1][1])

    results = dict(zip(READS, in_parallel(pool, [lambda name=name: chain(name) for name in READS])))

    flips, memory = {}, {}
    for name, (found, _) in results.items():
        for stopped, result in found.items():
            flips[name, stopped] = result.flips
        memory[name] = found[None].memory
    slicers = tuple(from_flips(dac, flips["zero", None][index], codes["low"], flips["low", None][index],
                               codes["high"], flips["high", None][index]) for index in range(len(SLICERS)))
    transfer = Transfer(slicers, (codes["low"], codes["high"]), flips, memory,
                        max(step for _, step in results.values()), None)
    if not held:
        return transfer
    kickback = max(float(np.max(np.abs(transfer.moves(name)))) for name in READS)
    return transfer._replace(kickback=kickback)


def print_transfer(transfer):
    """The transfer, memory bands and kickback as figures."""
    print(f"far_low_code = {transfer.far_codes[0]}")
    print(f"far_high_code = {transfer.far_codes[1]}")
    for (phase, level), item in zip(SLICERS, transfer.slicers):
        slicer = f"p{phase}_{level}"
        print(f"offset_{slicer}_mv = {item.offset * 1e3:.3f}")
        print(f"gain_below_{slicer} = {item.gain_below:.4f}")
        print(f"gain_above_{slicer} = {item.gain_above:.4f}")
    for name in READS:
        moves = transfer.moves(name)
        for index, (phase, level) in enumerate(SLICERS):
            slicer = f"p{phase}_{level}"
            stopped = transfer.flips[name, 1 - phase][index]
            print(f"flip_{name}_{slicer}_mv = {transfer.flips[name, None][index] * 1e3:.3f}")
            print(f"flip_stopped_{name}_{slicer}_mv = {stopped * 1e3:.3f}")
            print(f"memory_{name}_{slicer}_mv = {transfer.memory[name][index] * 1e3:.3f}")
            print(f"kickback_{name}_{slicer}_mv = {moves[index] * 1e3:.3f}")
    for index, (phase, level) in enumerate(SLICERS):
        print(f"memory_p{phase}_{level}_mv = {max(transfer.memory[name][index] for name in READS) * 1e3:.3f}")
    print(f"fine_step_mv = {transfer.step * 1e3:.3f}")
    print(f"memory_band_mv = {transfer.memory_band() * 1e3:.3f}")
    print(f"kickback_mv = {transfer.kickback * 1e3:.3f}")
    print(f"kickback_resolution_mv = {transfer.kickback_resolution() * 1e3:.3f}")
