"""PAM4 link model"""

from dataclasses import dataclass
from typing import NamedTuple, Optional

import numpy as np

from ovaleye.measure import slicer_margins

UI = 500e-12
LEVELS = (-3, -1, 1, 3)
WINDOW = 1016
TARGETS = {"lo": 768, "mid": 512, "hi": 256}
NARROWEST = 4
DAC_CODES = 128
DAC_ZERO = 64
NAMES = ("lo", "mid", "hi")


def _record(time, volts, what):
    """time and volts as float arrays, once they are equal, finite, at least three long and time rises."""
    time = np.asarray(time, dtype=float)
    volts = np.asarray(volts, dtype=float)
    if time.ndim != 1 or volts.shape != time.shape or time.size < 3:
        raise ValueError(f"{what} needs equal time and volts arrays, got shapes {time.shape} and {volts.shape}")
    if not (np.all(np.isfinite(time)) and np.all(np.isfinite(volts))):
        raise ValueError(f"{what} holds values that are not finite")
    if not np.all(np.diff(time) > 0):
        raise ValueError(f"{what} time does not rise monotonically")
    return time, volts


@dataclass(frozen=True)
class Pulse:
    """Front-end response to one 500 ps symbol of one transmitter level step, launched at time 0.

    The response is taken as zero outside the record, so the record must start before the pulse
    arrives and end after it has settled.
    """

    time: np.ndarray
    volts: np.ndarray

    def __post_init__(self):
        time, volts = _record(self.time, self.volts, "pulse")
        if volts.max() <= -volts.min():
            raise ValueError("pulse peaks negative; inp and inn may be swapped")
        object.__setattr__(self, "time", time)
        object.__setattr__(self, "volts", volts)

    def at(self, t):
        return np.interp(t, self.time, self.volts, left=0.0, right=0.0)


def _instant(pulse, t_sample):
    if not np.isfinite(t_sample) or not pulse.time[0] <= t_sample <= pulse.time[-1]:
        raise ValueError(f"sampling instant {t_sample!r} is outside the pulse record")


def cursor_samples(pulse, t_sample, ui=UI):
    """Offsets k and cursors h_k = pulse(t_sample + k*UI) over the record."""
    _instant(pulse, t_sample)
    first = int(np.ceil((pulse.time[0] - t_sample) / ui - 1e-9))
    last = int(np.floor((pulse.time[-1] - t_sample) / ui + 1e-9))
    offsets = np.arange(first, last + 1)
    return offsets, pulse.at(t_sample + offsets * ui)


def _pattern(levels):
    levels = np.asarray(levels)
    if levels.ndim != 1 or levels.size == 0:
        raise ValueError("the pattern needs at least one symbol")
    if not np.all(np.isin(levels, LEVELS)):
        raise ValueError(f"pattern levels must be among {LEVELS}")
    return levels.astype(int)


def _static_curve(static, dc_gain):
    """Piecewise-linear map from the linear output to the measured one, through the four static points.

    Outside the outer points it goes on along the outer segments.
    """
    if static is None:
        return lambda linear: linear
    measured = np.asarray(static, dtype=float)
    if measured.shape != (4,) or not np.all(np.isfinite(measured)):
        raise ValueError(f"static levels must be four numbers for inputs {LEVELS}")
    if not np.all(np.diff(measured) > 0):
        raise ValueError("static levels must rise from input -3 to +3")
    if not dc_gain > 0:
        raise ValueError("pulse has no positive DC gain to scale the static levels by")
    linear = np.array(LEVELS, dtype=float) * dc_gain

    def curve(value):
        value = np.asarray(value, dtype=float)
        segment = np.clip(np.searchsorted(linear, value) - 1, 0, 2)
        slope = (measured[segment + 1] - measured[segment]) / (linear[segment + 1] - linear[segment])
        return measured[segment] + slope * (value - linear[segment])

    return curve


def prbs_eye(levels, pulse, t_sample, phase, ui=UI, static=None):
    """Samples and sent levels of the symbols of one phase, over two periods of the repeating pattern.

    Symbol n is received as y_n = f(sum_k h_k * levels[n - k]), with f the static curve. Phase 0
    takes the even symbols and phase 1 the odd ones, so an odd period shows each phase every
    pattern position once.
    """
    levels = _pattern(levels)
    if phase not in (0, 1):
        raise ValueError(f"phase {phase!r} must be 0 or 1")
    offsets, cursors = cursor_samples(pulse, t_sample, ui)
    curve = _static_curve(static, cursors.sum())

    # Sum the cursors over the repeating pattern
    symbols = np.arange(phase, 2 * levels.size, 2)
    sent = levels[symbols % levels.size]
    linear = np.zeros(symbols.size)
    for offset, cursor in zip(offsets, cursors):
        linear += cursor * levels[(symbols - offset) % levels.size]
    return curve(linear), sent


