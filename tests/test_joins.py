"""Join finder tests"""

import json
import math
import os
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
PYTHON = os.environ.get("PYTHON_EXE", "")
sys.path.insert(0, str(ROOT / "layout"))

import joins  # noqa: E402

# Small layouts drawn in the KLayout Python: a poly resistor from net a to net b through one or
# four via1 cuts on the a side, a resistor from c to f that carries nothing, a loose net e with
# one cut and no device, and one MOS finger from d to s under gate g
DRAW = r'''
import json, sys
import klayout.db as db
layout = db.Layout()
layout.dbu = 0.001
top = layout.create_cell("t")
spec = json.loads(sys.argv[2])
for layer, datatype, x1, y1, x2, y2 in spec["boxes"]:
    top.shapes(layout.layer(layer, datatype)).insert(db.DBox(x1, y1, x2, y2))
for layer, x, y, text in spec["labels"]:
    top.shapes(layout.layer(layer, 25)).insert(db.DText(text, x, y))
layout.write(sys.argv[1])
'''

METAL1, VIA1, METAL2, CONT, POLY, POLYRES, ACTIV = (8, 0), (19, 0), (10, 0), (6, 0), (5, 0), (128, 0), (1, 0)


def box(layer, x1, y1, x2, y2):
    return [layer[0], layer[1], x1, y1, x2, y2]


def via_row(x, y, count):
    return [box(VIA1, x + 0.41 * k, y, x + 0.41 * k + 0.19, y + 0.19) for k in range(count)]


def contacts(x, y, count):
    return [box(CONT, x, y + 0.3 * k, x + 0.16, y + 0.3 * k + 0.16) for k in range(count)]


def resistor(y, left, right, cuts_left, label=True):
    """A poly resistor at height y whose heads run out on metal1 to metal2 pads at x = -6 and 9."""
    shapes = [box(POLYRES, 0, y, 2, y + 1.2), box(POLY, -1, y, 0, y + 1.2), box(POLY, 2, y, 3, y + 1.2)]
    shapes += contacts(-0.6, y + 0.1, 4) + contacts(2.44, y + 0.1, 4)
    shapes += [box(METAL1, -6, y, 0, y + 1.2), box(METAL1, 2, y, 9, y + 1.2)]
    shapes += [box(METAL2, -6.2, y, -3.5, y + 1.2), box(METAL2, 6.5, y, 9.2, y + 1.2)]
    shapes += via_row(-6, y + 0.5, cuts_left) + via_row(7.5, y + 0.5, 4)
    labels = [(METAL2[0], -6.1, y + 0.6, left), (METAL2[0], 9.1, y + 0.6, right)] if label else []
    return shapes, labels


def finger(y):
    shapes = [box(ACTIV, 0, y, 2, y + 1), box(POLY, 0.9, y - 0.5, 1.1, y + 1.5), box(POLY, 0.8, y + 1.5, 1.2, y + 1.9)]
    shapes += [box(CONT, 0.3, y + 0.4, 0.46, y + 0.56), box(CONT, 1.54, y + 0.4, 1.7, y + 0.56),
               box(CONT, 0.92, y + 1.62, 1.08, y + 1.78)]
    shapes += [box(METAL1, 0.1, y, 0.6, y + 1), box(METAL1, 1.4, y, 1.9, y + 1), box(METAL1, 0.7, y + 1.55, 1.3, y + 1.85)]
    labels = [(METAL1[0], 0.35, y + 0.8, "d"), (METAL1[0], 1.65, y + 0.8, "s"), (METAL1[0], 1.0, y + 1.7, "g")]
    return shapes, labels


def draw(folder, name, parts):
    shapes = [shape for part in parts for shape in part[0]]
    labels = [label for part in parts for label in part[1]]
    path = folder / f"{name}.gds"
    done = subprocess.run([PYTHON, "-c", DRAW, str(path), json.dumps({"boxes": shapes, "labels": labels})],
                          capture_output=True, text=True, timeout=60)
    assert done.returncode == 0, done.stderr
    return path


def read_nets(gds, folder):
    out = folder / f"{gds.stem}.json"
    done = subprocess.run([PYTHON, str(ROOT / "layout/current_density.py"), str(gds), "--nets", str(out)],
                          capture_output=True, text=True, timeout=60)
    return done, (json.loads(out.read_text()) if done.returncode == 0 else None)


RULES = {"devices": {("resistor", "a", "b"): ("r", "step"), ("resistor", "c", "f"): (None, None),
                     ("g", "d", "s"): ("i", None)}}


