"""Noise and DAC deck measure tests"""

import math
import shutil
import subprocess
from pathlib import Path

import numpy as np
import pytest

from ngspice_runner import only, run
from ovaleye import noise as noise_model

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"
CTLE_NOISE = ROOT / "benches" / "blocks" / "ctle_noise.sp"
SLICER_NOISE = ROOT / "benches" / "blocks" / "slicer_noise.sp"
DAC_TRANSFER = ROOT / "benches" / "blocks" / "dac_transfer.sp"
BOLTZMANN = 1.380649e-23
KELVIN = 273.15
SOURCE_OHMS = 50
# Route from the CTLE to its slicers, which the bench puts on each output
ROUTE_F = 30e-15
VDD = 1.2

CTLE_FIGURES = ("ctle_noise_20ghz_uv_rms", "ctle_noise_uv_rms", "ctle_noise_1ghz_nv")
SLICER_FIGURES = ("slicer_integration_ps", "slicer_node_ff", "slicer_gm_ms", "slicer_gm_time_ff",
                  "slicer_excess_factor")
TAU_FIGURES = ("dac_tau_up_ps", "dac_tau_down_ps", "dac_tau_ps")


def progress(text):
    print(f"test_noise_decks: {text}", flush=True)


def numbers(figures):
    """Names printed with a finite number."""
    return {name for name, values in figures.items() if any(math.isfinite(value) for value in values)}


def errors(log):
    return [line for line in log.split("\n") if line.lower().startswith("error")]


def refused(log):
    """Whether benches/lane.py's run_deck would refuse this log."""
    return any(line.lstrip().lower().startswith(("error", "fatal")) or "simulation(s) aborted" in line
               or "Timestep too small" in line for line in log.split("\n"))


def deck(cases, parameters, body):
    """The stand-ins, with their parameters set, ahead of the whole bench deck, as benches/lane.py runs it."""
    lines = [(CASES / cases).read_text()]
    lines += [f".param {key}={value}" for key, value in parameters.items()]
    return "\n".join(lines + [body, ".end", ""])


# CTLE output noise

def ctle_noise(folder, name, body=None, fails=False, **values):
    # Accept exit code 1 on a deck meant to fail, which ngspice gives when no analysis ran
    text = deck("ctle_noise_measures.cir", values, body or CTLE_NOISE.read_text())
    return run(folder, name, text, init=(), exits=(0, 1) if fails else (0,))


def ctle_expected(gain, rout, cout):
    """Differential output noise of the stand-in: 20 GHz and 10 GHz bands in uV rms, 1 GHz density in nV/rtHz."""
    density = 2 * 4 * BOLTZMANN * (27 + KELVIN) * (rout + gain ** 2 * SOURCE_OHMS)
    pole = 1 / (2 * math.pi * rout * (cout + ROUTE_F))

    def band(stop):
        return 1e6 * math.sqrt(density * pole * (math.atan(stop / pole) - math.atan(1e6 / pole)))

    return band(20e9), band(10e9), 1e9 * math.sqrt(density / (1 + (1e9 / pole) ** 2))


@pytest.mark.parametrize("gain, rout, cout", [(2, 1e3, 53e-15), (0, 2e3, 30e-15)])
def test_ctle_noise_known(tmp_path, gain, rout, cout):
    figures, log = ctle_noise(tmp_path, "known", gain=gain, rout=rout, cout=cout)
    found = [only(figures, name) for name in CTLE_FIGURES]
    expected = ctle_expected(gain, rout, cout)
    progress(f"gain {gain}, {rout:g} ohm, {cout * 1e15:g} fF: 20 GHz, 10 GHz, 1 GHz {found}, expected {expected}")
    assert not errors(log)
    assert found == pytest.approx(expected, rel=0.005)


def test_ctle_noise_keeps_sparse_under_klu(tmp_path):
    figures, log = ctle_noise(tmp_path, "klu", body=".options klu\n" + CTLE_NOISE.read_text())
    progress(f"KLU ahead of the deck: {[only(figures, name) for name in CTLE_FIGURES]}")
    assert not errors(log)
    assert [only(figures, name) for name in CTLE_FIGURES] == pytest.approx(ctle_expected(2, 1e3, 53e-15), rel=0.005)


