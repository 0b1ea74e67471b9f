"""Block power tests"""

import shutil
import subprocess
from pathlib import Path

import numpy as np
import pytest

from ovaleye.measure import MeasureError, block_power_mw, energy_pj_per_bit
from ovaleye.waveform import WaveformError, read_wrdata

CASES = Path(__file__).parent / "cases"
SUPPLIES = ["supply_steady", "supply_pulsed", "i(vsupply_pulsed)"]


def pulse_train(t, low, high, delay, rise, width, period):
    """Trapezoidal pulses between low and high, as ngspice's pulse source draws them."""
    phase = np.mod(t - delay, period)
    shape = np.clip(np.minimum(phase / rise, (rise + width + rise - phase) / rise), 0, 1)
    return np.where(t < delay, low, low + (high - low) * shape)


@pytest.fixture(scope="module")
def supplies(tmp_path_factory):
    """Two block supplies from ngspice: 1 kohm at 1.2 V, and a 2 mA pulse train of 25 % mean."""
    assert shutil.which("ngspice"), "ngspice is not on the path"
    folder = tmp_path_factory.mktemp("block_supplies")
    shutil.copy(CASES / "block_supplies.cir", folder)
    done = subprocess.run(["ngspice", "-b", "block_supplies.cir"], cwd=folder, capture_output=True, text=True,
                          stdin=subprocess.DEVNULL, timeout=120)
    assert done.returncode == 0, done.stdout + done.stderr
    return folder / "block_supplies.txt"


def test_constant_and_pulse_train():
    # 2 mA for 0.1 ns ramps and 0.4 ns flat top every 1 ns on 1 mA, three whole periods
    t = np.linspace(0, 4e-9, 4001)
    currents = {"steady": np.full(t.size, 1.5e-3),
                "pulsed": pulse_train(t, 1e-3, 3e-3, 0.2e-9, 0.1e-9, 0.4e-9, 1e-9)}
    powers = block_power_mw(t, currents, 1.2, 1e-9, 4e-9, ["steady", "pulsed"])
    print(f"steady {powers['steady']:.6f} mW, pulsed {powers['pulsed']:.6f} mW")
    assert list(powers) == ["steady", "pulsed"]
    assert powers["steady"] == pytest.approx(1.8, rel=1e-9)
    assert powers["pulsed"] == pytest.approx(1.2 * (1 + 2 * 0.5), rel=1e-9)

    # the sum of the blocks is the energy of their summed current
    energy = energy_pj_per_bit(t, currents["steady"] + currents["pulsed"], 1.2, 1e-9, 4e-9)
    assert energy == pytest.approx(sum(powers.values()) * 1e-3 / 4e9 * 1e12, rel=1e-12)


def test_supply_trace_and_window_ends_off_grid():
    t = np.array([0.0, 1.0, 1.001, 2.0, 2.001, 3.0]) * 1e-9
    current = np.array([1.0, 1.0, 2.0, 2.0, 1.0, 1.0]) * 1e-3
    powers = block_power_mw(t, {"ctle": current}, np.full(t.size, 2.4), 0.5e-9, 2.5005e-9, ["ctle"])
    expected = 2.4 * (1e-3 * 2.0005e-9 + 1e-3 * 1.0e-9) / 2.0005e-9 * 1e3
    print(f"off grid: {powers['ctle']:.6f} mW")
    assert powers["ctle"] == pytest.approx(expected, rel=1e-9)


def test_ngspice_supplies(supplies):
    data = read_wrdata(supplies, SUPPLIES, single_scale=True)
    currents = {"steady": data["supply_steady"], "pulsed": data["supply_pulsed"]}
    powers = block_power_mw(data["time"], currents, 1.2, 1e-9, 4e-9, ["steady", "pulsed"])
    print(f"ngspice: steady {powers['steady']:.6f} mW, pulsed {powers['pulsed']:.6f} mW")
    assert powers["steady"] == pytest.approx(1.44, rel=1e-6)
    assert powers["pulsed"] == pytest.approx(1.2 * 2 * 0.25, rel=1e-4)

    # the source's own branch current is the wrong sign
    reversed_currents = {"steady": data["supply_steady"], "pulsed": data["i(vsupply_pulsed)"]}
    with pytest.raises(MeasureError, match="pulsed .*wrong sign"):
        block_power_mw(data["time"], reversed_currents, 1.2, 1e-9, 4e-9, ["steady", "pulsed"])


