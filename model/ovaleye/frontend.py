"""Front-end measurements"""

import math
import os
import sys

import numpy as np

NYQUIST_HZ = 1e9
RETURN_LOSS_BAND_HZ = (10e6, 1e9)
CAL_BAND_HZ = (10e6, 1e9)
PORT_OHM = 100.0
DC_LIMIT_HZ = 1e6


class MeasurementError(Exception):
    pass


def read_table(path, columns):
    """Read a wrdata file written with wr_singlescale and wr_vecnames.

    A complex vector takes two columns under one name (real, imaginary).
    Return the columns as a dict of numpy arrays, named as in `columns`.
    """
    if not os.path.isfile(path):
        raise MeasurementError(f"{path}: file is missing")
    with open(path) as handle:
        header = handle.readline().split()
        rows = [line.split() for line in handle if line.strip()]

    if header != list(columns):
        raise MeasurementError(f"{path}: header {header} is not {list(columns)}")

    # Check shape and values
    if len(rows) < 2:
        raise MeasurementError(f"{path}: {len(rows)} data rows")
    for number, row in enumerate(rows, start=2):
        if len(row) != len(columns):
            raise MeasurementError(f"{path}: line {number} has {len(row)} columns, not {len(columns)}")
    try:
        data = np.array([[float(value) for value in row] for row in rows])
    except ValueError as error:
        raise MeasurementError(f"{path}: unreadable number ({error})") from None
    if not np.all(np.isfinite(data)):
        raise MeasurementError(f"{path}: data holds nan or inf")

    # Join real and imaginary columns
    table = {}
    index = 0
    while index < len(columns):
        name = columns[index]
        if index + 1 < len(columns) and columns[index + 1] == name:
            table[name] = data[:, index] + 1j * data[:, index + 1]
            index += 2
        else:
            table[name] = data[:, index]
            index += 1
    return table


def gain_db_at(frequency, response, target):
    """Gain in dB at one frequency, interpolated on a log frequency axis."""
    frequency = np.asarray(frequency, dtype=float)
    if np.any(np.diff(frequency) <= 0):
        raise MeasurementError("frequencies do not rise")
    if not frequency[0] <= target <= frequency[-1]:
        raise MeasurementError(f"{target:g} Hz lies outside the sweep {frequency[0]:g} to {frequency[-1]:g} Hz")
    magnitude = np.abs(np.asarray(response))
    if np.any(magnitude <= 0):
        raise MeasurementError("response has a zero magnitude")
    return float(np.interp(math.log10(target), np.log10(frequency), 20 * np.log10(magnitude)))


def peaking(frequency, response):
    """DC gain, gain at the Nyquist frequency and their difference, in dB."""
    if frequency[0] > DC_LIMIT_HZ:
        raise MeasurementError(f"sweep starts at {frequency[0]:g} Hz, above {DC_LIMIT_HZ:g} Hz, so it gives no DC gain")
    dc_db = gain_db_at(frequency, response, frequency[0])
    nyquist_db = gain_db_at(frequency, response, NYQUIST_HZ)
    return {"dc_gain_db": dc_db, "gain_1ghz_db": nyquist_db, "peaking_db": nyquist_db - dc_db}


def return_loss(frequency, impedance, band=RETURN_LOSS_BAND_HZ, reference=PORT_OHM):
    """Worst (smallest) return loss in dB inside the band."""
    frequency = np.asarray(frequency, dtype=float)
    low, high = band
    if frequency[0] > low * (1 + 1e-6) or frequency[-1] < high * (1 - 1e-6):
        raise MeasurementError(f"sweep {frequency[0]:g} to {frequency[-1]:g} Hz does not cover {low:g} to {high:g} Hz")
    inside = (frequency >= low * (1 - 1e-6)) & (frequency <= high * (1 + 1e-6))
    impedance = np.asarray(impedance)[inside]
    reflection = np.abs((impedance - reference) / (impedance + reference))

    # Floor the reflection so that a perfect match prints as a number
    loss = -20 * np.log10(np.maximum(reflection, 1e-15))
    return float(np.min(loss))


def cal_residual_ratio(frequency, gain, cal_frequency, cal_gain, band=CAL_BAND_HZ):
    """Worst (largest) ratio of the differential gain with cal asserted to that without, inside the band.

    Both sweeps must share one frequency grid.
    """
    frequency = np.asarray(frequency, dtype=float)
    cal_frequency = np.asarray(cal_frequency, dtype=float)
    if frequency.shape != cal_frequency.shape or not np.allclose(frequency, cal_frequency, rtol=1e-9, atol=0):
        raise MeasurementError("the sweeps with and without cal have different frequencies")
    low, high = band
    if frequency[0] > low * (1 + 1e-6) or frequency[-1] < high * (1 - 1e-6):
        raise MeasurementError(f"sweep {frequency[0]:g} to {frequency[-1]:g} Hz does not cover {low:g} to {high:g} Hz")
    inside = (frequency >= low * (1 - 1e-6)) & (frequency <= high * (1 + 1e-6))
    open_magnitude = np.abs(np.asarray(gain))[inside]
    if np.any(open_magnitude <= 0):
        raise MeasurementError("gain without cal has a zero magnitude")
    return float(np.max(np.abs(np.asarray(cal_gain))[inside] / open_magnitude))


