"""Noise, peak distortion and link budgets"""

import math
from typing import NamedTuple

import numpy as np
from scipy.special import log_ndtr, logsumexp

from . import link

BOLTZMANN = 1.380649e-23
KELVIN = 273.15
NOISE_MULTIPLE = 14
SLOPE_STEP = 1e-12
EYE_NAMES = ("lo", "mid", "hi")


class Item(NamedTuple):
    name: str
    value: float
    unit: str


def _positive(value, what, zero=True):
    value = float(value)
    if not math.isfinite(value) or value < 0 or (value == 0 and not zero):
        raise ValueError(f"{what} {value!r} must be {'at least 0' if zero else 'positive'} and finite")
    return value


def slicer_noise_uv_rms(gm_time_ff, excess_factor, temperature_c):
    """Input-referred rms noise of the StrongARM slicer during integration, in uV.

    From the clock edge until the cross-coupled pair turns on, the drain currents of the signal
    and reference pairs discharge the two integrating nodes of capacitance C. A signal vin
    reaches them as a differential charge G*vin, where G is the integral of one signal device's
    gm over that window (gm_time_ff, in fF). Each of the four pair devices adds white drain
    noise of one-sided density 4kT*gamma*gm, which over the window leaves a charge variance of
    2kT*gamma*G on its node, so

        vn^2 = 4 * 2kT*gamma*G / G^2 = 8kT*gamma / G

    C drops out: it acts only through the length of the window, and so through G. gamma
    (excess_factor) is the noise excess factor, which the slicer_noise deck takes from the
    transistor model's own drain noise over the same window (about 0.85). Noise added by the
    latch during regeneration is left out.
    """
    gm_time = _positive(gm_time_ff, "gm time integral", zero=False) * 1e-15
    gamma = _positive(excess_factor, "excess factor", zero=False)
    kelvin = float(temperature_c) + KELVIN
    if not math.isfinite(kelvin) or kelvin <= 0:
        raise ValueError(f"temperature {temperature_c!r} C is not a temperature")
    return 1e6 * math.sqrt(8 * BOLTZMANN * kelvin * gamma / gm_time)


def total_noise(*parts):
    """Root sum of squares of independent rms noise parts."""
    if not parts:
        raise ValueError("no noise parts given")
    return math.sqrt(sum(_positive(part, "noise part") ** 2 for part in parts))


def _jitter(jitter_rms, jitter_peak, multiple):
    """Timing error at one side of the eye: half the multiple of the random part, plus the deterministic peak."""
    return multiple / 2 * _positive(jitter_rms, "random jitter") + _positive(jitter_peak, "deterministic jitter")


def cursor_slopes(pulse, t_sample, ui=link.UI, step=SLOPE_STEP):
    """Offsets k, cursors h_k and their slopes dh_k/dt at t_sample + k*UI."""
    offsets, cursors = link.cursor_samples(pulse, t_sample, ui)
    instants = t_sample + offsets * ui
    slopes = (pulse.at(instants + step) - pulse.at(instants - step)) / (2 * step)
    return offsets, cursors, slopes


def _worst_samples(pulse, t_sample, ui, static, timing):
    """Lowest reachable sample of each upper level and highest of each lower level, per sub-eye.

    The residual ISI is 3 * sum |h_k| over k != 0. A timing error moves a level L's sample by at
    most |L| |h0'| + 3 * sum |h_k'| per second. Both add in the linear domain, and the static
    curve is applied to the sum.
    """
    offsets, cursors, slopes = cursor_slopes(pulse, t_sample, ui)
    main = offsets == 0
    if not np.any(main):
        raise ValueError("the pulse record holds no main cursor at the sampling instant")
    h0, slope0 = float(cursors[main][0]), float(slopes[main][0])
    isi = 3 * float(np.sum(np.abs(cursors[~main])))
    isi_slope = 3 * float(np.sum(np.abs(slopes[~main])))
    curve = link._static_curve(static, cursors.sum())

    tops, bottoms = [], []
    for lower, upper in zip(link.LEVELS[:-1], link.LEVELS[1:]):
        tops.append(float(curve(h0 * upper - isi - timing * (abs(upper) * abs(slope0) + isi_slope))))
        bottoms.append(float(curve(h0 * lower + isi + timing * (abs(lower) * abs(slope0) + isi_slope))))
    return tops, bottoms


