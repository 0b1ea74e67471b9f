"""Lane measurements"""

from collections.abc import Mapping

import numpy as np

from ovaleye.waveform import digital_at, sample_at, smooth_trace

LEVELS = (-3, -1, 1, 3)

# sub-eyes as (lower level, upper level), in threshold order lo, mid, hi
SUB_EYES = ((-3, -1), (-1, 1), (1, 3))

# Gray map indexed by 2 * msb + lsb: 00 01 11 10 -> -3 -1 +1 +3
GRAY_LEVEL = np.array([-3, -1, 3, 1])


class MeasureError(ValueError):
    pass


def _check_levels(levels, what):
    levels = np.asarray(levels)
    if levels.ndim != 1 or levels.size == 0:
        raise MeasureError(f"{what}: need a non-empty 1-D level sequence, got shape {levels.shape}")
    bad = ~np.isin(levels, LEVELS)
    if np.any(bad):
        raise MeasureError(f"{what}: level {levels[np.argmax(bad)]} at index {int(np.argmax(bad))} "
                           f"is not one of {LEVELS}")
    return levels.astype(int)


def words_from_bits(bits_by_index, width=16):
    """Pack per-bit logic values into words.

    bits_by_index maps each bit index 0 .. width-1 to its values (0 or 1), one per word.
    """
    missing = [k for k in range(width) if k not in bits_by_index]
    extra = [k for k in bits_by_index if not (isinstance(k, (int, np.integer)) and 0 <= k < width)]
    if missing or extra:
        raise MeasureError(f"bits missing {missing} or out of range {extra} for a {width}-bit word")
    columns = [np.asarray(bits_by_index[k]) for k in range(width)]
    count = columns[0].size
    if count == 0:
        raise MeasureError("no words to pack")
    for k, column in enumerate(columns):
        if column.ndim != 1 or column.size != count:
            raise MeasureError(f"bit {k} has shape {column.shape}, expected ({count},)")
        if not np.all((column == 0) | (column == 1)):
            raise MeasureError(f"bit {k} holds a value other than 0 or 1")

    words = np.zeros(count, dtype=np.int64)
    for k, column in enumerate(columns):
        words |= column.astype(np.int64) << k
    return words


def words_from_waveforms(t, waveforms_by_index, word_times, vdd, width=16):
    """Read the word bus at word_times from its node voltages (digital_at thresholds)."""
    bits = {k: digital_at(t, v, word_times, vdd) for k, v in waveforms_by_index.items()}
    return words_from_bits(bits, width)


def symbols_from_words(words, order, width=16):
    """Unpack words into PAM4 levels.

    words is a word sequence or a bit mapping for words_from_bits. order lists
    (msb bit index, lsb bit index) for each symbol of a word, oldest first.
    """
    if isinstance(words, Mapping):
        words = words_from_bits(words, width)
    words = np.asarray(words)
    if words.ndim != 1 or words.size == 0:
        raise MeasureError(f"need a non-empty 1-D word sequence, got shape {words.shape}")
    if np.any(words < 0) or np.any(words >= 1 << width):
        raise MeasureError(f"word out of range for {width} bits")
    order = [tuple(pair) for pair in order]
    if not order or any(len(pair) != 2 for pair in order):
        raise MeasureError(f"order must be a non-empty list of (msb, lsb) pairs, got {order}")
    indices = [k for pair in order for k in pair]
    if len(set(indices)) != len(indices) or not all(0 <= k < width for k in indices):
        raise MeasureError(f"order {order} repeats a bit or leaves the {width}-bit word")

    words = words.astype(np.int64)
    levels = np.empty((words.size, len(order)), dtype=int)
    for position, (msb, lsb) in enumerate(order):
        levels[:, position] = GRAY_LEVEL[2 * ((words >> msb) & 1) + ((words >> lsb) & 1)]
    return levels.ravel()


def compare_levels(sent, received, offset, *, least):
    """Count symbol errors at the one alignment that the receiver's latency gives.

    received[i] is compared with sent[i + offset], so a stream that lines up at any
    other offset counts about three quarters of its symbols as errors. Returns
    (errors, compared).
    """
    sent = _check_levels(sent, "sent")
    received = _check_levels(received, "received")
    if least < 1:
        raise MeasureError(f"need least >= 1, got {least}")
    if not isinstance(offset, (int, np.integer)) or offset < 0:
        raise MeasureError(f"the offset must be a whole number of symbols from 0, got {offset!r}")
    if received.size < least:
        raise MeasureError(f"only {received.size} symbols received, {least} required")
    if offset + received.size > sent.size:
        raise MeasureError(f"offset {offset} needs {offset + received.size} sent symbols for {received.size} "
                           f"received, {sent.size} given")
    errors = np.count_nonzero(sent[offset:offset + received.size] != received)
    return int(errors), int(received.size)


