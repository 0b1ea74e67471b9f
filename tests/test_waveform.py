"""Waveform reader and sampler tests"""

from pathlib import Path

import numpy as np
import pytest

from ovaleye.waveform import WaveformError, crossings, digital_at, read_wrdata, sample_at, smooth_trace

CASES = Path(__file__).parent / "cases"
PAIRS = CASES / "wrdata_load_pairs.txt"
SINGLE = CASES / "wrdata_load_single.txt"
NAMES = ["v(mid)", "i(vsup)"]


def test_read_pairs_layout():
    data = read_wrdata(PAIRS, NAMES)
    print(f"pairs layout: {data['time'].size} rows")
    assert set(data) == {"time", "v(mid)", "i(vsup)"}
    assert data["time"].size == 70
    assert data["time"][0] == 0.0 and data["time"][-1] == pytest.approx(1e-9)

    # check the 1 kohm load current, negative out of the source
    assert np.allclose(data["i(vsup)"], -1.2e-3)
    assert data["v(mid)"].max() > 1.0 and data["v(mid)"].min() < 0.1


def test_read_single_scale_with_header():
    single = read_wrdata(SINGLE, NAMES, single_scale=True)
    pairs = read_wrdata(PAIRS, NAMES)
    print(f"single-scale layout: {single['time'].size} rows, same run as the pairs file")
    for name in ["time"] + NAMES:
        assert np.array_equal(single[name], pairs[name])


def test_read_rejects_wrong_layout_or_names():
    print("wrong layout, count and names")
    with pytest.raises(WaveformError, match="4 columns, expected 3"):
        read_wrdata(PAIRS, NAMES, single_scale=True)
    with pytest.raises(WaveformError, match="header"):
        read_wrdata(SINGLE, NAMES)
    with pytest.raises(WaveformError, match="4 columns, expected 6"):
        read_wrdata(PAIRS, NAMES + ["v(out)"])
    with pytest.raises(WaveformError, match="header"):
        read_wrdata(SINGLE, list(reversed(NAMES)), single_scale=True)
    with pytest.raises(WaveformError, match="duplicate"):
        read_wrdata(PAIRS, ["v(mid)", "V(mid)"])


def test_read_rejects_garbled_files(tmp_path):
    lines = PAIRS.read_text().splitlines()
    print("garbled, empty and missing files")

    # garble one line in the middle
    garbled = tmp_path / "garbled.txt"
    garbled.write_text("\n".join(lines[:10] + [" 2.0e-10  0.5  2.0e-10  -1.2e-03x"] + lines[10:]) + "\n")
    with pytest.raises(WaveformError, match=r"garbled.txt:11: non-numeric"):
        read_wrdata(garbled, NAMES)

    # drop a column from one line
    short = tmp_path / "short.txt"
    short.write_text("\n".join(lines[:5] + [" ".join(lines[5].split()[:3])] + lines[6:]) + "\n")
    with pytest.raises(WaveformError, match=r"short.txt:6: 3 columns"):
        read_wrdata(short, NAMES)

    # shift the second time column
    rows = [line.split() for line in lines]
    rows[20][2] = "9.9e-10"
    skewed = tmp_path / "skewed.txt"
    skewed.write_text("\n".join(" ".join(row) for row in rows) + "\n")
    with pytest.raises(WaveformError, match="time column"):
        read_wrdata(skewed, NAMES)

    # put time out of order
    backwards = tmp_path / "backwards.txt"
    backwards.write_text("\n".join(lines[:30] + [lines[10]] + lines[30:]) + "\n")
    with pytest.raises(WaveformError, match="backwards"):
        read_wrdata(backwards, NAMES)

    # write a not-a-number value
    rows = [line.split() for line in lines]
    rows[3][1] = "nan"
    invalid = tmp_path / "nan.txt"
    invalid.write_text("\n".join(" ".join(row) for row in rows) + "\n")
    with pytest.raises(WaveformError, match="non-finite"):
        read_wrdata(invalid, NAMES)

    empty = tmp_path / "empty.txt"
    empty.write_text("\n")
    with pytest.raises(WaveformError, match="0 data rows"):
        read_wrdata(empty, NAMES)
    with pytest.raises(WaveformError, match="no such wrdata file"):
        read_wrdata(tmp_path / "absent.txt", NAMES)


