"""CTLE current-density check tests"""

import json
import os
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
PYTHON = os.environ.get("PYTHON_EXE", "")

# Small layouts with known answers, drawn and checked in the KLayout Python
DRIVER = r'''
import json, sys
sys.path.insert(0, sys.argv[1])
import klayout.db as db
from current_density import Layout, LayoutError, Probe, check, read_currents, report

def draw(path, shapes, labels):
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell("t")
    for (layer, datatype), box in shapes:
        top.shapes(layout.layer(layer, datatype)).insert(db.DBox(*box))
    for (layer, x, y, text) in labels:
        top.shapes(layout.layer(layer, 25)).insert(db.DText(text, x, y))
    layout.write(path)

folder = sys.argv[2]
strap = [((30, 0), (0, 0, 10, 0.8))]
cuts = [((49, 0), (8.6 + 0.41 * k, 0.305, 8.79 + 0.41 * k, 0.495)) for k in range(3)] + [((50, 0), (8.5, 0.2, 10, 0.6))]
neighbour = [((30, 0), (0, 1.1, 10, 1.9))]
labels = [(30, 0.1, 0.4, "vdd"), (30, 0.1, 1.5, "vss")]
draw(folder + "/strap.gds", strap + cuts + neighbour, labels)
draw(folder + "/neck.gds", [((30, 0), (0, 0, 4, 0.8)), ((30, 0), (4, 0, 5, 0.4)), ((30, 0), (5, 0, 10, 0.8))], labels[:1])
draw(folder + "/thin.gds", [((30, 0), (0, 0, 10, 0.25)), ((8, 0), (0, 2, 10, 2.3)), ((8, 0), (0, 4, 10, 5))], [])

results = {}
def run(name, path, probes, currents):
    try:
        rows = check(Layout(path), probes, currents)
        results[name] = [[row[2], round(row[3], 6), round(row[4], 6)] for row in rows]
    except LayoutError as error:
        results[name] = "error: " + str(error)

wire = Probe("strap", "vdd", "wire", "metal3", (0, 0, 10, 0.8), (5, 0.4), "a", flow="x")
cut = Probe("cuts", "vdd", "cuts", "via3", (8.5, 0, 10, 0.8), (9.2, 0.4), "a")
wide = Probe("strap", "vdd", "wire", "metal3", (0, 0, 10, 2.0), (5, 0.4), "a", flow="x")
run("strap", folder + "/strap.gds", [wire, cut], {"a": 0.5})
run("neighbour", folder + "/strap.gds", [wide], {"a": 0.5})
run("flow_y", folder + "/strap.gds", [Probe("strap", "vdd", "wire", "metal3", (0, 0, 10, 0.8), (5, 0.4), "a", flow="y")], {"a": 0.5})
run("neck", folder + "/neck.gds", [wire], {"a": 0.5})
run("share", folder + "/strap.gds", [Probe("strap", "vdd", "wire", "metal3", (0, 0, 10, 0.8), (5, 0.4), "a", 0.5, "x")], {"a": 0.5})
run("thin", folder + "/thin.gds", [
    Probe("m3", "x", "wire", "metal3", (0, 0, 10, 0.25), (5, 0.1), "a", flow="x"),
    Probe("m1 thin", "y", "wire", "metal1", (0, 2, 10, 2.3), (5, 2.1), "a", flow="x"),
    Probe("m1 wide", "z", "wire", "metal1", (0, 4, 10, 5), (5, 4.5), "a", flow="x")], {"a": 0.1})
run("wrong_port", folder + "/strap.gds", [Probe("strap", "vss", "wire", "metal3", (0, 0, 10, 0.8), (5, 0.4), "a", flow="x")], {"a": 0.5})
run("off_metal", folder + "/strap.gds", [Probe("strap", "vdd", "wire", "metal3", (0, 0, 10, 0.8), (5, 3.0), "a", flow="x")], {"a": 0.5})
run("no_current", folder + "/strap.gds", [wire], {"b": 0.5})
run("one_net_twice", folder + "/thin.gds", [Probe("m3", "p", "wire", "metal3", (0, 0, 10, 0.25), (5, 0.1), "a", flow="x"),
                                            Probe("m3", "q", "wire", "metal3", (0, 0, 10, 0.25), (2, 0.1), "a", flow="x")], {"a": 0.1})
for order, probes in (("worst_last", [cut, wire]), ("worst_first", [wire, cut])):
    rows = check(Layout(folder + "/strap.gds"), probes, {"a": 0.5})
    results[order] = round(report(rows), 6)
for name, text in (("garbled", "a 0.5 mA\n"), ("unreadable", "a half\n")):
    open(folder + "/" + name + ".txt", "w").write(text)
    try:
        read_currents(folder + "/" + name + ".txt")
        results[name] = "read"
    except (LayoutError, ValueError) as error:
        results[name] = "error: " + str(error)
print(json.dumps(results))
'''