def plateaus(time, stimulus, response, least_s=2e-9, flat_v=1e-4, tail=0.3):
    """Settled response on each flat stretch of the stimulus.

    Return a list of (stimulus, response) pairs, the response averaged over
    the last `tail` share of each stretch at least `least_s` long.
    """
    time = np.asarray(time)
    stimulus = np.asarray(stimulus)
    response = np.asarray(response)
    if np.any(np.diff(time) < 0):
        raise MeasurementError("time runs backwards")
    moving = np.abs(np.diff(stimulus)) > flat_v
    edges = [0] + [i + 1 for i in np.nonzero(moving)[0]] + [len(time)]
    found = []
    for start, stop in zip(edges[:-1], edges[1:]):
        if stop - start < 2 or time[stop - 1] - time[start] < least_s:
            continue
        settled = time >= time[stop - 1] - tail * (time[stop - 1] - time[start])
        settled[:start] = False
        settled[stop:] = False
        found.append((float(np.mean(stimulus[start:stop])), float(np.mean(response[settled]))))
    return found


def level_ratio(levels):
    """Ratio of level mismatch of four PAM4 levels, lowest to highest input."""
    if len(levels) != 4:
        raise MeasurementError(f"{len(levels)} levels, PAM4 needs 4")
    levels = np.asarray(levels, dtype=float)
    swing = levels[3] - levels[0]
    if swing == 0:
        raise MeasurementError("the outer levels are equal")
    return float(3 * np.min(np.diff(levels)) / swing)


def pam4_levels(found, merge_v=5e-3):
    """Four output levels from plateaus, ordered by input, repeats averaged."""
    groups = []
    for stimulus, response in sorted(found):
        if groups and abs(stimulus - groups[-1][0][0]) < merge_v:
            groups[-1].append((stimulus, response))
        else:
            groups.append([(stimulus, response)])
    if len(groups) != 4:
        raise MeasurementError(f"staircase has {len(groups)} input levels, PAM4 needs 4")
    return [float(np.mean([response for _, response in group])) for group in groups]


def ctle_figures(folder, headroom=False):
    # Peaking from the AC sweep
    ac = read_table(os.path.join(folder, "ctle_ac.txt"), ["frequency", "gain", "gain"])
    figures = peaking(ac["frequency"], ac["gain"])

    # Levels and tail headroom from the staircase
    step = read_table(os.path.join(folder, "ctle_step.txt"), ["time", "vin", "vout", "tailp", "tailn"])
    levels = pam4_levels(plateaus(step["time"], step["vin"], step["vout"]))
    figures["level_ratio"] = level_ratio(levels)
    figures["level_spacing_min_v"] = float(np.min(np.diff(levels)))
    figures["tailp_min_v"] = float(np.min(step["tailp"]))
    figures["tailn_min_v"] = float(np.min(step["tailn"]))
    figures["tail_min_v"] = min(figures["tailp_min_v"], figures["tailn_min_v"])

    # Residual through the cal gate
    cal = read_table(os.path.join(folder, "ctle_cal.txt"), ["frequency", "gain", "gain"])
    figures["cal_residual_ratio"] = cal_residual_ratio(ac["frequency"], ac["gain"], cal["frequency"], cal["gain"])

    # Saturation margins, when the deck wrote them
    if headroom:
        figures.update(saturation_margins(folder))
    return figures


def saturation_margins(folder):
    """Least vds - vdsat of the input pair and of the tails, in V.

    The settled figures take the least level of each device on the staircase, and the
    minimum figures the whole run, edges included.
    """
    table = read_table(os.path.join(folder, "ctle_headroom.txt"),
                       ["time", "vin", "pairp_margin", "pairn_margin", "tailp_margin", "tailn_margin"])
    figures = {}
    for group in ("pair", "tail"):
        settled = [min(pam4_levels(plateaus(table["time"], table["vin"], table[f"{group}{side}_margin"])))
                   for side in ("p", "n")]
        least = [float(np.min(table[f"{group}{side}_margin"])) for side in ("p", "n")]
        figures[f"{group}_margin_settled_v"] = min(settled)
        figures[f"{group}_margin_min_v"] = min(least)
    return figures


def headroom_requested(environment):
    """True when the deck was run with its headroom parameter set."""
    text = environment.get("SIGNOFF_HEADROOM", "0")
    try:
        value = float(text)
    except ValueError:
        raise MeasurementError(f"SIGNOFF_HEADROOM is {text!r}, not a number") from None
    return value > 0


def input_figures(folder):
    table = read_table(os.path.join(folder, "input_z.txt"), ["frequency", "zdiff", "zdiff"])
    return {"return_loss_db": return_loss(table["frequency"], table["zdiff"])}


BENCHES = {"ctle": ctle_figures, "input": input_figures}


def main(argv):
    # Check the bench name and run folder
    if len(argv) != 2 or argv[1] not in BENCHES:
        print(f"usage: python3 -m ovaleye.frontend {'|'.join(BENCHES)}", file=sys.stderr)
        return 2
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        print("frontend: SIGNOFF_DIR is not set", file=sys.stderr)
        return 2

    # Measure and print
    try:
        if argv[1] == "ctle":
            figures = ctle_figures(folder, headroom_requested(os.environ))
        else:
            figures = BENCHES[argv[1]](folder)
    except MeasurementError as error:
        print(f"frontend {argv[1]}: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