def progress(text):
    print(f"test_joins: {text}", flush=True)


@pytest.fixture(scope="module")
def layouts(tmp_path_factory):
    assert PYTHON, "PYTHON_EXE is not set"
    folder = tmp_path_factory.mktemp("joins")
    progress(f"drawing the known layouts in {folder}")
    loose = ([box(METAL1, 0, 10, 3, 11), box(METAL2, 2, 10, 5, 11)] + via_row(2.3, 10.4, 1), [(METAL2[0], 4.5, 10.5, "e")])
    found = {}
    for name, cuts in (("one_cut", 1), ("four_cuts", 4)):
        gds = draw(folder, name, [resistor(0, "a", "b", cuts), resistor(4, "c", "f", 1), loose, finger(14)])
        done, geometry = read_nets(gds, folder)
        assert done.returncode == 0, done.stderr
        found[name] = geometry
    return found


def joins_of(geometry, currents, required=()):
    return joins.check(geometry, RULES, currents, required)


def on(found, net, layer):
    return [join for join in found if join.net == net and join.layer == layer]


def test_one_cut_join_fails(layouts):
    # 0.3 mA through one via1 cut that may carry 0.4 mA at 105 C, so 0.2 mA at 125 C
    found = joins_of(layouts["one_cut"], {"r": 0.3, "step": 0.0, "i": 0.1})
    (join,) = on(found, "a", "via1")
    assert join.cuts == 1
    assert join.current == pytest.approx(0.3, rel=1e-6)
    assert join.ratio == pytest.approx(1.5, rel=1e-6)
    assert found[0] is join


def test_four_cut_join_passes(layouts):
    found = joins_of(layouts["four_cuts"], {"r": 0.3, "step": 0.0, "i": 0.1})
    (join,) = on(found, "a", "via1")
    assert join.cuts == 4
    assert join.ratio == pytest.approx(0.375, rel=1e-6)
    assert max(join.ratio for join in found) < 1


def test_contacts_carry_their_end(layouts):
    # Four contacts a head at 0.15 mA each, and one contact a finger end
    found = joins_of(layouts["four_cuts"], {"r": 0.3, "step": 0.0, "i": 0.1})
    heads = on(found, "a", "cont") + on(found, "b", "cont")
    assert [(join.cuts, round(join.ratio, 6)) for join in heads] == [(4, 0.5), (4, 0.5)]
    ends = on(found, "d", "cont") + on(found, "s", "cont")
    assert [(join.cuts, round(join.current, 6)) for join in ends] == [(1, 0.1), (1, 0.1)]


def test_step_is_taken_when_larger(layouts):
    # The larger of balance and step, never their sum
    found = joins_of(layouts["one_cut"], {"r": 0.3, "step": 0.5, "i": 0.1})
    assert on(found, "a", "via1")[0].current == pytest.approx(0.5, rel=1e-6)
    found = joins_of(layouts["one_cut"], {"r": 0.5, "step": 0.3, "i": 0.1})
    assert on(found, "a", "via1")[0].current == pytest.approx(0.5, rel=1e-6)


def test_nets_without_current_ignored(layouts):
    found = joins_of(layouts["one_cut"], {"r": 0.3, "step": 0.0, "i": 0.1})
    assert {join.net for join in found} == {"a", "b", "d", "s"}
    assert not on(found, "c", "via1") and not on(found, "e", "via1")


def test_worst_in_both_orders():
    low = joins.Join("x", "via1", 4, (0, 0, 1, 1), 0.3)
    high = joins.Join("y", "via1", 1, (0, 0, 1, 1), 0.3)
    assert joins.report([low, high]) is high
    assert joins.report([high, low]) is high


def test_loop_shares_its_current(tmp_path, monkeypatch):
    # Two via1 rows 3.5 um apart between the same metal1 and metal2 pads: each is its own join,
    # at typical resistance the wider row carries more and together they carry the whole 0.3 mA
    shapes, labels = resistor(0, "a", "b", 1)
    shapes += [box(METAL2, -6.2, 0, -0.7, 1.2)] + via_row(-2.5, 0.5, 4)
    gds = draw(tmp_path, "loop", [(shapes, labels)])
    done, geometry = read_nets(gds, tmp_path)
    assert done.returncode == 0, done.stderr
    spread = sorted(on(joins_of(geometry, {"r": 0.3, "step": 0.0}), "a", "via1"), key=lambda join: join.cuts)
    monkeypatch.setattr(joins, "resistance_sets", lambda net: [(joins.SHEET_OHM, joins.CUT_OHM)])
    found = sorted(on(joins_of(geometry, {"r": 0.3, "step": 0.0}), "a", "via1"), key=lambda join: join.cuts)
    assert [join.cuts for join in found] == [1, 4]
    assert found[0].current + found[1].current == pytest.approx(0.3, rel=1e-6)
    assert found[1].current > 2 * found[0].current

    # Over the resistance spread no row takes less than its typical share or more than the loop,
    # and the single cut takes clearly more
    for typical, bound in zip(found, spread):
        assert typical.current - 1e-9 <= bound.current <= 0.3 + 1e-9
    assert spread[0].current > 1.05 * found[0].current