def _samples_and_levels(samples, levels):
    samples = np.asarray(samples, dtype=float)
    levels = np.asarray(levels)
    if samples.ndim != 1 or samples.shape != levels.shape:
        raise ValueError(f"samples and levels differ in shape: {samples.shape} and {levels.shape}")
    if not np.all(np.isfinite(samples)):
        raise ValueError("samples hold values that are not finite")
    if not np.all(np.isin(levels, LEVELS)):
        raise ValueError(f"levels must be among {LEVELS}")
    for level in LEVELS:
        if not np.any(levels == level):
            raise ValueError(f"no symbol at level {level}")
    return samples, levels


def sub_eyes(samples, levels):
    """(height, centre) of the lo, mid and hi sub-eyes.

    A height is the lowest sample of the upper level less the highest of the lower level.
    """
    samples, levels = _samples_and_levels(samples, levels)
    eyes = []
    for lower, upper in zip(LEVELS[:-1], LEVELS[1:]):
        top = samples[levels == upper].min()
        bottom = samples[levels == lower].max()
        eyes.append((top - bottom, (top + bottom) / 2))
    return eyes


class Threshold(NamedTuple):
    name: str
    code: Optional[int]     # middle of the widest run, None if no code gives the target count
    first: int
    last: int
    narrow: bool

    @property
    def width(self):
        return 0 if self.code is None else self.last - self.first + 1

    @property
    def flagged(self):
        """True where the centring logic raises its flag: no run, a narrow run, or a run that
        reaches code 0 or the top code, whose far edge lies out of the DAC's reach."""
        return self.code is None or self.narrow or self.first == 0 or self.last == DAC_CODES - 1


def dac_volts(dac_transfer):
    transfer = np.asarray(dac_transfer, dtype=float)
    if transfer.shape != (DAC_CODES,) or not np.all(np.isfinite(transfer)):
        raise ValueError(f"DAC transfer must give {DAC_CODES} finite voltages, got shape {transfer.shape}")
    if transfer[-1] <= transfer[0]:
        raise ValueError("DAC transfer falls from code 0 to code 127; refp and refn may be swapped")
    return transfer


def _widest_run(matches, codes):
    """First and last code of the widest run of matches among codes, the lower run on a tie."""
    best = None
    start = None
    for index, code in enumerate(codes):
        if matches[index] and start is None:
            start = code
        if start is not None and (not matches[index] or index == len(codes) - 1):
            end = code if matches[index] else codes[index - 1]
            if best is None or end - start > best[1] - best[0]:
                best = (start, end)
            start = None
    return best


def slicer_thresholds(dac_transfer, offset=0.0):
    """Input at which a slicer flips at each code: its DAC voltage less the DAC's zero-code value
    plus the slicer's own offset (the input at which it flips at code 64)."""
    transfer = dac_volts(dac_transfer)
    if not np.isfinite(offset):
        raise ValueError(f"slicer offset {offset!r} is not finite")
    return transfer - transfer[DAC_ZERO] + offset


def _offsets(offsets):
    offsets = np.asarray(offsets, dtype=float)
    if offsets.shape != (3,) or not np.all(np.isfinite(offsets)):
        raise ValueError(f"slicer offsets must be three finite numbers (lo, mid, hi), got {offsets!r}")
    return offsets


