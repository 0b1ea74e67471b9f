"""Slicers on their own transfers"""

from typing import NamedTuple

import numpy as np

from ovaleye import link, transfer
from ovaleye.measure import slicer_margins

SLICER_COUNT = 6


class InPlace(NamedTuple):
    """Six slicers as measured in place, p0 lo, mid, hi, then p1 lo, mid, hi.

    memory is each slicer's band (threshold after a high decision less after a low one) and
    kickback the largest change of a threshold between the other phase clocked and stopped, in V,
    or None where the reads with a phase held low were not made.
    """

    transfers: tuple
    far_codes: tuple
    memory: tuple
    kickback: float


def checked(runs):
    """runs with six transfers, far codes and finite memory bands, or ValueError."""
    transfers = tuple(transfer._checked(item) for item in runs.transfers)
    memory = np.asarray(runs.memory, dtype=float)
    if len(transfers) != SLICER_COUNT or memory.shape != (SLICER_COUNT,) or not np.all(np.isfinite(memory)):
        raise ValueError(f"need {SLICER_COUNT} transfers and memory bands, got {len(transfers)} and {memory.shape}")
    kickback = runs.kickback
    if kickback is not None:
        if not np.isfinite(kickback) or kickback < 0:
            raise ValueError(f"kickback {kickback!r} must be finite and not negative")
        kickback = float(kickback)
    return InPlace(transfers, tuple(runs.far_codes), tuple(float(band) for band in memory), kickback)


def from_far_run(dac, offsets, far, memory, kickback):
    """Six slicers from the offset run and the far-code run below code 64, with one memory band
    and kickback (V) for all.

    The far run measures no code above 64, so each slicer's gain there is taken equal to its
    gain below.
    """
    code, flips = far
    offsets = np.asarray(offsets, dtype=float)
    flips = np.asarray(flips, dtype=float)
    if offsets.shape != (SLICER_COUNT,) or flips.shape != (SLICER_COUNT,):
        raise ValueError(f"need {SLICER_COUNT} offsets and far flips, got {offsets.shape} and {flips.shape}")
    dac = transfer._dac(dac)
    if not dac[code] < dac[transfer.DAC_ZERO]:
        raise ValueError(f"the far code {code} sets no negative threshold")
    gains = (flips - offsets) / (dac[code] - dac[transfer.DAC_ZERO])
    transfers = tuple(transfer._checked((offset, gain, gain)) for offset, gain in zip(offsets, gains))
    return InPlace(transfers, (int(code),) * SLICER_COUNT, (float(memory),) * SLICER_COUNT, float(kickback))


def trained_thresholds(dac, transfers, codes):
    """Each slicer's threshold at its code, in V."""
    if len(transfers) != len(codes):
        raise ValueError(f"{len(transfers)} transfers for {len(codes)} codes")
    return [float(transfer.thresholds(dac, item)[code]) for item, code in zip(transfers, codes)]


def memory_margins(samples, levels, thresholds, bands):
    """Margin of the lo, mid and hi slicers at their thresholds, less each slicer's memory band.

    A slicer's threshold moves by half its band toward its previous decision, which lies on
    either side of the sub-eye in a PRBS, so the margin (twice the nearer distance) can lose the
    whole band. The loss is taken whole, whatever the band's sign.
    """
    bands = np.asarray(bands, dtype=float)
    if bands.shape != (3,) or not np.all(np.isfinite(bands)):
        raise ValueError(f"need three finite memory bands, lo, mid and hi, got {bands!r}")
    return [margin - abs(band) for margin, band in zip(slicer_margins(samples, levels, thresholds), bands)]


def decisions(samples, thresholds, band):
    """Decisions of one slicer on a phase's repeating samples at each of its thresholds.

    The threshold is raised by half the band after a high decision and lowered by it after a
    low one. The samples repeat, so the first sample follows the last; two passes settle every
    run of samples that holds one outside the band, and samples inside it keep the second
    pass's decisions.
    """
    samples = np.asarray(samples, dtype=float)
    thresholds = np.asarray(thresholds, dtype=float)
    if samples.ndim != 1 or samples.size == 0 or not np.all(np.isfinite(samples)):
        raise ValueError("decisions need a finite one-dimensional set of samples")
    if not np.isfinite(band):
        raise ValueError(f"memory band {band!r} is not finite")
    previous = samples[-1] > thresholds
    high = np.zeros((samples.size, thresholds.size), dtype=bool)
    for _ in range(2):
        for index, sample in enumerate(samples):
            previous = sample > thresholds + np.where(previous, band / 2, -band / 2)
            high[index] = previous
    return high


def window_counts(samples, thresholds, band):
    """Symbols decided high at each threshold, scaled to the logic's window, as link.window_counts."""
    samples = np.asarray(samples, dtype=float)
    if samples.size == 0 or link.WINDOW % samples.size:
        raise ValueError(f"{samples.size} samples do not divide the {link.WINDOW}-symbol window")
    return (link.WINDOW // samples.size) * np.sum(decisions(samples, thresholds, band), axis=0)


def centre_codes(samples, dac, transfers, bands):
    """lo, mid and hi thresholds of one phase by the logic's count rule (link.centre_codes),
    each slicer counted on its own transfer with its memory band."""
    if len(transfers) != 3 or len(bands) != 3:
        raise ValueError("centring needs three transfers and three memory bands, lo, mid and hi")
    counts = {name: window_counts(samples, transfer.thresholds(dac, item), band)
              for name, item, band in zip(link.NAMES, transfers, bands)}
    return link._centre(counts)


def dac_reach(dac, transfers, trained):
    """Room left below the lo and above the hi slicers' trained thresholds to the ends of the
    DAC, smallest over the phases, in V. transfers and trained hold both phases, lo to hi."""
    if len(transfers) != SLICER_COUNT or len(trained) != SLICER_COUNT:
        raise ValueError(f"the DAC reach needs {SLICER_COUNT} transfers and trained thresholds")
    table = transfer.threshold_table(dac, transfers)
    low = min(trained[3 * phase] - table[3 * phase][0] for phase in (0, 1))
    high = min(table[3 * phase + 2][-1] - trained[3 * phase + 2] for phase in (0, 1))
    return float(low), float(high)
