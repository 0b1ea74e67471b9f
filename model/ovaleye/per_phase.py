"""Per-phase against shared centring"""

from typing import NamedTuple

import numpy as np

from ovaleye import link, slicers

PHASES = 2


class Comparison(NamedTuple):
    bound: float           # every slicer at the code that centres it best, V
    best_shared: float     # zeros plus the shared steps with the largest margin, V
    best_steps: tuple      # those steps of lo, mid and hi, in codes
    logic: float           # at the logic's per-phase codes, V
    counted_shared: float  # zeros plus the shared steps that the count rule finds on pooled counts, V
    counted_steps: tuple   # those steps, None where no step gives the target
    step: float            # threshold step: the largest slicer gain times the DAC's mean step, V

    @property
    def can_buy(self):
        """What per-phase training can buy: bound less the best shared steps."""
        return self.bound - self.best_shared

    @property
    def gets(self):
        """What the logic gets: its codes less the counted shared steps."""
        return self.logic - self.counted_shared

    @property
    def shortfall_steps(self):
        """Bound less the logic's margin, in threshold steps."""
        return (self.bound - self.logic) / self.step


def _table(thresholds):
    table = np.asarray(thresholds, dtype=float)
    if table.shape != (PHASES, 3, link.DAC_CODES) or not np.all(np.isfinite(table)):
        raise ValueError(f"thresholds must be finite, one per code for lo, mid and hi of each phase, "
                         f"shape {(PHASES, 3, link.DAC_CODES)}, got {table.shape}")
    if not np.all(np.diff(table, axis=2) > 0):
        raise ValueError("a slicer's threshold does not rise with its code")
    return table


def _codes(codes, what):
    array = np.asarray(codes)
    if array.shape != (PHASES, 3) or not np.issubdtype(array.dtype, np.integer):
        raise ValueError(f"{what} must be three whole codes (lo, mid, hi) for each phase, got {codes!r}")
    if array.min() < 0 or array.max() >= link.DAC_CODES:
        raise ValueError(f"{what} {codes!r} lie outside codes 0 to {link.DAC_CODES - 1}")
    return array


def _memory(memory):
    array = np.zeros((PHASES, 3)) if memory is None else np.asarray(memory, dtype=float)
    if array.shape != (PHASES, 3) or not np.all(np.isfinite(array)) or np.any(array < 0):
        raise ValueError(f"memory bands must be three finite numbers at least 0 for each phase, got {memory!r}")
    return array


def compare(phases, thresholds, codes, zeros, step, memory=None):
    """Margins of per-phase and shared centring, each slicer on its own transfer.

    phases holds (samples, levels) of phase 0 and phase 1, one pattern period each, and
    thresholds[phase, level, code] each slicer's flip input. A shared scheme places each slicer
    at its calibrated zero plus one step per level shared by the two phases. A margin is twice
    the distance from a threshold to the nearer worst sample of its sub-eye, less the slicer's
    memory band, and the smallest over the six slicers is returned for each scheme.
    """
    if len(phases) != PHASES:
        raise ValueError(f"the comparison needs two phases, got {len(phases)}")
    table = _table(thresholds)
    codes = _codes(codes, "trained codes")
    zeros = _codes(zeros, "zeros")
    band = _memory(memory)
    if not (np.isfinite(step) and step > 0):
        raise ValueError(f"threshold step {step!r} must be positive")

    # Worst samples about each sub-eye
    samples, bounds = [], []
    for phase_samples, levels in phases:
        phase_samples, levels = link._samples_and_levels(phase_samples, levels)
        samples.append(phase_samples)
        bounds.append([(phase_samples[levels == lower].max(), phase_samples[levels == upper].min())
                       for lower, upper in zip(link.LEVELS[:-1], link.LEVELS[1:])])

    def margin(phase, index, threshold):
        bottom, top = bounds[phase][index]
        return 2 * np.minimum(top - threshold, threshold - bottom) - band[phase, index]

    def shared(index, steps):
        return np.minimum(*(margin(phase, index, table[phase, index, zeros[phase, index] + steps])
                            for phase in range(PHASES)))

    bound = min(float(np.max(margin(phase, index, table[phase, index])))
                for phase in range(PHASES) for index in range(3))
    logic = min(float(margin(phase, index, table[phase, index, codes[phase, index]]))
                for phase in range(PHASES) for index in range(3))

    # Take each level's shared step with the largest smaller margin, the lower on a tie
    best_steps, best = [], []
    for index in range(3):
        candidates = np.arange(-zeros[:, index].min(), link.DAC_CODES - zeros[:, index].max())
        smaller = shared(index, candidates)
        chosen = int(np.argmax(smaller))
        best_steps.append(int(candidates[chosen]))
        best.append(float(smaller[chosen]))

    counted_steps = pooled_steps(samples, table, zeros, band)
    if any(value is None for value in counted_steps):
        counted = float("-inf")
    else:
        counted = min(float(shared(index, np.array([value]))[0])
                      for index, value in enumerate(counted_steps))
    return Comparison(bound, min(best), tuple(best_steps), logic, counted, counted_steps, float(step))


def pooled_steps(samples, table, zeros, memory=None):
    """Shared steps of lo, mid and hi by the logic's count rule on both phases' counts added.

    At each step every slicer sits at its zero plus the step and counts with its memory band
    (slicers.window_counts), and the two phases' counts are added against twice the target. The widest run of steps at that count is the sub-eye and its
    middle, rounded down, the step. Mid is searched over every step that keeps both codes in the
    DAC, then lo over the steps that keep both lo codes below their mid codes, and hi above.
    """
    band = _memory(memory)

    def counts(index, steps):
        return sum(slicers.window_counts(samples[phase], table[phase, index, zeros[phase, index] + steps],
                                         band[phase, index])
                   for phase in range(PHASES))

    def search(index, steps):
        steps = [int(value) for value in steps]
        if not steps:
            return None
        target = PHASES * link.TARGETS[link.NAMES[index]]
        run = link._widest_run(list(counts(index, np.array(steps)) == target), steps)
        return None if run is None else (run[0] + run[1]) // 2

    def reach(index):
        return np.arange(-zeros[:, index].min(), link.DAC_CODES - zeros[:, index].max())

    mid = search(1, reach(1))
    if mid is None:
        return None, None, None
    mid_codes = zeros[:, 1] + mid
    lo = search(0, [value for value in reach(0) if np.all(zeros[:, 0] + value < mid_codes)])
    hi = search(2, [value for value in reach(2) if np.all(zeros[:, 2] + value > mid_codes)])
    return lo, mid, hi