def progress(text):
    print(f"test_current_density: {text}", flush=True)


@pytest.fixture(scope="module")
def results(tmp_path_factory):
    assert PYTHON, "PYTHON_EXE is not set"
    folder = tmp_path_factory.mktemp("density")
    progress(f"drawing the known layouts in {folder}")
    done = subprocess.run([PYTHON, "-c", DRIVER, str(ROOT / "layout"), str(folder)], capture_output=True, text=True,
                          timeout=120)
    assert done.returncode == 0, done.stderr
    return json.loads(done.stdout.splitlines()[-1])


def test_strap_and_cuts_known_answers(results):
    # 0.8 um of metal3 carries 1.6 mA at 105 C and 0.8 mA at half; three via3 cuts 0.6 mA at half
    assert results["strap"] == [["0.80 um", 0.8, 0.625], ["3 cuts", 0.6, pytest.approx(0.833333)]]


def test_other_nets_in_the_box_left_out(results):
    assert results["neighbour"] == [["0.80 um", 0.8, 0.625]]


def test_flow_direction_matters(results):
    assert results["flow_y"] == [["10.00 um", 10.0, 0.05]]


def test_narrowest_place_found(results):
    assert results["neck"] == [["0.40 um", 0.4, 1.25]]


def test_share_of_the_current(results):
    assert results["share"] == [["0.80 um", 0.8, pytest.approx(0.3125)]]


def test_thin_metals(results):
    # 0.25 um of metal3: 0.6 mA flat; 0.3 um of metal1: 0.36 mA flat; 1 um of metal1: 1 mA/um
    assert results["thin"] == [["0.25 um", 0.3, pytest.approx(0.333333)], ["0.30 um", 0.18, pytest.approx(0.555556)],
                               ["1.00 um", 0.5, 0.2]]


def test_worst_in_both_orders(results):
    assert results["worst_last"] == results["worst_first"] == pytest.approx(0.833333)


@pytest.mark.parametrize("case, words", [("wrong_port", "not vss"), ("off_metal", "no metal3"),
                                         ("no_current", "no current a"), ("one_net_twice", "one piece of metal"),
                                         ("garbled", "unreadable line"), ("unreadable", "could not convert")])
def test_bad_input_fails(results, case, words):
    assert results[case].startswith("error: ")
    assert words in results[case]


def test_missing_layout_fails(tmp_path):
    (tmp_path / "currents.txt").write_text("load 1\n")
    done = subprocess.run([PYTHON, str(ROOT / "layout/current_density.py"), str(tmp_path / "none.gds"),
                           str(tmp_path / "currents.txt")], capture_output=True, text=True, timeout=60)
    assert done.returncode != 0
    assert "worst_ratio" not in done.stdout


def test_branch_currents_from_the_operating_points():
    sys.path.insert(0, str(ROOT / "benches"))
    from ctle_current import Failure, branch_currents

    # 2.62 mA drawn, 1.3 mA a branch through 150 ohm, 270 mV apart at the top level
    text = "supply_ma = 2.62\nout_p_v = 1.065\nout_n_v = 1.065\nstep_p_v = 0.93\nstep_n_v = 1.2\n"
    currents = branch_currents(text, 1.26)
    assert currents["load"] == pytest.approx(1.3)
    assert currents["tail"] == pytest.approx(1.3)
    assert currents["vdd"] == pytest.approx(2.6)
    assert currents["vss"] == pytest.approx(2.62)
    assert currents["degeneration"] == pytest.approx(0.27 / 2 / 150 * 1e3)
    swapped = text.replace("step_p_v = 0.93", "step_p_v = 1.2").replace("step_n_v = 1.2", "step_n_v = 0.93")
    assert branch_currents(swapped, 1.26)["degeneration"] == pytest.approx(currents["degeneration"])
    with pytest.raises(Failure):
        branch_currents(text.replace("out_n_v = 1.065", "out_n_v = 1.075"), 1.26)
    with pytest.raises(Failure):
        branch_currents(text.replace("supply_ma = 2.62\n", ""), 1.26)
    with pytest.raises(Failure):
        branch_currents(text + "supply_ma = 2.62\n", 1.26)
    with pytest.raises(ValueError):
        branch_currents(text.replace("2.62", "two"), 1.26)
