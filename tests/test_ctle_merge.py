"""Merged CTLE extraction tests"""

import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
CASE = ROOT / "tests" / "cases" / "ctle_fingers.spice"


def progress(text):
    print(f"test_ctle_merge: {text}", flush=True)


@pytest.fixture(scope="module")
def program():
    """The awk program that the Makefile runs on Magic's flat extraction."""
    progress("reading layout/merge_fingers.awk")
    text = (ROOT / "layout" / "merge_fingers.awk").read_text()
    assert "END {" in text
    return text


def merge(program, text):
    return subprocess.run(["awk", program], input=text, capture_output=True, text=True)


def parse(text):
    """Devices by (model, gate, drain and source, w in um), each with its junctions by net; capacitors by net pair."""
    devices, capacitors, others = {}, {}, []
    for line in text.split("\n"):
        words = line.split()
        if not words or line.startswith(("*", ".")):
            continue
        if words[0].startswith("XM"):
            values = dict(word.split("=") for word in words[6:])
            drain, gate, source = words[1:4]
            devices[(words[5], gate, frozenset((drain, source)), float(values["w"].rstrip("u")))] = {
                "m": int(values["m"]),
                drain: (float(values["ad"]), float(values["pd"])), source: (float(values["as"]), float(values["ps"]))}
        elif words[0].startswith("Cw"):
            capacitors[(words[1], words[2])] = words[3]
        else:
            others.append(words)
    return devices, capacitors, others


def test_fingers_merged_with_their_junctions(program):
    progress("merging the case's fingers")
    done = merge(program, CASE.read_text())
    assert done.returncode == 0, done.stderr
    lines = done.stdout.split("\n")
    assert lines[1] == ".subckt ctle inp inn outp outn ibias cal calb vdd vss"
    devices, _, _ = parse(done.stdout)

    # Three input fingers, one with its drain and source swapped, become one of m=3
    pair = devices[("sg13_lv_nmos", "inp", frozenset(("outn", "tailp")), 5)]
    assert pair["m"] == 3
    assert pair["tailp"][0] * 3 == pytest.approx(3 * 0.95e-12)
    assert pair["outn"][0] * 3 == pytest.approx((0.95 + 1.7 + 0.95) * 1e-12)
    assert pair["outn"][1] * 3 == pytest.approx((5.38 + 10.68 + 5.38) * 1e-6)

    # The other half gets its own tail name, and unequal widths stay apart
    assert devices[("sg13_lv_nmos", "inn", frozenset(("outp", "tailn")), 5)]["m"] == 1
    tails = [key for key in devices if key[1] == "ibias"]
    assert sorted(key[3] for key in tails) == [4, 8]
    assert all(key[2] == {"tailp", "vss"} for key in tails)
    assert devices[("sg13_lv_pmos", "calb", frozenset(("outn", "outp")), 5)]["m"] == 1
    assert devices[("sg13_lv_nmos", "cal", frozenset(("outn", "outp")), 2)]["m"] == 1


def test_dummies_dropped_and_wires_kept(program):
    progress("checking dummies, capacitors and floating metal")
    devices, capacitors, others = parse(merge(program, CASE.read_text()).stdout)
    assert len(devices) == 6
    assert set(capacitors) == {("outn", "tailp"), ("a_9_9_", "outp")}
    assert float(capacitors[("outn", "tailp")]) == pytest.approx(33.2676e-15)
    assert float(capacitors[("a_9_9_", "outp")]) == pytest.approx(0.31503e-15)
    assert ["Rfloat_a_9_9_", "a_9_9_", "0", "1e15"] in others
    assert ["X8", "tailp", "tailn", "cap_cmim", "l=20u", "w=20u"] in others
    assert ["X9", "vdd", "outp", "vss", "rppd", "l=2.3u", "w=4u"] in others


@pytest.mark.parametrize("text", ["", "* nothing\n.subckt ctle_flat\n.ends\n",
                                  CASE.read_text().replace("X9 vdd outp vss rppd", "Q9 vdd outp vss npn13g2"),
                                  CASE.read_text().replace("31.7676f", "31.7676q")])
def test_garbled_extraction_fails(program, text):
    progress("feeding a garbled extraction")
    assert merge(program, text).returncode != 0


@pytest.mark.parametrize("old, new, reason", [
    ("X3 outp inn a_3_4#", "X3 outn inn a_3_4#", "has no terminal on outp"),
    ("X1 outn inp a_1_2#", "X1 outp inp a_1_2#", "has no terminal on outn"),
    ("X2 a_1_2# inp outn", "X2 outp inp outn", "joins outn to port outp"),
    ("X3 outp inn a_3_4#", "X3 outp inn a_1_2#", "is both tailp and tailn"),
    ("X10 outn cal outp", "X10 outn outp outp", "port cal has no device"),
])
def test_wrong_pair_terminal_or_lost_port_fails(program, old, new, reason):
    progress(f"planting '{new}' in the case")
    text = CASE.read_text()
    assert old in text
    done = merge(program, text.replace(old, new))
    assert done.returncode != 0
    assert reason in done.stderr