def pda_sub_eyes(pulse, t_sample, static=None, noise_rms=0.0, jitter_rms=0.0, jitter_peak=0.0,
                 multiple=NOISE_MULTIPLE, ui=link.UI):
    """Smallest height and the lo, mid and hi heights of one phase's worst-case eye, in volts.

    Each height is the upper level's lowest reachable sample less the lower level's highest,
    by peak distortion over every cursor of the record, less multiple * noise_rms. The jitter
    (random rms and deterministic peak, in seconds) is taken as multiple/2 * jitter_rms +
    jitter_peak on each side of the eye and turned into volts through the cursors' slopes.
    """
    noise = _positive(noise_rms, "noise")
    multiple = _positive(multiple, "noise multiple")
    tops, bottoms = _worst_samples(pulse, t_sample, ui, static, _jitter(jitter_rms, jitter_peak, multiple))
    heights = [top - bottom - multiple * noise for top, bottom in zip(tops, bottoms)]
    return min(heights), heights


def _thresholds(thresholds):
    thresholds = np.asarray(thresholds, dtype=float)
    if thresholds.shape != (3,) or not np.all(np.isfinite(thresholds)):
        raise ValueError(f"thresholds must be three finite voltages (lo, mid, hi), got {thresholds!r}")
    if not np.all(np.diff(thresholds) > 0):
        raise ValueError("thresholds must rise from lo to hi")
    return thresholds


def log10_ser(levels, pulse, t_sample, phase, thresholds, noise_rms, jitter_rms=0.0, jitter_peak=0.0,
              ui=link.UI, static=None, step=SLOPE_STEP):
    """log10 of one phase's symbol error rate at the lo, mid and hi thresholds (volts).

    Each symbol of the phase's PRBS eye errs when its sample plus Gaussian noise crosses the
    threshold below or above its level. The random jitter adds to the noise through that
    sample's own slope, sigma^2 = noise_rms^2 + (jitter_rms * dy/dt)^2, and the deterministic
    jitter is a dual Dirac: half the symbols at t_sample - jitter_peak, half at + jitter_peak.
    The tails are summed and averaged in the log domain, so rates far below 1e-300 stay finite.
    """
    thresholds = _thresholds(thresholds)
    noise = _positive(noise_rms, "noise", zero=False)
    jitter = _positive(jitter_rms, "random jitter")
    peak = _positive(jitter_peak, "deterministic jitter")

    log_errors = []
    for instant in (t_sample - peak, t_sample + peak):
        samples, sent = link.prbs_eye(levels, pulse, instant, phase, ui, static)
        early = link.prbs_eye(levels, pulse, instant - step, phase, ui, static)[0]
        late = link.prbs_eye(levels, pulse, instant + step, phase, ui, static)[0]
        sigma = np.sqrt(noise ** 2 + (jitter * (late - early) / (2 * step)) ** 2)

        # Add the tails beyond the thresholds on either side of each level
        index = np.searchsorted(link.LEVELS, sent)
        below = np.where(index > 0, log_ndtr((thresholds[np.maximum(index - 1, 0)] - samples) / sigma), -np.inf)
        above = np.where(index < 3, log_ndtr((samples - thresholds[np.minimum(index, 2)]) / sigma), -np.inf)
        log_errors.append(np.minimum(np.logaddexp(below, above), 0.0))

    log_errors = np.concatenate(log_errors)
    return float((logsumexp(log_errors) - math.log(log_errors.size)) / math.log(10))


def balanced(items, left):
    """items followed by left, once the first item (the start) plus the signed others equals left.

    Every budget states its left line from its own equation, so a dropped item or a swapped sign
    shows here as a budget that does not add up.
    """
    if not items or any(item.unit != left.unit for item in items):
        raise ValueError(f"a budget needs a start and items in {left.unit}")
    total = sum(item.value for item in items)
    if not math.isclose(total, left.value, rel_tol=1e-9, abs_tol=1e-9):
        raise ValueError(f"budget does not add up: {items[0].name} and its items give {total:.6g} {left.unit}, "
                         f"{left.name} is {left.value:.6g} {left.unit}")
    return list(items) + [left]


