"""Front-end measurement tests"""

import math
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from ovaleye import frontend

MODEL = Path(__file__).resolve().parent.parent / "model"


def write_table(path, names, columns):
    with open(path, "w") as handle:
        handle.write(" " + " ".join(names) + "\n")
        for row in zip(*columns):
            handle.write(" " + " ".join(f"{value:.8e}" for value in row) + "\n")


def zero_pole(frequency, zero_hz, pole_hz, dc_gain=0.6):
    s = 1j * frequency
    return dc_gain * (1 + s / zero_hz) / (1 + s / pole_hz)


def staircase(levels, step_s=5e-9, points=200):
    """Time, input and output of a PAM4 staircase with a first-order settle."""
    inputs = [-0.4, -0.4 / 3, 0.4 / 3, 0.4]
    time, stimulus, response = [], [], []
    previous = 0.0
    for index, (level_in, level_out) in enumerate(zip(inputs, levels)):
        local = np.linspace(0, step_s, points, endpoint=False)
        time.extend(index * step_s + local)
        stimulus.extend(np.full(points, level_in))
        response.extend(level_out + (previous - level_out) * np.exp(-local / 100e-12))
        previous = level_out
    return np.array(time), np.array(stimulus), np.array(response)


def write_ctle(folder, levels=(-0.24, -0.08, 0.08, 0.24), zero_hz=250e6, pole_hz=1e9, tails=(0.30, 0.35),
               cal_ratio=lambda frequency: np.full(frequency.shape, 0.2)):
    frequency = np.logspace(5, 10, 201)
    gain = zero_pole(frequency, zero_hz, pole_hz)
    write_table(folder / "ctle_ac.txt", ["frequency", "gain", "gain"], [frequency, gain.real, gain.imag])
    cal = gain * cal_ratio(frequency) * np.exp(0.3j)
    write_table(folder / "ctle_cal.txt", ["frequency", "gain", "gain"], [frequency, cal.real, cal.imag])

    time, stimulus, response = staircase(levels)
    tailp = tails[0] + 0.1 * np.cos(time * 1e9) ** 2
    tailn = tails[1] + 0.1 * np.sin(time * 1e9) ** 2
    write_table(folder / "ctle_step.txt", ["time", "vin", "vout", "tailp", "tailn"],
                [time, stimulus, response, tailp, tailn])


def write_input(folder, impedance):
    frequency = np.logspace(6, 10, 161)
    impedance = np.broadcast_to(np.asarray(impedance, dtype=complex), frequency.shape)
    write_table(folder / "input_z.txt", ["frequency", "zdiff", "zdiff"], [frequency, impedance.real, impedance.imag])


def write_margins(folder, pair=((0.30, 0.20, 0.10, 0.05), (0.06, 0.11, 0.21, 0.31)),
                  tail=((0.08, 0.14, 0.21, 0.29), (0.29, 0.21, 0.14, 0.09)), dips=(0.0, 0.0, 0.0, 0.0)):
    """Saturation margins on the staircase, each device with its own levels and a dip early on the third."""
    time, stimulus, _ = staircase((-0.24, -0.08, 0.08, 0.24))
    columns = []
    for levels, dip in zip(pair + tail, dips):
        _, _, margin = staircase(levels)
        margin[time < 2e-9] = levels[0]
        margin = margin - dip * ((time > 11.5e-9) & (time < 11.6e-9))
        columns.append(margin)
    write_table(folder / "ctle_headroom.txt",
                ["time", "vin", "pairp_margin", "pairn_margin", "tailp_margin", "tailn_margin"],
                [time, stimulus] + columns)


def run_post(bench, folder, headroom=None):
    environment = {"SIGNOFF_DIR": str(folder), "PYTHONPATH": str(MODEL), "PATH": "/usr/bin:/bin"}
    if headroom is not None:
        environment["SIGNOFF_HEADROOM"] = headroom
    return subprocess.run([sys.executable, "-m", "ovaleye.frontend", bench], env=environment,
                          capture_output=True, text=True)


