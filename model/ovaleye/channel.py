"""Channel model"""

from dataclasses import dataclass

import numpy as np
import skrf
from scipy.optimize import least_squares, lsq_linear


@dataclass(frozen=True)
class Channel:
    """Per-side values of the differential line, its via stub and its SPICE ladder.

    The pair is two uncoupled 50 ohm halves, so the line values are per side and per metre, and the
    differential S-parameters at 100 ohm equal those of one half at 50 ohm.
    """

    # 25 um by 15 um copper stripline in FR-4 class laminate, rough foil
    r_dc: float = 46.0                # ohm/m, 13.8 ohm a side, 1.1 dB at DC
    r_skin: float = 7.27e-3           # ohm/m/sqrt(Hz), sets 8.0 dB at 1 GHz
    inductance: float = 333.3e-9      # H/m
    capacitance: float = 133.3e-12    # F/m at f_reference, 50 ohm and 6.67 ns/m
    tan_delta: float = 0.02
    f_reference: float = 1e9
    length: float = 0.3               # m
    stub_impedance: float = 45.0      # ohm, open via stub at the far end
    stub_delay: float = 20e-12        # s, quarter-wave notch at 12.5 GHz
    pad_capacitance: float = 200e-15  # F per side at each end

    # ladder
    sections: int = 24
    stub_sections: int = 3
    skin_cells: int = 6
    dielectric_cells: int = 3
    skin_fit_low: float = 1e6
    fit_low: float = 100e6
    fit_high: float = 10e9

    def __post_init__(self):
        for name in ("r_dc", "r_skin", "tan_delta"):
            if not getattr(self, name) >= 0:
                raise ValueError(f"channel {name} = {getattr(self, name)} must not be negative")
        for name in ("inductance", "capacitance", "f_reference", "length", "stub_impedance", "stub_delay",
                     "skin_fit_low", "fit_low"):
            if not getattr(self, name) > 0:
                raise ValueError(f"channel {name} = {getattr(self, name)} must be positive")
        if not self.pad_capacitance >= 0:
            raise ValueError(f"channel pad_capacitance = {self.pad_capacitance} must not be negative")
        for name in ("sections", "stub_sections", "skin_cells", "dielectric_cells"):
            if not (isinstance(getattr(self, name), int) and getattr(self, name) >= 1):
                raise ValueError(f"channel {name} = {getattr(self, name)!r} must be a whole number of at least 1")
        if not max(self.skin_fit_low, self.fit_low) < self.fit_high:
            raise ValueError("channel fit band is empty")


CHANNEL = Channel()


# Per-unit-length line

def series_impedance(f, channel=CHANNEL):
    """Z = R0 + Rs*sqrt(f) + j*(Rs*sqrt(f) + 2*pi*f*L).

    The skin term carries its equal internal reactance, which keeps the line causal.
    """
    f = np.asarray(f, dtype=float)
    skin = channel.r_skin * np.sqrt(f)
    return channel.r_dc + skin + 1j * (skin + 2 * np.pi * f * channel.inductance)


def line_capacitance(f, channel=CHANNEL):
    """C(f) = C * (f/f_reference)^(-2*atan(tan_delta)/pi).

    A constant loss tangent needs this slow fall of C with frequency to stay causal (constant-Q
    dielectric), about 3 % per decade at tan_delta = 0.02. The frequency is held above 1 kHz so
    that DC gives a finite value.
    """
    f = np.maximum(np.asarray(f, dtype=float), 1e3)
    exponent = -2 * np.arctan(channel.tan_delta) / np.pi
    return channel.capacitance * (f / channel.f_reference) ** exponent


def shunt_admittance(f, channel=CHANNEL):
    """Y = G + j*2*pi*f*C(f) with G = 2*pi*f*C(f)*tan_delta."""
    omega_c = 2 * np.pi * np.asarray(f, dtype=float) * line_capacitance(f, channel)
    return omega_c * channel.tan_delta + 1j * omega_c