def window_counts(samples, thresholds):
    """Symbols above each threshold, scaled from one pattern period of a phase to the 1016-symbol window."""
    samples = np.asarray(samples, dtype=float)
    if samples.ndim != 1 or samples.size == 0 or not np.all(np.isfinite(samples)):
        raise ValueError("counting needs a finite one-dimensional set of samples")
    if WINDOW % samples.size:
        raise ValueError(f"{samples.size} samples do not divide the {WINDOW}-symbol window")
    return (WINDOW // samples.size) * np.sum(samples[None, :] > np.asarray(thresholds)[:, None], axis=1)


def _centre(counts):
    """lo, mid and hi of the widest runs of codes at their target counts, mid searched first."""

    def search(name, codes):
        codes = list(codes)
        run = _widest_run([counts[name][code] == TARGETS[name] for code in codes], codes) if codes else None
        if run is None:
            return Threshold(name, None, 0, -1, True)
        first, last = run
        return Threshold(name, (first + last) // 2, first, last, last - first + 1 < NARROWEST)

    # Search mid first, then lo below it and hi above it
    mid = search("mid", range(DAC_CODES))
    split = DAC_CODES // 2 if mid.code is None else mid.code
    lo = search("lo", range(split))
    hi = search("hi", range(split + 1, DAC_CODES))
    return [lo, mid, hi]


def centre_codes(samples, dac_transfer, offsets=(0.0, 0.0, 0.0)):
    """lo, mid and hi thresholds of one phase by the count rule of the centring logic.

    Each slicer's count at a code is taken against its own threshold (slicer_thresholds), so a
    slicer's offset moves its code. The widest run of codes at the target count is the sub-eye,
    and its middle (rounded down) is the code. Mid is searched over every code, then lo below it
    and hi above it, as the logic does to keep the thermometer valid.
    """
    transfer = dac_volts(dac_transfer)
    counts = {name: window_counts(samples, slicer_thresholds(transfer, offset))
              for name, offset in zip(NAMES, _offsets(offsets))}
    return _centre(counts)


def eye_width(levels, pulse, t_sample, phase, eye, threshold, ui=UI, static=None, step=1e-12):
    """Open width of one sub-eye at a fixed threshold, in UI.

    The sampling instant is swept by step over one UI either side of t_sample, and the width is
    the run of instants around t_sample where every symbol of the upper level of the sub-eye lies
    above the threshold and every one of the lower level below it. A sub-eye shut at t_sample
    has width 0.
    """
    if eye not in (0, 1, 2):
        raise ValueError(f"sub-eye {eye!r} must be 0 (lo), 1 (mid) or 2 (hi)")
    if not np.isfinite(threshold):
        raise ValueError(f"threshold {threshold!r} is not finite")
    if not 0 < step <= ui / 20:
        raise ValueError(f"sweep step {step!r} must be positive and at most UI/20")
    lower, upper = LEVELS[eye], LEVELS[eye + 1]
    _instant(pulse, t_sample)

    def is_open(t):
        samples, sent = prbs_eye(levels, pulse, t, phase, ui, static)
        return samples[sent == upper].min() > threshold and samples[sent == lower].max() < threshold

    # Walk out from t_sample in each direction until the sub-eye shuts
    if not is_open(t_sample):
        return 0.0
    reach = int(round(ui / step))
    steps = []
    for direction in (-1, 1):
        count = 0
        while count < reach:
            t = t_sample + direction * (count + 1) * step
            if not pulse.time[0] <= t <= pulse.time[-1] or not is_open(t):
                break
            count += 1
        steps.append(count)
    return (steps[0] + steps[1] + 1) * step / ui


def best_instant(levels, pulse, skew, ui=UI, static=None, step=2e-12):
    """Sampling instant of phase 0 in the middle of the time window where the smallest sub-eye
    of both phases is at least half its largest height.

    Phase 1 samples skew later than phase 0 would. The search spans one UI either side of the
    pulse's peak. Centring in time, not on the tallest point, keeps the slicers' aperture away
    from the steep side of an asymmetric eye.
    """
    if not step > 0:
        raise ValueError(f"search step {step!r} must be positive")
    peak = pulse.time[np.argmax(pulse.volts)]
    candidates = np.arange(peak - ui, peak + ui, step)
    candidates = candidates[(candidates >= pulse.time[0]) & (candidates + skew <= pulse.time[-1])]
    if candidates.size == 0:
        raise ValueError("the pulse record is shorter than the instant search")

    def smallest(t):
        return min(height for phase in (0, 1)
                   for height, _ in sub_eyes(*prbs_eye(levels, pulse, t + phase * skew, phase, ui, static)))

    heights = np.array([smallest(t) for t in candidates])
    tallest = int(np.argmax(heights))
    if heights[tallest] <= 0:
        raise ValueError("every sub-eye is closed at every instant")

    # Widen the run around the tallest instant while it holds half the height
    first = last = tallest
    while first > 0 and heights[first - 1] >= heights[tallest] / 2:
        first -= 1
    while last < heights.size - 1 and heights[last + 1] >= heights[tallest] / 2:
        last += 1
    return float(candidates[(first + last) // 2])


def pulse_from_prbs(time, volts, levels, start, ui=UI, span=48, step=2e-12):
    """Pulse response that best explains a record of a PAM4 pattern, and the output offset.

    Symbol k of levels is launched at start + k*ui. At every offset tau of a grid over one UI,
    the samples y(start + k*ui + tau) are fitted by least squares to sum_m h_m * levels[k - m]
    plus a constant, over m = 0 .. span-1 and every k that sees span earlier symbols. The pulse
    is then p(tau + m*ui) = h_m(tau). Fitted at the pattern's own amplitude, the pulse carries
    the average large-signal gain that one small pulse would miss.
    """
    time, volts = _record(time, volts, "record")
    levels = _pattern(levels)
    if not (span >= 1 and 0 < step <= ui / 10):
        raise ValueError(f"span {span!r} must be at least 1 and step {step!r} positive and at most UI/10")

    # Symbols that see span earlier ones and whose whole UI lies in the record
    symbols = np.arange(span - 1, levels.size)
    symbols = symbols[start + (symbols + 1) * ui <= time[-1]]
    if symbols.size < 2 * (span + 1):
        raise ValueError(f"{symbols.size} symbols can't fit {span + 1} unknowns; send a longer pattern")
    design = np.column_stack([levels[symbols - m] for m in range(span)] + [np.ones(symbols.size)])

    # Fit the taps at every offset within the UI
    offsets = np.arange(int(round(ui / step))) * step
    taps, constants = [], []
    for offset in offsets:
        samples = np.interp(start + symbols * ui + offset, time, volts)
        solution = np.linalg.lstsq(design, samples, rcond=None)[0]
        taps.append(solution[:-1])
        constants.append(solution[-1])
    taps = np.array(taps)
    pulse_time = (np.arange(span)[:, None] * ui + offsets[None, :]).ravel()
    return Pulse(pulse_time, taps.T.ravel()), float(np.mean(constants))