def sub_eye_heights(samples, levels):
    """(height, centre) in V of the lo, mid and hi sub-eyes of one phase.

    samples are the slicer input voltages at the sampling instant, levels the
    sent level of each. A closed sub-eye gives a negative height.
    """
    samples = np.asarray(samples, dtype=float)
    levels = _check_levels(levels, "levels")
    if samples.shape != levels.shape:
        raise MeasureError(f"{samples.size} samples for {levels.size} levels")
    if not np.all(np.isfinite(samples)):
        raise MeasureError("non-finite sample")

    eyes = []
    for lower, upper in SUB_EYES:
        lower_samples = samples[levels == lower]
        upper_samples = samples[levels == upper]
        if lower_samples.size == 0 or upper_samples.size == 0:
            raise MeasureError(f"no samples at level {lower if lower_samples.size == 0 else upper}")
        top = float(upper_samples.min())
        bottom = float(lower_samples.max())
        eyes.append((top - bottom, 0.5 * (top + bottom)))
    return eyes


def slicer_margins(samples, levels, thresholds):
    """Margin in V of the lo, mid and hi slicers of one phase at their thresholds.

    A margin is twice the distance from the slicer's threshold to the nearer of
    the worst samples of the two levels about it, so a threshold in the middle of
    its sub-eye gets the sub-eye's height. It is negative where the threshold lies
    outside the sub-eye.
    """
    thresholds = np.asarray(thresholds, dtype=float)
    if thresholds.shape != (3,):
        raise MeasureError(f"need three thresholds, lo, mid and hi, got shape {thresholds.shape}")
    if not np.all(np.isfinite(thresholds)):
        raise MeasureError(f"a threshold is missing or not finite: {thresholds.tolist()}")
    sub_eye_heights(samples, levels)
    samples = np.asarray(samples, dtype=float)
    levels = np.asarray(levels)
    margins = []
    for (lower, upper), threshold in zip(SUB_EYES, thresholds):
        top = samples[levels == upper].min()
        bottom = samples[levels == lower].max()
        margins.append(float(2 * min(top - threshold, threshold - bottom)))
    return margins


def smallest_margin(margins):
    """Smallest of a mapping of slicer names to margins, as (name, margin)."""
    if not isinstance(margins, Mapping) or not margins:
        raise MeasureError("no margins given")
    values = {}
    for name, value in margins.items():
        try:
            values[name] = float(value)
        except (TypeError, ValueError):
            raise MeasureError(f"margin of {name} is not a number: {value!r}") from None
        if not np.isfinite(values[name]):
            raise MeasureError(f"margin of {name} is not finite")
    name = min(values, key=values.get)
    return name, values[name]


def worst_sub_eye(phases):
    """Smallest sub-eye over phases.

    phases holds one sub_eye_heights result per phase. Returns
    (height, centre, phase, eye), eye 0, 1, 2 for lo, mid, hi.
    """
    if len(phases) == 0:
        raise MeasureError("no phases given")
    table = np.array([[tuple(pair) for pair in eyes] for eyes in phases], dtype=float)
    if table.shape != (len(phases), 3, 2):
        raise MeasureError(f"each phase needs 3 (height, centre) pairs, got shape {table.shape[1:]}")
    phase, eye = np.unravel_index(int(np.argmin(table[:, :, 0])), table.shape[:2])
    return float(table[phase, eye, 0]), float(table[phase, eye, 1]), int(phase), int(eye)


def _margin_function(t, v_diff, symbol_start_times, levels, eye, threshold, smooth=False):
    if eye not in (0, 1, 2):
        raise MeasureError(f"eye must be 0 (lo), 1 (mid) or 2 (hi), got {eye!r}")
    starts = np.asarray(symbol_start_times, dtype=float)
    levels = _check_levels(levels, "levels")
    if starts.shape != levels.shape:
        raise MeasureError(f"{starts.size} symbol start times for {levels.size} levels")
    lower, upper = SUB_EYES[eye]
    below = levels == lower
    above = levels == upper
    if not below.any() or not above.any():
        raise MeasureError(f"no symbol at level {lower if not below.any() else upper}")

    # worst distance to the threshold on the right side, negative once a sample is on the wrong one
    trace = smooth_trace(t, v_diff) if smooth else (lambda times: sample_at(t, v_diff, times))

    def margin(offset):
        values = trace(starts + offset)
        return min((values[above] - threshold).min(), (threshold - values[below]).min())

    return margin