def propagation(f, channel=CHANNEL):
    """gamma and Zc of the line."""
    z = series_impedance(f, channel)
    y = shunt_admittance(f, channel)

    # Y is zero at DC; a tiny value keeps gamma and Zc finite and leaves the ABCD limit exact
    y = np.where(y == 0, 1e-30, y)
    return np.sqrt(z * y), np.sqrt(z / y)


# Two-port blocks as ABCD arrays of shape (n, 2, 2)

def _unit_abcd(value, row, column):
    value = np.asarray(value, dtype=complex)
    abcd = np.zeros(value.shape + (2, 2), dtype=complex)
    abcd[..., 0, 0] = 1
    abcd[..., row, column] = value
    abcd[..., 1, 1] = 1
    return abcd


def series_abcd(z):
    return _unit_abcd(z, 0, 1)


def shunt_abcd(y):
    return _unit_abcd(y, 1, 0)


def cascade(*blocks):
    total = blocks[0]
    for block in blocks[1:]:
        total = total @ block
    return total


def line_abcd(f, length, channel=CHANNEL):
    gamma, zc = propagation(f, channel)
    theta = gamma * length
    abcd = np.empty(gamma.shape + (2, 2), dtype=complex)
    abcd[..., 0, 0] = np.cosh(theta)
    abcd[..., 0, 1] = zc * np.sinh(theta)
    abcd[..., 1, 0] = np.sinh(theta) / zc
    abcd[..., 1, 1] = np.cosh(theta)
    return abcd


def stub_admittance(f, channel=CHANNEL):
    """Input admittance of the open via stub, j*tan(2*pi*f*delay)/Z."""
    return 1j * np.tan(2 * np.pi * np.asarray(f, dtype=float) * channel.stub_delay) / channel.stub_impedance


def pad_admittance(f, channel=CHANNEL):
    return 2j * np.pi * np.asarray(f, dtype=float) * channel.pad_capacitance


def channel_abcd(f, channel=CHANNEL, pads=False):
    """One side: line, via stub at the far end, and optionally the pads at both ends."""
    f = np.atleast_1d(np.asarray(f, dtype=float))
    blocks = [line_abcd(f, channel.length, channel), shunt_abcd(stub_admittance(f, channel))]
    if pads:
        pad = shunt_abcd(pad_admittance(f, channel))
        blocks = [pad] + blocks + [pad]
    return cascade(*blocks)


# Differential S-parameters

def s21_of_abcd(abcd, z0=50.0):
    a, b, c, d = abcd[..., 0, 0], abcd[..., 0, 1], abcd[..., 1, 0], abcd[..., 1, 1]
    return 2 / (a + b / z0 + c * z0 + d)


def s21(f, channel=CHANNEL, pads=False):
    """S21dd at 100 ohm differential."""
    return s21_of_abcd(channel_abcd(f, channel, pads))


def network(f, channel=CHANNEL, pads=False, name="channel"):
    """Differential-mode two-port as a scikit-rf Network at 100 ohm."""
    f = np.atleast_1d(np.asarray(f, dtype=float))
    s = skrf.network.a2s(channel_abcd(f, channel, pads), z0=50.0)
    return skrf.Network(frequency=skrf.Frequency.from_f(f, unit="hz"), s=s, z0=100.0, name=name)


def loss_db(f, channel=CHANNEL, pads=False):
    return -20 * np.log10(np.abs(s21(f, channel, pads)))


def through(incident, dt, transfer):
    """Apply a transfer function to a waveform by FFT.

    incident is the waveform that the transmitter would put on a matched load, sampled every dt, and
    transfer is a function of frequency (for example S21dd). The record must be long enough for the
    response to settle before it ends, because the product wraps around.
    """
    incident = np.asarray(incident, dtype=float)
    if incident.ndim != 1 or incident.size < 2 or not np.all(np.isfinite(incident)):
        raise ValueError("through needs a finite one-dimensional waveform")
    if not dt > 0:
        raise ValueError(f"time step {dt} is not positive")
    f = np.fft.rfftfreq(incident.size, dt)
    return np.fft.irfft(np.fft.rfft(incident) * transfer(f), incident.size)