def figures(output):
    values = {}
    for line in output.splitlines():
        name, value = line.split(" = ")
        values[name] = float(value)
    return values


# Peaking of a first-order zero and pole
def test_zero_pole_peaking():
    print("zero at 250 MHz, pole at 1 GHz")
    frequency = np.logspace(5, 10, 201)
    result = frontend.peaking(frequency, zero_pole(frequency, 250e6, 1e9))
    expected = 10 * math.log10((1 + 4.0 ** 2) / (1 + 1.0 ** 2))
    assert result["peaking_db"] == pytest.approx(expected, abs=0.02)
    assert result["dc_gain_db"] == pytest.approx(20 * math.log10(0.6), abs=1e-3)


def test_falling_response_gives_negative_peaking():
    print("pole at 250 MHz, zero at 1 GHz")
    frequency = np.logspace(5, 10, 201)
    result = frontend.peaking(frequency, zero_pole(frequency, 1e9, 250e6))
    expected = -10 * math.log10((1 + 4.0 ** 2) / (1 + 1.0 ** 2))
    assert result["peaking_db"] == pytest.approx(expected, abs=0.02)


def test_peaking_needs_a_low_start_and_1ghz():
    print("sweeps that miss DC or 1 GHz")
    high_start = np.logspace(7, 10, 31)
    with pytest.raises(frontend.MeasurementError, match="DC gain"):
        frontend.peaking(high_start, zero_pole(high_start, 250e6, 1e9))
    low_stop = np.logspace(5, 8.5, 31)
    with pytest.raises(frontend.MeasurementError, match="outside the sweep"):
        frontend.peaking(low_stop, zero_pole(low_stop, 250e6, 1e9))


# Return loss of plain loads
def test_matched_port_has_huge_return_loss():
    print("100 ohm load")
    frequency = np.logspace(6, 10, 41)
    assert frontend.return_loss(frequency, np.full(41, 100.0 + 0j)) > 200


@pytest.mark.parametrize("load", [50.0, 200.0])
def test_half_or_double_impedance_gives_9_54_db(load):
    print(f"{load} ohm load")
    frequency = np.logspace(6, 10, 41)
    assert frontend.return_loss(frequency, np.full(41, load + 0j)) == pytest.approx(9.542, abs=1e-3)


@pytest.mark.parametrize("order", ["worst_low", "worst_high"])
def test_return_loss_takes_worst_in_band_only(order):
    print(f"unequal loads, {order}")
    frequency = np.logspace(6, 10, 41)
    impedance = np.full(41, 100.0 + 0j)
    inside = (frequency >= 1e7) & (frequency <= 1e9)
    band = np.nonzero(inside)[0]
    worst, other = (band[0], band[-1]) if order == "worst_low" else (band[-1], band[0])
    impedance[worst] = 50.0
    impedance[other] = 80.0
    impedance[~inside] = 10.0
    assert frontend.return_loss(frequency, impedance) == pytest.approx(9.542, abs=1e-3)


def test_return_loss_needs_whole_band():
    print("sweep ending at 500 MHz")
    frequency = np.logspace(6, 8.7, 30)
    with pytest.raises(frontend.MeasurementError, match="does not cover"):
        frontend.return_loss(frequency, np.full(30, 100.0 + 0j))


# Ratio of level mismatch
def test_equal_spacing_gives_unit_ratio():
    print("levels -3 -1 1 3")
    assert frontend.level_ratio([-3, -1, 1, 3]) == pytest.approx(1.0)


@pytest.mark.parametrize("levels", [[-3.0, -1.2, 1.2, 3.0], [-3.0, -0.9, 1.0, 3.0], [-3.0, -1.0, 0.9, 3.0]])
def test_level_ratio_known_answers(levels):
    print(f"levels {levels}")
    expected = 3 * min(np.diff(levels)) / (levels[3] - levels[0])
    assert frontend.level_ratio(levels) == pytest.approx(expected)
    assert frontend.level_ratio(levels) < 0.97


