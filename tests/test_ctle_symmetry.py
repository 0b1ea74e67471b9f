"""Drawn CTLE symmetry tests"""

import json
import os
import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
GDS = ROOT / "build/layout/ctle.gds"
PYTHON = os.environ.get("PYTHON_EXE", "")

# Probes of layout/ctle_branches.py that must measure alike on both sides of the axis, and the
# cal gate's cuts to each output, which carry no DC current and so have no probe of their own
DRIVER = r'''
import json, sys
sys.path.insert(0, sys.argv[1])
from current_density import Layout, LayoutError, Probe, measure
from ctle_branches import PROBES, Y_LOAD

PAIRS = [
    ("tailp strap, pair sources", "tailn strap, pair sources"),
    ("tailp pair sources", "tailn pair sources"),
    ("tailp strap to riser", "tailn strap to riser"),
    ("tailp riser", "tailn riser"),
    ("tailp row 1 strap", "tailn row 1 strap"),
    ("tailp row 1 riser cuts", "tailn row 1 riser cuts"),
    ("tailp row 2 riser cuts", "tailn row 2 riser cuts"),
    ("load n, lower head", "load p, lower head"),
    ("load n, head to riser", "load p, head to riser"),
    ("load n, output riser", "load p, output riser"),
    ("load n, upper head", "load p, upper head"),
    ("outn strap", "outp strap"),
    ("outn drains", "outp drains"),
    ("outn riser cuts", "outp riser cuts"),
    ("Rs end tailp", "Rs end tailn"),
    ("Rs end tailp to riser", "Rs end tailn to riser"),
]

# Cal gate: each half's column cuts and each strap's pad on its riser, outn on the left
Y_NMOS = Y_LOAD - 5.5
CAL = [
    (Probe("cal PMOS columns", "outn", "cuts", "via2", (-2.0, Y_LOAD + 0.2, 2.0, Y_LOAD + 1.4), (-1.275, Y_LOAD + 0.8), "x"),
     Probe("cal PMOS columns", "outp", "cuts", "via2", (-2.0, Y_LOAD - 1.4, 2.0, Y_LOAD - 0.2), (1.275, Y_LOAD - 0.8), "x")),
    (Probe("cal PMOS strap pad", "outn", "cuts", "via3", (-18.1, Y_LOAD + 0.2, -14.9, Y_LOAD + 1.4), (-16.5, Y_LOAD + 0.8), "x"),
     Probe("cal PMOS strap pad", "outp", "cuts", "via3", (14.9, Y_LOAD - 1.4, 18.1, Y_LOAD - 0.2), (16.5, Y_LOAD - 0.8), "x")),
    (Probe("cal NMOS columns", "outn", "cuts", "via2", (-1.0, Y_NMOS + 0.15, 1.0, Y_NMOS + 0.75), (-0.255, Y_NMOS + 0.45), "x"),
     Probe("cal NMOS columns", "outp", "cuts", "via2", (-1.0, Y_NMOS - 0.75, 1.0, Y_NMOS - 0.15), (0.255, Y_NMOS - 0.45), "x")),
    (Probe("cal NMOS strap pad", "outn", "cuts", "via3", (-18.1, Y_NMOS + 0.15, -14.9, Y_NMOS + 0.75), (-16.5, Y_NMOS + 0.45), "x"),
     Probe("cal NMOS strap pad", "outp", "cuts", "via3", (14.9, Y_NMOS - 0.75, 18.1, Y_NMOS - 0.15), (16.5, Y_NMOS - 0.45), "x")),
]

try:
    layout = Layout(sys.argv[2])
    probes = {}
    for probe in PROBES:
        probes.setdefault(probe.branch, []).append(probe)
    pairs = []
    for left, right in PAIRS:
        if len(probes.get(left, [])) != len(probes.get(right, [])) or left not in probes:
            raise LayoutError(f"{left} and {right} are not probed alike")
        for one, other in zip(probes[left], probes[right]):
            pairs.append([f"{left} {one.layer}", measure(layout, one)[1], f"{right} {other.layer}", measure(layout, other)[1]])
    for one, other in CAL:
        pairs.append([f"{one.branch} {one.net}", measure(layout, one)[1], f"{other.branch} {other.net}",
                      measure(layout, other)[1]])
    vdd = [[x, y] for cluster, name in layout.names.items() if name == "vdd" for _, x, y in layout.labels[cluster]]
    print(json.dumps({"pairs": pairs, "vdd": vdd}))
except LayoutError as error:
    print(json.dumps({"error": str(error)}))
'''