def test_wrong_sign_either_order():
    t = np.linspace(0, 2e-9, 201)
    drawn, reversed_current = np.full(t.size, 2e-4), np.full(t.size, -2e-4)
    for order in (["gray", "esd"], ["esd", "gray"]):
        with pytest.raises(MeasureError, match="gray .*wrong sign"):
            block_power_mw(t, {"gray": reversed_current, "esd": drawn}, 1.2, 0.5e-9, 1.5e-9, order)


def test_leakage_rail_near_zero():
    # a leakage-only rail a little below zero passes, one 5 uW below does not
    t = np.linspace(0, 2e-9, 201)
    powers = block_power_mw(t, {"esd": np.full(t.size, -1e-7)}, 1.2, 0.5e-9, 1.5e-9, ["esd"])
    assert powers["esd"] == pytest.approx(-1.2e-4, rel=1e-9)
    with pytest.raises(MeasureError, match="wrong sign"):
        block_power_mw(t, {"esd": np.full(t.size, -5e-6 / 1.2)}, 1.2, 0.5e-9, 1.5e-9, ["esd"])


def test_window_outside_data():
    t = np.linspace(0, 2e-9, 201)
    currents = {"ctle": np.full(t.size, 1e-3)}
    for window in ((0.5e-9, 2.1e-9), (-0.1e-9, 1e-9)):
        with pytest.raises(MeasureError, match="outside"):
            block_power_mw(t, currents, 1.2, *window, ["ctle"])
    with pytest.raises(MeasureError, match="empty window"):
        block_power_mw(t, currents, 1.2, 1e-9, 1e-9, ["ctle"])


def test_missing_or_garbled_column():
    t = np.linspace(0, 2e-9, 201)
    steady = np.full(t.size, 1e-3)
    with pytest.raises(MeasureError, match="missing"):
        block_power_mw(t, {"ctle": steady}, 1.2, 0.5e-9, 1.5e-9, ["ctle", "dac"])
    with pytest.raises(MeasureError, match="not expected"):
        block_power_mw(t, {"ctle": steady, "dac": steady}, 1.2, 0.5e-9, 1.5e-9, ["ctle"])
    with pytest.raises(MeasureError, match="equal length"):
        block_power_mw(t, {"ctle": steady[:-1]}, 1.2, 0.5e-9, 1.5e-9, ["ctle"])
    garbled = steady.copy()
    garbled[100] = np.nan
    with pytest.raises(MeasureError, match="non-finite"):
        block_power_mw(t, {"ctle": garbled}, 1.2, 0.5e-9, 1.5e-9, ["ctle"])


def test_garbled_wrdata_file(supplies, tmp_path):
    lines = supplies.read_text().split("\n")

    # a column lost from one line
    short = tmp_path / "short.txt"
    short.write_text("\n".join([*lines[:50], " ".join(lines[50].split()[:-1]), *lines[51:]]))
    with pytest.raises(WaveformError, match="columns"):
        read_wrdata(short, SUPPLIES, single_scale=True)

    # a value that is not a number
    fields = lines[60].split()
    fields[2] = "1.2e-3x"
    garbled = tmp_path / "garbled.txt"
    garbled.write_text("\n".join([*lines[:60], " ".join(fields), *lines[61:]]))
    with pytest.raises(WaveformError, match="non-numeric"):
        read_wrdata(garbled, SUPPLIES, single_scale=True)

    # one supply fewer than the file holds
    with pytest.raises(WaveformError, match="columns"):
        read_wrdata(supplies, SUPPLIES[:2], single_scale=True)