# Ladder synthesis

def _skin_basis(f, corners):
    s = 2j * np.pi * f[:, None]
    tau = 1 / (2 * np.pi * corners[None, :])
    return np.hstack([s, s * tau / (1 + s * tau)])


def _dielectric_basis(f, corners):
    s = 2j * np.pi * f[:, None]
    tau = 1 / (2 * np.pi * corners[None, :])
    return np.hstack([s, s / (1 + s * tau)])


def _fit(f, target, basis_of, corners, lower, scale):
    """Linear fit of real and imaginary parts, each weighted by its own part of scale."""
    basis = basis_of(f, corners)
    weight_re = 1 / np.abs(scale.real)
    weight_im = 1 / np.abs(scale.imag)
    matrix = np.vstack([basis.real * weight_re[:, None], basis.imag * weight_im[:, None]])
    vector = np.concatenate([target.real * weight_re, target.imag * weight_im])
    solution = lsq_linear(matrix, vector, bounds=(lower, np.inf))
    return solution.x, matrix @ solution.x - vector


def _fit_corners(f, target, basis_of, count, lower, scale):
    """Place the branch corner frequencies by least squares, keeping the start with the smallest worst error.

    Starts that reach half and one decade past each end of the band are tried, because the best corners
    of a fractional-order fit usually sit outside it.
    """
    best = None
    for reach in (0.0, 0.5, 1.0):
        start = np.linspace(np.log10(f[0]) - reach, np.log10(f[-1]) + reach, count)
        found = least_squares(lambda logs: _fit(f, target, basis_of, 10.0 ** logs, lower, scale)[1], start,
                              bounds=(np.log10(f[0]) - 2, np.log10(f[-1]) + 2), diff_step=1e-3)
        corners = 10.0 ** np.sort(found.x)
        values, residual = _fit(f, target, basis_of, corners, lower, scale)
        error = np.max(np.abs(residual))
        if best is None or error < best[2]:
            best = (corners, values, error)
    return best


@dataclass(frozen=True)
class LadderFit:
    """Elements of one ladder section.

    Series: r_dc and skin cells (r, l in parallel), chained.
    Shunt: dielectric branches (r, c in series), side by side; the end nodes take half.
    The outer inductance and capacitance are a lossless line ahead of the series arm.
    """

    r_dc: float
    inductance: float
    skin: tuple          # ((r, l), ...)
    capacitance: float
    dielectric: tuple    # ((r, c), ...)
    skin_error: float
    dielectric_error: float


def section_targets(f, channel=CHANNEL):
    """Series and shunt arms of one ladder section, Z*dx and Y*dx."""
    piece = channel.length / channel.sections
    return series_impedance(f, channel) * piece, shunt_admittance(f, channel) * piece


def ladder_fit(channel=CHANNEL, points=121):
    piece = channel.length / channel.sections

    # fit skin cells and the outer inductance to the series arm less its DC resistance
    f = np.geomspace(channel.skin_fit_low, channel.fit_high, points)
    series, _ = section_targets(f, channel)
    lower = np.zeros(channel.skin_cells + 1)
    lower[0] = -np.inf
    corners, values, skin_error = _fit_corners(f, series - channel.r_dc * piece, _skin_basis, channel.skin_cells,
                                               lower, series)
    tau = 1 / (2 * np.pi * corners)
    skin = tuple((r, r * t) for r, t in zip(values[1:], tau))
    inductance = values[0]
    if inductance <= 0:
        raise ValueError(f"skin fit leaves no outer inductance ({inductance:.3g} H)")

    # fit dielectric branches and the outer capacitance to the shunt arm
    f = np.geomspace(channel.fit_low, channel.fit_high, points)
    _, shunt = section_targets(f, channel)
    lower = np.zeros(channel.dielectric_cells + 1)
    corners, values, dielectric_error = _fit_corners(f, shunt, _dielectric_basis, channel.dielectric_cells, lower,
                                                     shunt)
    tau = 1 / (2 * np.pi * corners)
    dielectric = tuple((t / c, c) for c, t in zip(values[1:], tau))

    return LadderFit(channel.r_dc * piece, inductance, skin, values[0], dielectric, skin_error, dielectric_error)