# Metal pieces

def necked(length):
    """Resistor a to b whose metal1 lead on the a side narrows to 0.4 um for the given length."""
    shapes, labels = resistor(0, "a", "b", 4)
    shapes = [shape for shape in shapes if shape != box(METAL1, -6, 0, 0, 1.2)]
    shapes += [box(METAL1, -6, 0, -3, 1.2), box(METAL1, -3, 0, -3 + length, 0.4), box(METAL1, -3 + length, 0, 0, 1.2)]
    return shapes, labels


@pytest.fixture(scope="module")
def pieces(tmp_path_factory):
    assert PYTHON, "PYTHON_EXE is not set"
    folder = tmp_path_factory.mktemp("pieces")
    progress(f"drawing the necked leads in {folder}")
    found = {}
    for name, length in (("long_neck", 1.0), ("short_neck", 0.06)):
        done, found[name] = read_nets(draw(folder, name, [necked(length), resistor(4, "c", "f", 1)]), folder)
        assert done.returncode == 0, done.stderr
    return found


def wires_of(geometry, currents):
    return joins.check_all(geometry, RULES, currents)[1]


def wire_on(wires, net, layer):
    found = [wire for wire in wires if wire.net == net and wire.layer == layer]
    assert found, f"no {layer} piece on {net}"
    return max(found, key=lambda wire: wire.ratio)


@pytest.mark.parametrize("name", ["long_neck", "short_neck"])
def test_neck_fails(pieces, name):
    # 0.3 mA through 0.4 um of metal1, which may carry 0.4 mA at 105 C, so 0.2 mA at 125 C
    wire = wire_on(wires_of(pieces[name], {"r": 0.3, "step": 0.0}), "a", "metal1")
    assert wire.width == pytest.approx(0.4, abs=1e-6)
    assert wire.current == pytest.approx(0.3, rel=1e-3)
    assert wire.ratio == pytest.approx(1.5, rel=1e-3)
    assert -3.0 <= wire.box[0] <= -3.0 + (1.0 if name == "long_neck" else 0.06) + 0.1


def test_wide_wire_passes(layouts):
    # The same 0.3 mA through the undamaged 1.2 um lead, which may carry 0.6 mA at 125 C
    wires = wires_of(layouts["four_cuts"], {"r": 0.3, "step": 0.0, "i": 0.1})
    wire = wire_on(wires, "a", "metal1")
    assert wire.width == pytest.approx(1.2, abs=1e-6)
    assert wire.current == pytest.approx(0.3, rel=1e-3)
    assert wire.ratio == pytest.approx(0.5, rel=1e-3)
    assert wire_on(wires, "a", "metal2").ratio < 1


def test_step_is_taken_for_wires(layouts):
    for balanced, step in ((0.3, 0.5), (0.5, 0.3)):
        wires = wires_of(layouts["four_cuts"], {"r": balanced, "step": step, "i": 0.1})
        assert wire_on(wires, "a", "metal1").current == pytest.approx(0.5, rel=1e-3)


def test_wires_without_current_ignored(pieces, layouts):
    for geometry in (pieces["long_neck"], layouts["one_cut"]):
        wires = wires_of(geometry, {"r": 0.3, "step": 0.0, "i": 0.1})
        assert {"a", "b"} <= {wire.net for wire in wires}
        assert not {"c", "f", "e"} & {wire.net for wire in wires}


def test_worst_wire_in_both_orders():
    wide = joins.Wire("x", "metal2", 2.0, (0, 0, 0, 2), 0.5)
    thin = joins.Wire("y", "metal2", 0.25, (0, 0, 0, 0.25), 0.25)
    assert joins.report_wires([wide, thin]) is thin
    assert joins.report_wires([thin, wide]) is thin


