"""Channel model and ladder tests"""

import shutil
import subprocess
import sys
from dataclasses import replace
from pathlib import Path

import numpy as np
import pytest

from ovaleye import channel

ROOT = Path(__file__).resolve().parent.parent
GENERATOR = ROOT / "spice" / "gen_channel.py"
LADDER = ROOT / "spice" / "channel.spice"

EDGE = 60e-12
WIDTH = 500e-12
START = 1e-9
STOP = 20e-9


def progress(text):
    print(f"test_channel: {text}", flush=True)


def trapezoid(t, amplitude):
    """Pulse of WIDTH at its 50 % points with EDGE rise and fall, starting at START."""
    corners = [START, START + EDGE, START + WIDTH, START + WIDTH + EDGE]
    return np.interp(t, [0.0] + corners + [corners[-1] + 1.0], [0, 0, amplitude, amplitude, 0, 0])


# Model

def test_loss_at_nyquist():
    loss = channel.loss_db([1e9, 2e9])
    progress(f"S21dd loss, pads excluded: {loss[0]:.3f} dB at 1 GHz, {loss[1]:.3f} dB at 2 GHz")
    assert loss[0] == pytest.approx(8.0, abs=0.2)
    assert loss[1] > loss[0] + 2


def test_dc_loss_is_series_resistance():
    resistance = channel.CHANNEL.r_dc * channel.CHANNEL.length
    expected = 20 * np.log10(1 + resistance / 100)
    progress(f"DC loss {channel.loss_db(0.0)[0]:.4f} dB, expected {expected:.4f} dB")
    assert channel.loss_db(0.0)[0] == pytest.approx(expected, rel=1e-6)
    assert channel.loss_db(0.0, pads=True)[0] == pytest.approx(expected, rel=1e-6)


def test_lossless_line_is_a_delay():
    line = replace(channel.CHANNEL, r_dc=0.0, r_skin=0.0, tan_delta=0.0)
    f = np.array([0.3e9, 1e9, 3e9])
    transfer = channel.s21_of_abcd(channel.line_abcd(f, line.length, line))
    delay = line.length * np.sqrt(line.inductance * line.capacitance)
    assert np.abs(transfer) == pytest.approx(1.0, abs=1e-4)
    assert np.angle(transfer) == pytest.approx(np.angle(np.exp(-2j * np.pi * f * delay)), abs=1e-3)


def test_loss_terms_have_their_sign():
    f = np.array([1e9])
    base = channel.loss_db(f)[0]
    for name, larger in (("r_dc", 2 * channel.CHANNEL.r_dc), ("r_skin", 2 * channel.CHANNEL.r_skin),
                         ("tan_delta", 2 * channel.CHANNEL.tan_delta), ("length", 2 * channel.CHANNEL.length)):
        assert channel.loss_db(f, replace(channel.CHANNEL, **{name: larger}))[0] > base + 0.05, name
    assert channel.loss_db(f, pads=True)[0] > base


def test_network_matches_s21():
    f = np.linspace(10e6, 5e9, 50)
    network = channel.network(f, pads=True)
    assert np.allclose(network.s[:, 1, 0], channel.s21(f, pads=True))
    assert np.allclose(network.z0, 100.0)


def test_stub_notch_at_quarter_wave():
    notch = 1 / (4 * channel.CHANNEL.stub_delay)
    f = np.linspace(0.8 * notch, 1.2 * notch, 401)
    found = f[np.argmin(np.abs(channel.s21(f)))]
    progress(f"via stub notch at {found / 1e9:.2f} GHz")
    assert found == pytest.approx(notch, rel=0.01)


def test_garbled_values_fail():
    for values in ({"length": 0.0}, {"r_skin": -1.0}, {"sections": 0}, {"sections": 2.5}, {"fit_high": 1e5}):
        with pytest.raises(ValueError):
            replace(channel.CHANNEL, **values)
    with pytest.raises(ValueError):
        channel.through([], 1e-12, channel.s21)
    with pytest.raises(ValueError):
        channel.through([0.0, np.nan, 1.0], 1e-12, channel.s21)
    with pytest.raises(ValueError):
        channel.through([0.0, 1.0], 0.0, channel.s21)


# Ladder

def test_ladder_follows_model():
    fit = channel.ladder_fit()
    f = np.linspace(1e6, 8e9, 400)
    error = np.abs(channel.s21_of_abcd(channel.ladder_abcd(f, fit=fit)) - channel.s21(f))
    progress(f"ladder fit error: skin {fit.skin_error * 100:.1f} %, dielectric {fit.dielectric_error * 100:.1f} %;"
             f" largest |S21 ladder - S21 model| to 8 GHz {error.max():.4f}")
    assert error.max() < 0.025
    assert all(value > 0 for pair in fit.skin + fit.dielectric for value in pair)


def test_committed_ladder_is_current():
    progress("regenerating the ladder")
    done = subprocess.run([sys.executable, str(GENERATOR), "--output", "-"], capture_output=True, text=True,
                          check=True, timeout=300)
    assert LADDER.read_text() == done.stdout, "spice/channel.spice is stale: run python3 spice/gen_channel.py"


def ngspice_pulse(folder):
    deck = folder / "pulse.sp"
    half_width = WIDTH - EDGE
    deck.write_text("\n".join([
        "* channel pulse response",
        f'.include "{LADDER}"',
        f"vp sp 0 pulse(0 0.5 {START:g} {EDGE:g} {EDGE:g} {half_width:g} 1)",
        f"vn sn 0 pulse(0 -0.5 {START:g} {EDGE:g} {EDGE:g} {half_width:g} 1)",
        "rsp sp inp 50",
        "rsn sn inn 50",
        "xchannel inp inn outp outn channel",
        "rlp outp 0 50",
        "rln outn 0 50",
        ".control",
        "set num_threads=1",
        f"tran 1p {STOP:g} 0 1p",
        "let out = v(outp) - v(outn)",
        "wrdata pulse.txt out",
        ".endc",
        ".end",
        "",
    ]))
    done = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, capture_output=True, text=True, timeout=600)
    table = folder / "pulse.txt"
    assert done.returncode == 0 and table.is_file(), f"ngspice failed:\n{done.stdout[-2000:]}\n{done.stderr[-2000:]}"
    data = np.loadtxt(table)
    assert data.ndim == 2 and data.shape[1] == 2 and len(data) > 1000, f"pulse.txt holds {data.shape}"
    return data[:, 0], data[:, 1]


def test_ladder_pulse_matches_s21(tmp_path):
    assert shutil.which("ngspice"), "ngspice is not on the path"
    progress("running ngspice on the ladder")
    t, spice = ngspice_pulse(tmp_path)

    # Put the open-circuit pulse's half on a matched load through S21dd.
    step = 1e-12
    grid = np.arange(2 ** 17) * step
    model = channel.through(trapezoid(grid, 0.5), step, channel.s21)
    expected = np.interp(t, grid, model)

    peak = expected.max()
    error = np.max(np.abs(spice - expected)) / peak
    progress(f"peak: ladder {spice.max() * 1e3:.2f} mV at {t[spice.argmax()] * 1e12:.0f} ps,"
             f" model {peak * 1e3:.2f} mV at {t[expected.argmax()] * 1e12:.0f} ps; largest difference {error * 100:.2f} %"
             " of the peak")
    assert spice.max() == pytest.approx(peak, rel=0.03)
    assert error < 0.03
    assert abs(t[spice.argmax()] - t[expected.argmax()]) < 20e-12
