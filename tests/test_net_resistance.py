"""Net resistance tests"""

import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "layout"))

import joins  # noqa: E402
import net_resistance  # noqa: E402


def test_maxima_at_125_c():
    sheet, cut = net_resistance.maxima(125)
    assert sheet["metal3"] == pytest.approx(0.103 * (1 + 3500e-6 * 98))
    assert sheet["metal1"] == pytest.approx(0.135 * (1 + 3400e-6 * 98))
    assert cut["via3"] == pytest.approx(20 * (1 + 3700e-6 * 98))
    sheet, cut = net_resistance.maxima(27)
    assert sheet["metal2"] == 0.103 and cut["topvia1"] == 4.0


def test_strap_reduces_to_its_squares():
    # 10 um of 1 um metal3 between pads 0.2 um long at its ends: 9.7 squares between the pads' inner cells
    net = {"metals": {"metal3": [[0, 0, 10, 1]]}, "cuts": {}, "labels": []}
    groups = {"end": [("metal3", (0, 0, 0.2, 1))], "port": [("metal3", (9.8, 0, 10, 1))]}
    sheet, cut = net_resistance.maxima(27)
    tags, reduced = net_resistance.reduce(net, groups, sheet, cut)
    ((a, b, ohm),) = net_resistance.mesh(tags, reduced)
    assert {a, b} == {"end", "port"}
    assert ohm == pytest.approx(0.103 * 9.7, rel=0.01)


def test_device_terminals_by_kind():
    _, mos = net_resistance.device_terminals("XM1 outn inp tailp vss sg13_lv_nmos w=5u l=0.13u m=20")
    assert mos == {0: ("outn", "inp_tailp"), 2: ("tailp", "inp_outn")}
    _, res = net_resistance.device_terminals("X23 vdd outp vss rppd l=2.3u w=4u")
    assert res == {0: ("vdd", "resistor_outp"), 1: ("outp", "resistor_vdd")}
    with pytest.raises(joins.JoinError, match="unknown device model"):
        net_resistance.device_terminals("X9 a b npn13g2 le=1u")


def strap_geometry(label_b=True):
    """Two metal1 straps 6 um long, joined by a poly resistor's contacts at their inner ends."""
    def net(name, x1, x2, label):
        return {"name": name if label else None, "metals": {"metal1": [[x1, 0, x2, 1.2]]}, "cuts": {},
                "labels": [["metal1", x1 + 0.05 if x1 < 0 else x2 - 0.05, 0.6]] if label else []}
    ends = [{"net": "1", "cuts": [[-0.2, 0, 0, 1.2]], "layer": "metal1"},
            {"net": "2", "cuts": [[2, 0, 2.2, 1.2]], "layer": "metal1"}]
    return {"nets": {"1": net("a", -6, 0, True), "2": net("b", 2, 8, label_b)},
            "devices": [{"kind": "resistor", "gate": None, "ends": ends}]}


MERGED = ".subckt t a b\nX1 a b vss rppd l=2u w=1.2u\n.ends t\n"


def test_annotate_moves_each_terminal_onto_its_strap():
    text, added = net_resistance.annotate(MERGED, strap_geometry(), {}, 125)
    assert "X1 a_resistor_b b_resistor_a vss rppd l=2u w=1.2u" in text
    assert [(net, a, b) for net, a, b, _ in added] == [("a", "resistor_b", "port"), ("b", "resistor_a", "port")]

    # About 5.8 squares of metal1 at its 125 C maximum, and the point label's spreading
    squares = 0.135 * (1 + 3400e-6 * 98) * 5.8 / 1.2
    for _, _, _, ohm in added:
        assert squares < ohm < 1.3 * squares
    assert text.index("Rwire_a_resistor_b_port") < text.index(".ends t")


@pytest.mark.parametrize("case, words", [("no label", "net b has no label and no anchor"),
                                         ("no terminal", "no drawn terminal for inp_b"),
                                         ("not drawn", "net c of the netlist is not in the drawing")])
def test_annotate_refuses_what_it_cannot_place(case, words):
    geometry = strap_geometry()
    rules = {}
    merged = MERGED
    if case == "no label":
        # Name net b only through the finger that it feeds
        geometry["nets"]["2"].update(name=None, labels=[])
        geometry["devices"].append({"kind": "finger", "gate": "g", "ends": geometry["devices"][0]["ends"][::-1]})
        rules = {"names": {"g": "b"}}
    if case == "no terminal":
        merged = MERGED.replace(".ends", "XM2 a inp b vss sg13_lv_nmos w=1u l=0.13u\n.ends")
    if case == "not drawn":
        merged = MERGED.replace(".ends", "X3 b c vss rppd l=2u w=1u\n.ends")
    with pytest.raises(joins.JoinError, match=words):
        net_resistance.annotate(merged, geometry, rules, 27)