def test_wire_limits():
    assert joins.Wire("x", "metal2", 0.19, (0, 0, 0, 0), 0.01).ratio == math.inf
    assert joins.Wire("x", "metal2", 0.25, (0, 0, 0, 0), 0.15).ratio == pytest.approx(0.5)
    assert joins.Wire("x", "metal3", 1.0, (0, 0, 0, 0), 0.5).ratio == pytest.approx(0.5)
    assert joins.Wire("x", "topmetal1", 1.0, (0, 0, 0, 0), 3.75).ratio == pytest.approx(0.5)
    assert joins.Wire("x", "metal1", 0.16, (0, 0, 0, 0), 0.0).ratio == 0


def test_missing_net_fails_the_wire_check(pieces):
    with pytest.raises(joins.JoinError, match="net z is not found"):
        joins.check_all(pieces["long_neck"], RULES, {"r": 0.3, "step": 0.0}, ("a", "z"))
    with pytest.raises(joins.JoinError, match="no metal piece"):
        joins.report_wires([])


@pytest.mark.parametrize("case, words", [("required", "net z is not found"), ("rule", "no rule for resistor"),
                                         ("current", "no current r")])
def test_bad_input_fails(layouts, case, words):
    geometry = layouts["one_cut"]
    currents = {"r": 0.3, "step": 0.0, "i": 0.1}
    rules = RULES
    required = ("a",)
    if case == "required":
        required = ("a", "z")
    if case == "rule":
        rules = {"devices": {key: value for key, value in RULES["devices"].items() if key[0] != "resistor"}}
    if case == "current":
        currents = {"step": 0.0, "i": 0.1}
    with pytest.raises(joins.JoinError, match=words):
        joins.check(geometry, rules, currents, required)


def test_missing_layout_fails(tmp_path):
    done, _ = read_nets(tmp_path / "none.gds", tmp_path)
    assert done.returncode != 0


def test_garbled_geometry_fails(tmp_path):
    (tmp_path / "nets.json").write_text('{"nets": {"1": ')
    (tmp_path / "rules.json").write_text('{"devices": {}}')
    (tmp_path / "currents.txt").write_text("r 0.3\n")
    done = subprocess.run([sys.executable, str(ROOT / "layout/joins.py"), str(tmp_path / "nets.json"),
                           str(tmp_path / "rules.json"), str(tmp_path / "currents.txt")],
                          capture_output=True, text=True, timeout=60)
    assert done.returncode != 0
    assert "join_worst_ratio" not in done.stdout


def test_shares_scale_with_current(pieces):
    # The neck's current and ratio follow the terminal current: 0.3 mA gives 1.5, 0.6 mA gives 3.0
    low = wire_on(wires_of(pieces["long_neck"], {"r": 0.3, "step": 0.0}), "a", "metal1")
    high = wire_on(wires_of(pieces["long_neck"], {"r": 0.6, "step": 0.0}), "a", "metal1")
    assert low.current == pytest.approx(0.3, rel=1e-3) and low.ratio == pytest.approx(1.5, rel=1e-3)
    assert high.current == pytest.approx(0.6, rel=1e-3) and high.ratio == pytest.approx(3.0, rel=1e-3)
    assert high.box == low.box


def test_eliminated_interiors_give_the_full_solution(pieces, layouts, monkeypatch):
    # Solve with every stretch of untouched metal eliminated, then with none, at unequal sheets
    found = {}
    made = []
    build = joins.Interiors.__init__

    def counted(self, *args):
        build(self, *args)
        made.append(len(self.parts))

    monkeypatch.setattr(joins.Interiors, "__init__", counted)
    for nodes in (10, 10 ** 9):
        monkeypatch.setattr(joins, "INTERIOR_NODES", nodes)
        monkeypatch.setattr(joins, "INTERIOR_PORTS", 10 ** 6)
        made.clear()
        found[nodes] = [joins.check_all(geometry, RULES, {"r": 0.3, "step": 0.2, "i": 0.1})
                        for geometry in (pieces["long_neck"], layouts["four_cuts"])]
        assert (sum(made) > 0) == (nodes == 10)
    for (joined, wires), (joined_full, wires_full) in zip(found[10], found[10 ** 9]):
        assert [join.current for join in joined] == pytest.approx([join.current for join in joined_full], rel=1e-9)
        assert sorted(wire.current for wire in wires) == pytest.approx(sorted(wire.current for wire in wires_full),
                                                                       rel=1e-9, abs=1e-12)
    # The larger of balance (0.3 mA) and step (0.2 mA) through 0.4 um of metal1, which may carry 0.2 mA
    assert wire_on(found[10][0][1], "a", "metal1").ratio == pytest.approx(1.5, rel=1e-3)