def progress(text):
    print(f"test_ctle_symmetry: {text}", flush=True)


def measured(gds):
    assert PYTHON, "PYTHON_EXE is not set"
    done = subprocess.run([PYTHON, "-c", DRIVER, str(ROOT / "layout"), str(gds)], capture_output=True, text=True,
                          timeout=300)
    assert done.returncode == 0, done.stderr
    return json.loads(done.stdout.splitlines()[-1])


def unequal(result):
    return [pair for pair in result["pairs"] if abs(pair[1] - pair[3]) > 1e-6]


@pytest.fixture(scope="module")
def drawn():
    progress(f"measuring the mirrored places of {GDS.relative_to(ROOT)}")
    return measured(GDS)


def test_mirrored_places_alike(drawn):
    assert "error" not in drawn, drawn.get("error")
    for left, left_size, right, right_size in drawn["pairs"]:
        progress(f"{left}: {left_size}, {right}: {right_size}")
    assert len(drawn["pairs"]) == 26
    assert unequal(drawn) == []


def test_known_sizes(drawn):
    sizes = {pair[0]: pair[1] for pair in drawn["pairs"]}
    assert sizes["tailp strap, pair sources metal3"] == pytest.approx(1.55)
    assert sizes["tailp strap to riser via3"] == 15
    assert sizes["load n, lower head cont"] == 11
    assert sizes["load n, lower head via2"] == 9
    assert sizes["cal PMOS columns outn"] == 3 * 3
    assert sizes["cal NMOS columns outn"] == 1


def test_vdd_fed_on_the_axis(drawn):
    progress(f"vdd labels at {drawn['vdd']}")
    assert drawn["vdd"]
    assert all(abs(x) < 1e-6 for x, _ in drawn["vdd"])


def test_unequal_tail_straps_caught(tmp_path):
    progress("drawing a copy with the pair row's tailp strap 0.3 um narrower")
    shutil.copytree(ROOT / "layout", tmp_path / "layout")
    script = tmp_path / "layout/ctle.tcl"
    text = script.read_text()
    old = "set ytp1 [expr {$yin + 1.2}]"
    assert text.count(old) == 1
    script.write_text(text.replace(old, "set ytp1 [expr {$yin + 0.9}]"))
    (tmp_path / "build/layout").mkdir(parents=True)
    rc = Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc"
    done = subprocess.run(["magic", "-dnull", "-noconsole", "-rcfile", str(rc), "layout/ctle.tcl"], cwd=tmp_path,
                          capture_output=True, text=True, stdin=subprocess.DEVNULL, timeout=300)
    assert (tmp_path / "build/layout/ctle.gds").is_file(), done.stdout[-2000:]
    names = [pair[0] for pair in unequal(measured(tmp_path / "build/layout/ctle.gds"))]
    progress(f"unequal: {names}")
    assert "tailp strap, pair sources metal3" in names
    assert "tailp strap to riser via3" in names


def test_missing_or_garbled_layout_fails(tmp_path):
    garbled = tmp_path / "garbled.gds"
    garbled.write_text("not a layout\n")
    for path in (tmp_path / "missing.gds", garbled):
        progress(f"measuring {path.name}")
        done = subprocess.run([PYTHON, "-c", DRIVER, str(ROOT / "layout"), str(path)], capture_output=True, text=True,
                              timeout=300)
        assert done.returncode != 0 or "error" in json.loads(done.stdout.splitlines()[-1])