def test_ctle_noise_without_result_prints_no_figure(tmp_path):
    text = CTLE_NOISE.read_text()
    assert text.count("\n.options sparse\n") == 1
    figures, log = ctle_noise(tmp_path, "no_result", body=".options klu\n" + text.replace("\n.options sparse\n", "\n"),
                              fails=True)
    progress(f"KLU noise run: printed numbers {sorted(numbers(figures))}, {len(errors(log))} error lines")
    assert not numbers(figures) & set(CTLE_FIGURES)
    assert refused(log)


# Slicer noise during integration

@pytest.fixture(scope="module")
def pair_device(tmp_path_factory):
    """The stand-in pair device, compiled once."""
    assert shutil.which("openvaf"), "openvaf is not on the path"
    folder = tmp_path_factory.mktemp("pair_device")
    done = subprocess.run(["openvaf", str(CASES / "slicer_pair_device.va"), "-o", str(folder / "pair_device.osdi")],
                          cwd=folder, capture_output=True, text=True, stdin=subprocess.DEVNULL, timeout=120)
    assert done.returncode == 0, done.stdout + done.stderr
    return folder / "pair_device.osdi"


def slicer_noise(folder, name, device, temperature=27, **values):
    text = deck("slicer_noise_measures.cir", values, SLICER_NOISE.read_text())
    if temperature is not None:
        text = text.replace("\n.param vdd=", f"\n.temp {temperature}\n.param vdd=", 1)
    return run(folder, name, text, init=[f"osdi {device}"])


def slicer_expected(temperature=27, node_cap=25e-15, trip=0.5, vth=0.85, gamma=0.8, gm1=0.6e-3, gm2=0.8e-3,
                    gm3=0.7e-3, gm4=0.5e-3, **_):
    """Window, node capacitance, mean gm, gm time integral and excess factor of the stand-in slicer."""
    common = VDD - 0.2
    offset = 2e-3  # the deck's own input, half a step above the threshold
    current = gm1 * (common + offset / 2 - vth) + gm4 * (common - vth)
    window = node_cap * trip / current
    mean_gm = (gm1 + gm2) / 2
    return {"slicer_temperature_c": temperature, "slicer_integration_ps": 1e12 * window, "slicer_node_ff": 1e15 * node_cap,
            "slicer_gm_ms": 1e3 * mean_gm, "slicer_gm_time_ff": 1e15 * mean_gm * window,
            "slicer_excess_factor": gamma * (gm1 + gm2 + gm3 + gm4) / (2 * (gm1 + gm2))}


@pytest.mark.parametrize("temperature, values", [
    (27, {}),
    (85, {"node_cap": 40e-15, "gm1": 0.9e-3, "gm3": 0.4e-3, "buffer_delay": "100p"}),
    (-40, {"node_cap": 50e-15, "trip": 0.3, "gm2": 0.5e-3, "gm4": 1.1e-3, "gamma": 1.3}),
])
def test_slicer_noise_known(tmp_path, pair_device, temperature, values):
    figures, log = slicer_noise(tmp_path, "known", pair_device, temperature, **values)
    numeric = {key: value for key, value in values.items() if not isinstance(value, str)}
    expected = slicer_expected(temperature, **numeric)
    found = {name: only(figures, name) for name in expected}
    progress(f"{temperature} C {values}: {found}")
    assert not errors(log)
    assert found == pytest.approx(expected, rel=0.005)

    # Input noise 8 kT gamma / G from the printed figures
    kelvin = temperature + KELVIN
    noise_uv = 1e6 * math.sqrt(8 * BOLTZMANN * kelvin * expected["slicer_excess_factor"]
                               / (1e-15 * expected["slicer_gm_time_ff"]))
    printed_uv = noise_model.slicer_noise_uv_rms(found["slicer_gm_time_ff"], found["slicer_excess_factor"],
                                                 found["slicer_temperature_c"])
    progress(f"slicer noise {printed_uv:.1f} uV rms, expected {noise_uv:.1f}")
    assert printed_uv == pytest.approx(noise_uv, rel=0.005)