def ladder_series(f, fit):
    s = 2j * np.pi * np.asarray(f, dtype=float)
    z = fit.r_dc + s * fit.inductance
    for r, l in fit.skin:
        z = z + r * s * l / (r + s * l)
    return z


def ladder_shunt(f, fit):
    s = 2j * np.pi * np.asarray(f, dtype=float)
    y = s * fit.capacitance
    for r, c in fit.dielectric:
        y = y + s * c / (1 + s * r * c)
    return y


def delay_line_abcd(f, impedance, delay):
    """Lossless line of the given impedance and delay."""
    theta = 2 * np.pi * np.atleast_1d(np.asarray(f, dtype=float)) * delay
    abcd = np.empty(theta.shape + (2, 2), dtype=complex)
    abcd[..., 0, 0] = np.cos(theta)
    abcd[..., 0, 1] = 1j * impedance * np.sin(theta)
    abcd[..., 1, 0] = 1j * np.sin(theta) / impedance
    abcd[..., 1, 1] = np.cos(theta)
    return abcd


def section_line(fit):
    """Impedance and delay of the lossless line that carries a section's outer L and C."""
    return np.sqrt(fit.inductance / fit.capacitance), np.sqrt(fit.inductance * fit.capacitance)


def ladder_line_abcd(f, fit, sections):
    """Sections of lossless line, series loss arm and shunt loss arm, half the shunt arm at each end.

    The outer L and C of each section are a lossless line instead of lumped elements, so the ladder
    keeps the line's delay exactly and stays accurate well past the cutoff of a lumped LC section.
    """
    f = np.atleast_1d(np.asarray(f, dtype=float))
    s = 2j * np.pi * f
    impedance, delay = section_line(fit)
    loss_z = ladder_series(f, fit) - s * fit.inductance
    loss_y = ladder_shunt(f, fit) - s * fit.capacitance
    half = shunt_abcd(loss_y / 2)
    piece = cascade(delay_line_abcd(f, impedance, delay), series_abcd(loss_z))
    inner = cascade(piece, shunt_abcd(loss_y))
    total = half
    for _ in range(sections - 1):
        total = total @ inner
    return total @ piece @ half


def stub_elements(channel=CHANNEL):
    """Inductance and capacitance of one stub section."""
    piece = channel.stub_delay / channel.stub_sections
    return channel.stub_impedance * piece, piece / channel.stub_impedance


def stub_ladder_abcd(f, channel=CHANNEL):
    """Lossless pi sections of the stub, open at the far end."""
    s = 2j * np.pi * np.atleast_1d(np.asarray(f, dtype=float))
    inductance, capacitance = stub_elements(channel)
    half = shunt_abcd(s * capacitance / 2)
    section = cascade(half, series_abcd(s * inductance), half)
    total = section
    for _ in range(channel.stub_sections - 1):
        total = total @ section
    return total


def ladder_abcd(f, channel=CHANNEL, fit=None):
    """One side of the SPICE ladder, pads excluded."""
    fit = fit or ladder_fit(channel)
    stub = stub_ladder_abcd(f, channel)
    stub_y = stub[..., 1, 0] / stub[..., 0, 0]
    return cascade(ladder_line_abcd(f, fit, channel.sections), shunt_abcd(stub_y))