def test_swapped_levels_give_negative_ratio():
    print("middle levels swapped")
    assert frontend.level_ratio([-3, 1, -1, 3]) == pytest.approx(-1.0)


def test_staircase_plateaus_give_levels():
    print("synthetic staircase")
    time, stimulus, response = staircase([-0.24, -0.07, 0.09, 0.24])
    levels = frontend.pam4_levels(frontend.plateaus(time, stimulus, response))
    assert levels == pytest.approx([-0.24, -0.07, 0.09, 0.24], abs=1e-6)


# Whole post runs on files
def test_ctle_post_prints_figures(tmp_path):
    print("ctle post on synthetic files")
    write_ctle(tmp_path, levels=(-0.24, -0.07, 0.09, 0.24), tails=(0.33, 0.31))
    result = run_post("ctle", tmp_path)
    assert result.returncode == 0, result.stderr
    values = figures(result.stdout)
    assert values["peaking_db"] == pytest.approx(10 * math.log10(17 / 2), abs=0.02)
    assert values["level_ratio"] == pytest.approx(3 * 0.15 / 0.48, abs=1e-4)
    assert values["tailn_min_v"] == pytest.approx(0.31, abs=1e-3)
    assert values["tail_min_v"] == pytest.approx(0.31, abs=1e-3)


@pytest.mark.parametrize("tails", [(0.25, 0.31), (0.31, 0.25)])
def test_ctle_post_picks_lower_tail(tmp_path, tails):
    print(f"tails {tails}")
    write_ctle(tmp_path, tails=tails)
    values = figures(run_post("ctle", tmp_path).stdout)
    assert values["tail_min_v"] == pytest.approx(0.25, abs=1e-3)


# Residual through the cal gate
def test_ctle_post_prints_cal_residual(tmp_path):
    print("cal gain a fifth of the open gain")
    write_ctle(tmp_path)
    result = run_post("ctle", tmp_path)
    assert result.returncode == 0, result.stderr
    assert figures(result.stdout)["cal_residual_ratio"] == pytest.approx(0.2, rel=1e-6)


@pytest.mark.parametrize("order", ["worst_low", "worst_high"])
def test_cal_residual_takes_worst_in_band_only(order):
    print(f"unequal ratios, {order}")
    frequency = np.logspace(5, 10, 201)
    gain = zero_pole(frequency, 250e6, 1e9)
    ratio = np.full(frequency.shape, 0.1)
    band = np.nonzero((frequency >= 1e7) & (frequency <= 1e9))[0]
    worst, other = (band[0], band[-1]) if order == "worst_low" else (band[-1], band[0])
    ratio[worst] = 0.3
    ratio[other] = 0.25
    ratio[frequency < 1e7] = 0.9
    ratio[frequency > 1e9] = 0.8
    result = frontend.cal_residual_ratio(frequency, gain, frequency, -gain * ratio)
    assert result == pytest.approx(0.3, rel=1e-9)


def test_swapped_cal_files_give_the_inverse(tmp_path):
    print("open and cal sweeps exchanged")
    write_ctle(tmp_path, cal_ratio=lambda frequency: 0.1 + 0.1 * (frequency > 1e8))
    opened, cal = tmp_path / "ctle_ac.txt", tmp_path / "ctle_cal.txt"
    text = opened.read_text()
    opened.write_text(cal.read_text())
    cal.write_text(text)
    values = figures(run_post("ctle", tmp_path).stdout)
    assert values["cal_residual_ratio"] == pytest.approx(10.0, rel=1e-6)


def test_cal_residual_needs_one_grid_and_the_band():
    print("cal sweep on another grid, and a sweep ending at 500 MHz")
    frequency = np.logspace(5, 10, 201)
    gain = zero_pole(frequency, 250e6, 1e9)
    with pytest.raises(frontend.MeasurementError, match="different frequencies"):
        frontend.cal_residual_ratio(frequency, gain, np.logspace(5, 10, 101), gain[::2])
    short = np.logspace(5, 8.7, 31)
    with pytest.raises(frontend.MeasurementError, match="does not cover"):
        frontend.cal_residual_ratio(short, np.ones(31), short, np.ones(31))