@pytest.mark.parametrize("values", [{"trip": 1.5}, {"stuck_clock": 1}])
def test_slicer_noise_without_window_prints_no_figure(tmp_path, pair_device, values):
    figures, log = slicer_noise(tmp_path, "no_window", pair_device, **values)
    progress(f"{values}: printed numbers {sorted(numbers(figures))}, {len(errors(log))} error lines")
    assert not numbers(figures) & set(SLICER_FIGURES)
    assert only(figures, "slicer_temperature_c") == 27
    assert refused(log)


def test_slicer_noise_without_temperature_prints_no_excess(tmp_path, pair_device):
    figures, log = slicer_noise(tmp_path, "no_temperature", pair_device, None)
    progress(f"no .temp: printed numbers {sorted(numbers(figures))}, {len(errors(log))} error lines")
    assert not numbers(figures) & {"slicer_temperature_c", "slicer_excess_factor"}
    assert refused(log)

    # The window itself does not depend on the temperature
    expected = slicer_expected()
    assert [only(figures, name) for name in SLICER_FIGURES[:4]] == pytest.approx(
        [expected[name] for name in SLICER_FIGURES[:4]], rel=0.005)


# DAC transfer and time constant

def dac_transfer(folder, name, **values):
    figures, log = run(folder, name, deck("dac_transfer_measures.cir", values, DAC_TRANSFER.read_text()), init=())
    return figures, log, np.loadtxt(folder / "dac_transfer.txt", ndmin=2)


@pytest.mark.parametrize("step, zero, tau_up, tau_down", [
    (4e-3, 0.3e-3, 5e-9, 3e-9),
    (3e-3, -0.5e-3, 3e-9, 5e-9),
])
def test_dac_transfer_known(tmp_path, step, zero, tau_up, tau_down):
    figures, log, table = dac_transfer(tmp_path, "known", step=step, zero=zero, tau_up=tau_up, tau_down=tau_down)
    found = [only(figures, name) for name in TAU_FIGURES]
    progress(f"step {step * 1e3:g} mV, tau {tau_up * 1e9:g} ns up, {tau_down * 1e9:g} ns down: lsb"
             f" {only(figures, 'dac_lsb_mv')} mV, tau up, down, worst {found} ps")
    assert not errors(log)
    assert only(figures, "dac_lsb_mv") == pytest.approx(1e3 * step, rel=1e-4)
    assert only(figures, "dac_zero_mv") == pytest.approx(1e3 * zero, abs=1e-4)
    assert only(figures, "dac_common_mode_v") == pytest.approx(1.0, abs=1e-6)

    # 40 uA from the DAC's supply; the slicer's 100 uA is on its own
    assert only(figures, "dac_power_uw") == pytest.approx(48, abs=0.01)

    # Timed from the middle of the 1 ps code edge
    assert found == pytest.approx([1e12 * tau_up, 1e12 * tau_down, 1e12 * max(tau_up, tau_down)], abs=5)

    # Transfer table as benches/lane.py reads it
    assert table.shape == (128, 2)
    assert np.array_equal(table[:, 0], np.arange(128))
    assert table[:, 1] == pytest.approx(step * (np.arange(128) - 64) + zero, abs=1e-9)
    assert np.mean(np.diff(table[:, 1])) == pytest.approx(step, rel=1e-6)


@pytest.mark.parametrize("values", [
    {"tau_up": "150n"},
    {"tau_down": "150n"},
    {"step": 0},
    {"step": "-4m"},
])
def test_dac_transfer_without_settling_prints_no_tau(tmp_path, values):
    figures, log, _ = dac_transfer(tmp_path, "no_settling", **values)
    messages = [line for line in log.split("\n") if line.startswith("dac_transfer:")]
    progress(f"{values}: printed {sorted(name for name in TAU_FIGURES if name in figures)}; {messages}")
    for name in TAU_FIGURES:
        assert name not in figures, name
    assert len(messages) == 1 and "did not pass" in messages[0]
    assert only(figures, "dac_power_uw") == pytest.approx(48, abs=0.01)
