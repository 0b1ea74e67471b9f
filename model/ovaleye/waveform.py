"""Transient waveform access"""

from pathlib import Path

import numpy as np
from scipy.interpolate import CubicSpline


class WaveformError(ValueError):
    pass


def _same_name(found, wanted):
    return "".join(found.split()).lower() == "".join(wanted.split()).lower()


def read_wrdata(path, names, single_scale=False):
    """Read an ngspice wrdata file into {'time': t, name: values}.

    Without wr_singlescale every vector comes as its own (time, value) column pair,
    with it one time column is followed by the vectors. A header line written by
    wr_vecnames is accepted only if it names exactly the vectors asked for.
    """
    path = Path(path)
    names = list(names)
    if not names:
        raise WaveformError("read_wrdata needs at least one vector name")
    if len(set(n.lower() for n in names)) != len(names):
        raise WaveformError(f"duplicate vector names {names}")
    if not path.is_file():
        raise WaveformError(f"{path}: no such wrdata file")

    if single_scale:
        expected_header = ["time"] + names
    else:
        expected_header = [item for name in names for item in ("time", name)]
    columns = len(expected_header)

    # parse every line, keeping its number for the error text
    rows = []
    header_seen = False
    with open(path) as stream:
        for number, line in enumerate(stream, start=1):
            fields = line.split()
            if not fields:
                continue
            try:
                values = [float(field) for field in fields]
            except ValueError:
                if rows or header_seen:
                    raise WaveformError(f"{path}:{number}: non-numeric line {line.strip()[:60]!r}")
                if len(fields) != columns or not all(map(_same_name, fields, expected_header)):
                    raise WaveformError(
                        f"{path}:{number}: header {fields} does not match the expected columns {expected_header}")
                header_seen = True
                continue
            if len(values) != columns:
                layout = "single time column" if single_scale else "time/value pairs"
                raise WaveformError(
                    f"{path}:{number}: {len(values)} columns, expected {columns} for {len(names)} vectors "
                    f"as {layout}")
            if not all(np.isfinite(values)):
                raise WaveformError(f"{path}:{number}: non-finite value in {line.strip()[:60]!r}")
            rows.append(values)

    if len(rows) < 2:
        raise WaveformError(f"{path}: {len(rows)} data rows, a transient needs at least 2")
    table = np.array(rows)

    # split into time and vectors
    time = table[:, 0]
    if single_scale:
        vectors = {name: table[:, 1 + k] for k, name in enumerate(names)}
    else:
        for k in range(1, len(names)):
            if not np.array_equal(table[:, 2 * k], time):
                raise WaveformError(f"{path}: time column of {names[k]!r} differs from the first one")
        vectors = {name: table[:, 2 * k + 1] for k, name in enumerate(names)}
    if np.any(np.diff(time) < 0):
        first = int(np.argmax(np.diff(time) < 0))
        raise WaveformError(f"{path}: time goes backwards after {time[first]:.6e} s")

    result = {"time": time}
    result.update(vectors)
    return result


def _check_trace(t, v):
    t = np.asarray(t, dtype=float)
    v = np.asarray(v, dtype=float)
    if t.ndim != 1 or t.shape != v.shape:
        raise WaveformError(f"time and value must be 1-D of equal length, got {t.shape} and {v.shape}")
    if t.size < 2:
        raise WaveformError("a waveform needs at least 2 points")
    if np.any(np.diff(t) < 0):
        raise WaveformError("time must not decrease")
    return t, v


def crossings(t, v, level, edge="both"):
    """Times at which v crosses level, linearly interpolated between points.

    A point exactly at the level counts as above it, so a waveform that touches
    the level from below and returns gives no crossing.
    """
    if edge not in ("rise", "fall", "both"):
        raise WaveformError(f"edge must be 'rise', 'fall' or 'both', got {edge!r}")
    t, v = _check_trace(t, v)

    above = v >= level
    rising = ~above[:-1] & above[1:]
    falling = above[:-1] & ~above[1:]
    if edge == "rise":
        index = np.nonzero(rising)[0]
    elif edge == "fall":
        index = np.nonzero(falling)[0]
    else:
        index = np.nonzero(rising | falling)[0]

    # interpolate inside each bracketing interval
    fraction = (level - v[index]) / (v[index + 1] - v[index])
    return t[index] + fraction * (t[index + 1] - t[index])


def _inside(t, times):
    times = np.asarray(times, dtype=float)
    if times.size == 0:
        raise WaveformError("no sampling times given")
    if np.any(times < t[0]) or np.any(times > t[-1]):
        raise WaveformError(
            f"sampling times {times.min():.6e} to {times.max():.6e} s reach outside the trace "
            f"{t[0]:.6e} to {t[-1]:.6e} s")
    return times


def sample_at(t, v, times):
    """Linearly interpolated values of v at times, which must lie inside the trace."""
    t, v = _check_trace(t, v)
    return np.interp(_inside(t, times), t, v)


def smooth_trace(t, v):
    """Cubic spline through the points of a trace, as a function of times inside the trace.

    A level or crossing read from it moves far less with where the simulator placed its points
    than one read from straight lines between them. A repeated time keeps its last value.
    """
    t, v = _check_trace(t, v)
    keep = np.append(np.diff(t) > 0, True)
    if np.count_nonzero(keep) < 4:
        raise WaveformError("a cubic spline needs at least 4 distinct times")
    spline = CubicSpline(t[keep], v[keep])

    def at(times):
        return spline(_inside(t, times))

    return at


def digital_at(t, v, times, vdd):
    """Logic value (0 or 1) of a CMOS node at times.

    Low is at most 30 % and high at least 70 % of vdd. Any sample in between
    raises, because an undecided bit must not be read as either value.
    """
    if not vdd > 0:
        raise WaveformError(f"vdd must be positive, got {vdd}")
    times = np.asarray(times, dtype=float)
    values = sample_at(t, v, times)
    low = values <= 0.3 * vdd
    high = values >= 0.7 * vdd
    undecided = ~(low | high)
    if np.any(undecided):
        first = int(np.argmax(undecided.ravel()))
        raise WaveformError(
            f"{int(undecided.sum())} undecided logic samples, first {values.ravel()[first]:.4f} V "
            f"at {times.ravel()[first]:.6e} s (vdd {vdd} V)")
    return high.astype(int)