@pytest.mark.parametrize("damage", ["missing", "text", "header"])
def test_missing_or_garbled_cal_file_fails(tmp_path, damage):
    print(f"cal file {damage}")
    write_ctle(tmp_path)
    path = tmp_path / "ctle_cal.txt"
    lines = path.read_text().splitlines()
    if damage == "missing":
        path.unlink()
    else:
        if damage == "text":
            lines[7] = " 1.0e+06 x 0.0"
        else:
            lines[0] = " frequency gain"
        path.write_text("\n".join(lines) + "\n")
    result = run_post("ctle", tmp_path)
    assert result.returncode != 0
    assert "ctle_cal.txt" in result.stderr
    assert result.stdout == ""


# Saturation margins of the input pair and tails
def test_margins_give_least_settled_level_and_least_point(tmp_path):
    print("margins with a dip on the n-side input device")
    write_ctle(tmp_path)
    write_margins(tmp_path, dips=(0.0, 0.25, 0.0, 0.0))
    result = run_post("ctle", tmp_path, headroom="1.0")
    assert result.returncode == 0, result.stderr
    values = figures(result.stdout)
    assert values["pair_margin_settled_v"] == pytest.approx(0.05, abs=1e-5)
    assert values["pair_margin_min_v"] == pytest.approx(0.21 - 0.25, abs=1e-5)
    assert values["tail_margin_settled_v"] == pytest.approx(0.08, abs=1e-5)
    assert values["tail_margin_min_v"] == pytest.approx(0.08, abs=1e-5)


@pytest.mark.parametrize("order", ["p_side_worse", "n_side_worse"])
def test_margins_pick_the_worse_device(tmp_path, order):
    print(f"unequal input devices and tails, {order}")
    worse, better = (0.03, 0.07, 0.12, 0.2), (0.05, 0.09, 0.15, 0.25)
    tails_worse, tails_better = (0.02, 0.1, 0.2, 0.3), (0.04, 0.11, 0.22, 0.33)
    if order == "p_side_worse":
        pair, tail, dips = (worse, better), (tails_worse, tails_better), (0.1, 0.05, 0.2, 0.15)
    else:
        pair, tail, dips = (better, worse), (tails_better, tails_worse), (0.05, 0.1, 0.15, 0.2)
    write_ctle(tmp_path)
    write_margins(tmp_path, pair=pair, tail=tail, dips=dips)
    values = figures(run_post("ctle", tmp_path, headroom="1").stdout)
    assert values["pair_margin_settled_v"] == pytest.approx(0.03, abs=1e-5)
    assert values["tail_margin_settled_v"] == pytest.approx(0.02, abs=1e-5)

    # Dips land on the third level, 0.12 and 0.15 for the pair, 0.2 and 0.22 for the tails
    assert values["pair_margin_min_v"] == pytest.approx(min(0.12 - dips[0], 0.15 - dips[1]) if order == "p_side_worse"
                                                        else min(0.15 - dips[0], 0.12 - dips[1]), abs=1e-5)
    assert values["tail_margin_min_v"] == pytest.approx(min(0.2 - dips[2], 0.22 - dips[3]) if order == "p_side_worse"
                                                        else min(0.22 - dips[2], 0.2 - dips[3]), abs=1e-5)


def test_margins_in_triode_stay_negative(tmp_path):
    print("input device 20 mV into triode on its top level")
    write_ctle(tmp_path)
    write_margins(tmp_path, pair=((0.3, 0.2, 0.1, -0.02), (0.06, 0.11, 0.21, 0.31)))
    values = figures(run_post("ctle", tmp_path, headroom="1").stdout)
    assert values["pair_margin_settled_v"] == pytest.approx(-0.02, abs=1e-5)