def voltage_budget(pulse, t_sample, static, launch_v, channel_cursor_v, offset_v, dac_step_v, kickback_v, noise_rms,
                   jitter_rms, jitter_peak, eye=None, kickback_name="Kickback", multiple=NOISE_MULTIPLE, ui=link.UI):
    """Budget of one worst-case sub-eye from the transmitter to the slicer, as Item(name, value, unit) in mV.

    launch_v is the outer level at the transmitter into a matched load, so one level step is
    launch_v / 3 and a sub-eye two of them. channel_cursor_v is the main cursor of one level step
    through channel and pads, and the pulse's h0 that of the whole front end at t_sample. The
    ISI of cursor k takes 6 |h_k| (three level steps on either side), a threshold error e
    (residual offset after trim, half a DAC step, kickback) takes 2 e, and the noise its
    multiple of the rms. The sub-eye left is the peak-distortion eye with noise and jitter
    (pda_sub_eyes) less the threshold errors. eye picks lo, mid or hi (0, 1, 2), and None takes
    the smallest.
    """
    launch = _positive(launch_v, "launch amplitude", zero=False)
    cursor = _positive(channel_cursor_v, "channel main cursor", zero=False)
    offset = _positive(offset_v, "offset after trim")
    quantisation = _positive(dac_step_v, "DAC step") / 2
    kickback = _positive(kickback_v, "kickback")
    noise = _positive(noise_rms, "noise")
    offsets, cursors = link.cursor_samples(pulse, t_sample, ui)
    if not np.any(offsets == 0):
        raise ValueError("the pulse record holds no main cursor at the sampling instant")

    def isi(selected):
        return 6 * float(np.sum(np.abs(cursors[selected])))

    h0 = float(cursors[offsets == 0][0])
    rest = (np.abs(offsets) > 2) | (offsets == -2)

    # Worst-case samples, linear, compressed, and compressed with jitter
    linear = _worst_samples(pulse, t_sample, ui, None, 0.0)
    noiseless = _worst_samples(pulse, t_sample, ui, static, 0.0)
    jittered = _worst_samples(pulse, t_sample, ui, static, _jitter(jitter_rms, jitter_peak, multiple))
    heights = [top - bottom for top, bottom in zip(*jittered)]
    if eye is None:
        eye = int(np.argmin(heights))
    if eye not in (0, 1, 2):
        raise ValueError(f"sub-eye {eye!r} must be 0 (lo), 1 (mid) or 2 (hi)")
    linear_height = linear[0][eye] - linear[1][eye]
    noiseless_height = noiseless[0][eye] - noiseless[1][eye]

    # Items from the launch amplitude to the slicer
    volts = [
        ("Launch amplitude, outer level", launch),
        ("PAM4 sub-eye, two of three level steps", -launch / 3),
        ("Channel and pad loss, main cursor", 2 * cursor - 2 * launch / 3),
        ("CTLE gain, main cursor", 2 * h0 - 2 * cursor),
        ("CTLE compression", noiseless_height - linear_height),
        ("ISI of h-1, worst case", -isi(offsets == -1)),
        ("ISI of h1, worst case", -isi(offsets == 1)),
        ("ISI of h2, worst case", -isi(offsets == 2)),
        ("ISI of the other cursors, worst case", -isi(rest)),
        ("Residual offset after trim", -2 * offset),
        ("DAC step, half a step", -2 * quantisation),
        (kickback_name, -2 * kickback),
        (f"Noise, {multiple:g} x rms", -multiple * noise),
        ("Jitter", heights[eye] - noiseless_height),
    ]
    left = heights[eye] - multiple * noise - 2 * (offset + quantisation + kickback)
    items = [Item(name, 1e3 * value, "mV") for name, value in volts]
    return balanced(items, Item(f"Sub-eye left, {EYE_NAMES[eye]}", 1e3 * left, "mV"))


def timing_budget(noiseless_width_ui, skew, aperture, jitter_rms, jitter_peak, clock_path, eye_name="",
                  multiple=NOISE_MULTIPLE, ui=link.UI):
    """Budget of a sub-eye's width at its threshold, as Item(name, value, unit) in ps.

    The noiseless width is the open width at the threshold in UI (link.eye_width), so ISI closes
    the rest of the UI. Skew, aperture and clock_path (what is left of the clock path delay once
    the bench edges are placed), all in seconds, close the width by their full size. Jitter
    closes it by multiple * jitter_rms plus twice jitter_peak, one share at each edge.
    """
    width = _positive(noiseless_width_ui, "noiseless width")
    if width > 1:
        raise ValueError(f"noiseless width {width!r} UI exceeds one UI")
    skew = _positive(skew, "skew")
    aperture = _positive(aperture, "aperture")
    jitter = 2 * _jitter(jitter_rms, jitter_peak, _positive(multiple, "noise multiple"))
    clock_path = _positive(clock_path, "clock path residual")

    seconds = [
        ("Unit interval", ui),
        ("ISI closing of the width", -(1 - width) * ui),
        ("Skew between the phases", -skew),
        ("Slicer aperture", -aperture),
        (f"Jitter, {multiple:g} x rms plus twice the peak", -jitter),
        ("Clock path residual", -clock_path),
    ]
    left = width * ui - skew - aperture - jitter - clock_path
    name = f"Width left, {eye_name}" if eye_name else "Width left"
    items = [Item(label, 1e12 * value, "ps") for label, value in seconds]
    return balanced(items, Item(name, 1e12 * left, "ps"))
