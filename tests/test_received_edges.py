"""Margins of the input pair and tails on received edges"""

import math
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))

import received_edges  # noqa: E402

HEADER = "time ctle_out pairp_margin pairn_margin tailp_margin tailn_margin\n"


def progress(text):
    print(f"test_received_edges: {text}", flush=True)


def write_margins(path, pair_dip, tail_dip, header=HEADER):
    """A run of 101 points with one dip of the pair at 2 ns and one of the tails at 3 ns.
    pair_dip and tail_dip are (column, value in V)."""
    time = np.linspace(0, 10e-9, 101)
    columns = {"ctle_out": 0.1 * np.sin(time * 1e9), "pairp_margin": np.full(time.size, 0.2),
               "pairn_margin": np.full(time.size, 0.15), "tailp_margin": np.full(time.size, 0.04),
               "tailn_margin": np.full(time.size, 0.05)}
    columns[pair_dip[0]][20] = pair_dip[1]
    columns[tail_dip[0]][30] = tail_dip[1]
    table = np.column_stack([time, *(columns[name] for name in received_edges.COLUMNS)])
    with open(path, "w") as stream:
        stream.write(header)
        np.savetxt(stream, table, fmt="%.10e")
    return path


@pytest.mark.parametrize("pair, tail", [(("pairn_margin", -0.012), ("tailp_margin", 0.005)),
                                        (("pairp_margin", -0.012), ("tailn_margin", 0.005))])
def test_least_margins_known_answer(tmp_path, pair, tail):
    progress(f"dips on {pair[0]} and {tail[0]}")
    found = received_edges.least_margins(write_margins(tmp_path / "margins.txt", pair, tail))
    value, device, time = found["pair"]
    assert value == pytest.approx(-0.012, abs=1e-9)
    assert device == pair[0].removesuffix("_margin")
    assert time == pytest.approx(2e-9, rel=1e-6)
    value, device, time = found["tail"]
    assert value == pytest.approx(0.005, abs=1e-9)
    assert device == tail[0].removesuffix("_margin")
    assert time == pytest.approx(3e-9, rel=1e-6)


@pytest.mark.parametrize("low, high", [("pairp_margin", "pairn_margin"), ("pairn_margin", "pairp_margin")])
def test_least_of_unequal_devices_in_both_orders(tmp_path, low, high):
    progress(f"{low} lower than {high}")
    path = write_margins(tmp_path / "margins.txt", (low, 0.03), ("tailp_margin", 0.02))
    found = received_edges.least_margins(path)
    assert found["pair"][0] == pytest.approx(0.03)
    assert found["pair"][1] == low.removesuffix("_margin")
    assert found["tail"][0] == pytest.approx(0.02)


def test_missing_file_fails(tmp_path):
    progress("no margins file")
    with pytest.raises(received_edges.Failure, match="no such wrdata file"):
        received_edges.least_margins(tmp_path / "margins.txt")


@pytest.mark.parametrize("garble", ["swapped header", "short row", "text row", "nan", "one row"])
def test_garbled_file_fails(tmp_path, garble):
    progress(f"margins file with a {garble}")
    header = HEADER.replace("pairp_margin pairn_margin", "pairn_margin pairp_margin") if garble == "swapped header" else HEADER
    path = write_margins(tmp_path / "margins.txt", ("pairp_margin", 0.01), ("tailp_margin", 0.01), header)
    lines = path.read_text().split("\n")
    if garble == "short row":
        lines[40] = " ".join(lines[40].split()[:-1])
    elif garble == "text row":
        lines[40] = lines[40].replace("e-01", "e-0l", 1)
    elif garble == "nan":
        lines[40] = " ".join([*lines[40].split()[:-1], "nan"])
    elif garble == "one row":
        lines = lines[:2]
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(received_edges.Failure):
        received_edges.least_margins(path)


def test_judge_passes_margins_at_or_above_zero():
    progress("every margin at or above 0")
    results = {"a": {"pair": (0.0, "pairp", 1e-9), "tail": (0.03, "tailn", 2e-9)},
               "b": {"pair": (0.1, "pairn", 1e-9), "tail": (0.0, "tailp", 2e-9)}}
    assert received_edges.judge(results, ["a", "b"]) == []


@pytest.mark.parametrize("group", ["pair", "tail"])
def test_judge_fails_a_negative_margin(group):
    progress(f"{group} margin at -1 mV")
    results = {"a": {"pair": (0.05, "pairp", 1e-9), "tail": (0.03, "tailn", 2e-9)}}
    results["a"][group] = (-0.001, "pairp", 1e-9)
    assert received_edges.judge(results, ["a"]) == [f"a: {group} margin -1.0 mV"]


def test_judge_fails_missing_failed_and_unreadable_runs():
    progress("a missing run, a failed run and a nan margin")
    results = {"failed": "ngspice failed", "nan": {"pair": (math.nan, "pairp", 0.0), "tail": (0.01, "tailp", 0.0)}}
    failures = received_edges.judge(results, ["missing", "failed", "nan"])
    assert "missing: no result" in failures
    assert "failed: ngspice failed" in failures
    assert "nan: pair margin nan mV" in failures
    assert len(failures) == 3


def test_deck_sits_at_the_common_mode():
    progress("deck at 0.875 V")
    deck = received_edges.deck(0.875)
    assert "vcommon vcm 0 0.875" in deck
    first = [line for line in deck.split("\n") if line.startswith(("vtx_p", "vtx_n"))]
    assert len(first) == 2
    assert all(line.split("pwl(")[1].split()[1] == "0.875" for line in first)
    for device in received_edges.DEVICES.values():
        assert f"@n.{device}.nsg13_lv_nmos[vsat]" in deck
    assert "\ntran 5p " in deck
    assert "xload eq_p eq_n ref ref slicer_clk load_q load_qb vdd vss slicer m=6" in deck


def test_default_supplies_unchanged():
    progress("front-end supplies at 1.0 V")
    assert "vcommon vcm 0 1.0\n" in received_edges.lane.SUPPLIES


def test_cells_take_the_extracted_ctle(tmp_path, monkeypatch):
    progress("CTLE schematic swapped for its extraction")
    extracted = tmp_path / "ctle_merged.spice"
    extracted.write_text(".subckt ctle inp inn\nXM_extracted inp inn sg13_lv_nmos\n.ends\n")
    schematics = ".subckt pad_esd a\nR1 a 0 1\n.ends\n.subckt ctle inp inn\nXM1 inp inn sg13_lv_nmos\n.ends\n"
    monkeypatch.setattr(received_edges, "EXTRACTED", extracted)
    monkeypatch.setattr(received_edges.crossed, "cells", lambda folder: schematics)
    text = received_edges.cells(tmp_path).read_text()
    assert "XM_extracted" in text and "XM1" not in text and "pad_esd" in text
    assert text.count(".subckt ctle ") == 1

    monkeypatch.setattr(received_edges.crossed, "cells", lambda folder: ".subckt pad_esd a\n.ends\n")
    with pytest.raises(received_edges.Failure, match="0 ctle subcircuits"):
        received_edges.cells(tmp_path)
    extracted.unlink()
    with pytest.raises(received_edges.Failure, match="make layout"):
        received_edges.cells(tmp_path)