def test_margins_are_left_out_unless_asked(tmp_path):
    print("ctle post without headroom, and with headroom 0")
    write_ctle(tmp_path)
    for headroom in (None, "0"):
        result = run_post("ctle", tmp_path, headroom=headroom)
        assert result.returncode == 0, result.stderr
        assert "margin" not in result.stdout


@pytest.mark.parametrize("damage", ["missing", "header", "text"])
def test_missing_or_garbled_margins_fail(tmp_path, damage):
    print(f"margin file {damage}")
    write_ctle(tmp_path)
    write_margins(tmp_path)
    path = tmp_path / "ctle_headroom.txt"
    lines = path.read_text().splitlines()
    if damage == "missing":
        path.unlink()
    else:
        if damage == "header":
            lines[0] = " time vin pairp_margin pairn_margin tailn_margin tailp_margin"
        else:
            lines[9] = " 1.0e-10 -0.4 0.3 x 0.08 0.29"
        path.write_text("\n".join(lines) + "\n")
    result = run_post("ctle", tmp_path, headroom="1")
    assert result.returncode != 0
    assert "ctle_headroom.txt" in result.stderr
    assert result.stdout == ""


def test_garbled_headroom_setting_fails(tmp_path):
    print("SIGNOFF_HEADROOM not a number")
    write_ctle(tmp_path)
    write_margins(tmp_path)
    result = run_post("ctle", tmp_path, headroom="yes")
    assert result.returncode != 0
    assert "SIGNOFF_HEADROOM" in result.stderr


def test_input_post_prints_return_loss(tmp_path):
    print("input post on a 50 ohm load")
    write_input(tmp_path, 50.0)
    result = run_post("input", tmp_path)
    assert result.returncode == 0, result.stderr
    assert figures(result.stdout)["return_loss_db"] == pytest.approx(9.542, abs=1e-3)


# Missing and garbled files
def test_missing_files_fail(tmp_path):
    print("empty run folder")
    for bench in ("ctle", "input"):
        result = run_post(bench, tmp_path)
        assert result.returncode != 0
        assert "missing" in result.stderr
        assert result.stdout == ""


def test_missing_step_file_fails(tmp_path):
    print("ctle run folder without its staircase")
    write_ctle(tmp_path)
    (tmp_path / "ctle_step.txt").unlink()
    result = run_post("ctle", tmp_path)
    assert result.returncode != 0
    assert "ctle_step.txt" in result.stderr


@pytest.mark.parametrize("damage", ["text", "nan", "short_row", "header", "empty"])
def test_garbled_files_fail(tmp_path, damage):
    print(f"garbled input file: {damage}")
    write_input(tmp_path, 100.0)
    path = tmp_path / "input_z.txt"
    lines = path.read_text().splitlines()
    if damage == "text":
        lines[5] = " 1.0e+07 abc 0.0"
    elif damage == "nan":
        lines[5] = " 1.0e+07 nan 0.0"
    elif damage == "short_row":
        lines[5] = " 1.0e+07 100.0"
    elif damage == "header":
        lines[0] = " frequency z z"
    else:
        lines = []
    path.write_text("\n".join(lines) + "\n")
    result = run_post("input", tmp_path)
    assert result.returncode != 0
    assert "input_z.txt" in result.stderr


def test_staircase_with_three_levels_fails(tmp_path):
    print("staircase missing a level")
    time, stimulus, response = staircase([-0.24, -0.08, 0.08, 0.24])
    stimulus[stimulus > 0.3] = 0.4 / 3
    with pytest.raises(frontend.MeasurementError, match="3 input levels"):
        frontend.pam4_levels(frontend.plateaus(time, stimulus, response))


def test_unset_folder_fails():
    print("SIGNOFF_DIR unset")
    environment = {"PYTHONPATH": str(MODEL), "PATH": "/usr/bin:/bin"}
    result = subprocess.run([sys.executable, "-m", "ovaleye.frontend", "ctle"], env=environment,
                            capture_output=True, text=True)
    assert result.returncode != 0
    assert "SIGNOFF_DIR" in result.stderr