def test_crossings_on_triangle():
    t = np.array([0.0, 1.0, 2.0, 3.0, 4.0]) * 1e-9
    v = np.array([0.0, 2.0, 0.0, 2.0, 0.0])
    rise = crossings(t, v, 0.5, "rise")
    fall = crossings(t, v, 0.5, "fall")
    both = crossings(t, v, 0.5, "both")
    print(f"triangle crossings: rise {rise * 1e9} ns, fall {fall * 1e9} ns")
    assert np.allclose(rise, [0.25e-9, 2.25e-9], rtol=0, atol=1e-15)
    assert np.allclose(fall, [1.75e-9, 3.75e-9], rtol=0, atol=1e-15)
    assert np.allclose(both, [0.25e-9, 1.75e-9, 2.25e-9, 3.75e-9], rtol=0, atol=1e-15)
    assert crossings(t, v, 3.0).size == 0
    with pytest.raises(WaveformError, match="edge"):
        crossings(t, v, 0.5, "up")


def test_sample_at_interpolates_inside_only():
    t = np.array([0.0, 1e-9, 3e-9])
    v = np.array([0.0, 1.0, -1.0])
    values = sample_at(t, v, [0.25e-9, 2e-9, 3e-9])
    print(f"samples {values}")
    assert np.allclose(values, [0.25, 0.0, -1.0])
    with pytest.raises(WaveformError, match="outside"):
        sample_at(t, v, [3.1e-9])
    with pytest.raises(WaveformError, match="outside"):
        sample_at(t, v, [-1e-12])
    with pytest.raises(WaveformError, match="equal length"):
        sample_at(t, v[:2], [1e-9])


def test_smooth_trace_reads_between_coarse_points():
    # a 1 GHz sine written at irregular points 30 to 70 ps apart
    rng = np.random.default_rng(4)
    t = np.concatenate([[0.0], np.cumsum(rng.uniform(30e-12, 70e-12, 200))])
    v = np.sin(2 * np.pi * 1e9 * t)
    probes = np.linspace(t[2], t[-3], 997)
    exact = np.sin(2 * np.pi * 1e9 * probes)
    smooth = smooth_trace(t, v)(probes)
    straight = sample_at(t, v, probes)
    print(f"largest error: spline {np.max(np.abs(smooth - exact)):.2e},"
          f" straight lines {np.max(np.abs(straight - exact)):.2e}")
    assert np.max(np.abs(smooth - exact)) < 2e-4
    assert np.max(np.abs(straight - exact)) > 5e-3

    # a repeated time keeps its last value, and the spline still passes through every point
    repeated_t = np.insert(t, 10, t[10])
    repeated_v = np.insert(v, 10, v[10] + 1.0)
    assert smooth_trace(repeated_t, repeated_v)(t[10]) == pytest.approx(v[10], abs=1e-12)

    # times outside, too few points and unequal lengths fail
    with pytest.raises(WaveformError, match="outside"):
        smooth_trace(t, v)([t[-1] + 1e-12])
    with pytest.raises(WaveformError, match="4 distinct"):
        smooth_trace(t[:3], v[:3])
    with pytest.raises(WaveformError, match="equal length"):
        smooth_trace(t, v[:-1])


def test_digital_at_thresholds():
    t = np.arange(6) * 1e-9
    v = np.array([0.05, 0.35, 0.85, 1.15, 0.37, 0.83])
    bits = digital_at(t, v, t[:4], 1.2)
    print(f"logic values {bits}")
    assert list(bits) == [0, 0, 1, 1]

    # reject 31 % and 69 % of vdd
    with pytest.raises(WaveformError, match="undecided"):
        digital_at(t, v, [t[4]], 1.2)
    with pytest.raises(WaveformError, match="undecided"):
        digital_at(t, v, [t[5]], 1.2)

    # reject a sample halfway along an edge
    with pytest.raises(WaveformError, match="1 undecided"):
        digital_at(t, v, [0.5e-9, 1.5e-9], 1.2)