def eye_window(t, v_diff, symbol_start_times, levels, eye, threshold, ui, instant=None, step=2e-12, smooth=False):
    """Open window (early, late) of one sub-eye, as offsets in s from the symbol starts.

    The sub-eye is open at an offset when every sample of its upper level lies
    above threshold and every sample of its lower level below. The window grows
    from instant in steps of step each way until it closes, at most half a UI
    each way, and each edge is interpolated linearly on the worst margin between
    the last open and the first closed step. Without instant it grows from the
    offset of largest margin in a scan of one UI. A sub-eye closed at its
    starting offset gives (offset, offset). With smooth, the trace is read through a
    cubic spline of its points (waveform.smooth_trace) in place of straight lines.
    """
    if not (ui > 0 and 0 < step <= ui / 4):
        raise MeasureError(f"need ui > 0 and 0 < step <= ui/4, got ui {ui} and step {step}")
    margin = _margin_function(t, v_diff, symbol_start_times, levels, eye, threshold, smooth)

    # find the most open offset when no instant is given
    if instant is None:
        scan = np.arange(int(ui / step)) * step
        instant = float(scan[int(np.argmax([margin(offset) for offset in scan]))])
    centre_margin = margin(instant)
    if centre_margin <= 0:
        return instant, instant

    # walk each way until the eye closes or half a UI is reached
    edges = []
    for direction in (-1, 1):
        reach, open_margin = 0.0, centre_margin
        edge = instant + direction * ui / 2
        while reach < ui / 2:
            next_reach = min(reach + step, ui / 2)
            next_margin = margin(instant + direction * next_reach)
            if next_margin <= 0:
                fraction = open_margin / (open_margin - next_margin)
                edge = instant + direction * (reach + (next_reach - reach) * fraction)
                break
            reach, open_margin = next_reach, next_margin
        edges.append(edge)
    return edges[0], edges[1]


def eye_width_ui(t, v_diff, symbol_start_times, levels, eye, threshold, ui, instant=None, step=2e-12, smooth=False):
    """Width of eye_window in UI."""
    early, late = eye_window(t, v_diff, symbol_start_times, levels, eye, threshold, ui, instant, step, smooth)
    return (late - early) / ui


def _mean_power(t, supply_current, vdd, t_start, t_stop, what="supply"):
    """Mean drawn power (W) over t_start .. t_stop, the window ends interpolated."""
    t = np.asarray(t, dtype=float)
    current = np.asarray(supply_current, dtype=float)
    voltage = np.broadcast_to(np.asarray(vdd, dtype=float), t.shape)
    if t.ndim != 1 or current.shape != t.shape:
        raise MeasureError(f"time and {what} current must be 1-D of equal length, got {t.shape} and {current.shape}")
    if not (np.all(np.isfinite(current)) and np.all(np.isfinite(voltage))):
        raise MeasureError(f"{what} current or voltage holds a non-finite value")
    if not t_start < t_stop:
        raise MeasureError(f"empty window {t_start} .. {t_stop} s")
    if t_start < t[0] or t_stop > t[-1]:
        raise MeasureError(f"window {t_start:.6e} .. {t_stop:.6e} s reaches outside the trace "
                           f"{t[0]:.6e} .. {t[-1]:.6e} s")

    # integrate drawn power
    inside = (t > t_start) & (t < t_stop)
    times = np.concatenate(([t_start], t[inside], [t_stop]))
    power = sample_at(t, voltage * current, times)
    energy = np.sum(0.5 * (power[1:] + power[:-1]) * np.diff(times))
    return energy / (t_stop - t_start)


def energy_pj_per_bit(t, supply_current, vdd, t_start, t_stop, bit_rate=4e9):
    """Supply energy per bit (pJ) over t_start .. t_stop.

    supply_current is the current drawn from the supply, positive when the
    circuit takes power. ngspice gives a voltage source's branch current
    (i(vdd)) positive into its + terminal, which is negative while it delivers
    power, so pass -i(vdd). vdd is the supply voltage, a number or a trace on t.
    A mean power that is not positive raises, because it means the sign is wrong.
    """
    if not bit_rate > 0:
        raise MeasureError(f"bit rate must be positive, got {bit_rate}")
    mean_power = _mean_power(t, supply_current, vdd, t_start, t_stop)
    if mean_power <= 0:
        raise MeasureError(f"mean supply power {mean_power:.4e} W is not positive, so the current has the wrong "
                           f"sign (pass the drawn current, which is -i(vdd) in ngspice)")
    return mean_power / bit_rate * 1e12


# A leakage-only rail can average a little below zero, because the pad swing couples into it
# through the diodes' junction capacitance. Anything more negative is a reversed current.
REVERSED_FLOOR_W = 1e-6


def block_power_mw(t, currents, vdd, t_start, t_stop, blocks, floor=REVERSED_FLOOR_W):
    """Mean power (mW) of each block's own supply over t_start .. t_stop, in the order of blocks.

    currents maps each block to the current drawn from its own source, -i(v) in ngspice,
    and must hold exactly the blocks named. A block whose mean power lies below -floor (W)
    raises, because its current has the wrong sign.
    """
    blocks = list(blocks)
    if not blocks or len(set(blocks)) != len(blocks):
        raise MeasureError(f"blocks must be distinct and at least one, got {blocks}")
    missing = [block for block in blocks if block not in currents]
    extra = [block for block in currents if block not in blocks]
    if missing or extra:
        raise MeasureError(f"supply currents of {missing or 'no block'} are missing and of {extra or 'no block'} "
                           f"are not expected")
    powers = {}
    for block in blocks:
        mean = _mean_power(t, currents[block], vdd, t_start, t_stop, what=block)
        if mean < -floor:
            raise MeasureError(f"{block} draws a mean {mean:.4e} W, so its current has the wrong sign "
                               f"(pass the drawn current, which is -i(v) in ngspice)")
        powers[block] = mean * 1e3
    return powers
