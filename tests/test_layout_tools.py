"""Layout tool tests"""

import os
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
EXTBLOCK = ROOT / "layout" / "extblock.py"
PNG = ROOT / "layout" / "png.py"


def progress(text):
    print(f"test_layout_tools: {text}", flush=True)


# Run the tools under the kit's KLayout Python, as the Makefile does
def klayout_python():
    exe = os.environ.get("PYTHON_EXE", "")
    assert exe and os.access(exe, os.X_OK), "PYTHON_EXE does not name the kit's KLayout Python"
    return exe


def run(*args):
    progress(" ".join(Path(str(arg)).name for arg in args))
    return subprocess.run([klayout_python(), *map(str, args)], capture_output=True, text=True,
                          stdin=subprocess.DEVNULL, timeout=120)


# A GDS of boxes: {cell: [(layer, datatype, x1, y1, x2, y2) in um]}; the first cell is the top,
# and holds one instance of every other cell at the offset given.
WRITE_GDS = """
import sys, json, klayout.db as db
spec = json.loads(sys.argv[2])
layout = db.Layout()
layout.dbu = 0.001
cells = {name: layout.create_cell(name) for name in spec["cells"]}
for name, boxes in spec["cells"].items():
    for layer, datatype, x1, y1, x2, y2 in boxes:
        cells[name].shapes(layout.layer(layer, datatype)).insert(db.DBox(x1, y1, x2, y2))
top = cells[next(iter(spec["cells"]))]
for name, (dx, dy) in spec.get("places", {}).items():
    top.insert(db.DCellInstArray(cells[name].cell_index(), db.DTrans(dx, dy)))
layout.write(sys.argv[1])
"""

READ_LAYER = """
import sys, klayout.db as db
layout = db.Layout()
layout.read(sys.argv[1])
layer = layout.find_layer(int(sys.argv[2]), int(sys.argv[3]))
for cell in layout.each_cell() if layer is not None else []:
    for shape in cell.shapes(layer).each():
        b = shape.dbox
        print(cell.name, round(b.left, 3), round(b.bottom, 3), round(b.right, 3), round(b.top, 3))
"""


def write_gds(path, cells, places=None):
    import json
    script = path.parent / "write_gds.py"
    script.write_text(WRITE_GDS)
    done = run(script, path, json.dumps({"cells": cells, "places": places or {}}))
    assert done.returncode == 0, done.stderr


def boxes(path, layer, datatype):
    script = path.parent / "read_layer.py"
    script.write_text(READ_LAYER)
    done = run(script, path, layer, datatype)
    assert done.returncode == 0, done.stderr
    return sorted(tuple([line.split()[0], *map(float, line.split()[1:])]) for line in done.stdout.split("\n") if line)


# A resistor cell as Magic writes it: PolyRes body (128/0) between two gate poly heads (5/0),
# with a gate poly line elsewhere in the cell that is no part of it.
RESISTOR = [(128, 0, 0.0, 0.0, 2.0, 4.0), (5, 0, 0.0, -0.5, 2.0, 0.0), (5, 0, 0.0, 4.0, 2.0, 4.5),
            (5, 0, 5.0, 0.0, 5.13, 4.0)]


def test_extblock_covers_body_and_heads_grown_by_0p2(tmp_path):
    gds = tmp_path / "r.gds"
    write_gds(gds, {"top": [(8, 0, -3, -3, -2, -2)], "res": RESISTOR}, {"res": (10.0, 0.0)})
    done = run(EXTBLOCK, gds)
    assert done.returncode == 0, done.stderr
    assert "1 EXTBlock" in done.stdout
    # In the resistor's own cell, around body and heads only: not the far poly line.
    assert boxes(gds, 111, 0) == [("res", -0.2, -0.7, 2.2, 4.7)]


def test_extblock_one_block_for_each_body(tmp_path):
    gds = tmp_path / "r2.gds"
    two = RESISTOR[:3] + [(128, 0, 10.0, 0.0, 14.0, 2.3), (5, 0, 10.0, -0.4, 14.0, 0.0),
                          (5, 0, 10.0, 2.3, 14.0, 2.7)]
    write_gds(gds, {"top": two})
    done = run(EXTBLOCK, gds)
    assert done.returncode == 0, done.stderr
    assert boxes(gds, 111, 0) == [("top", -0.2, -0.7, 2.2, 4.7), ("top", 9.8, -0.6, 14.2, 2.9)]


def test_extblock_refuses_a_gds_with_no_resistor(tmp_path):
    gds = tmp_path / "none.gds"
    write_gds(gds, {"top": [(5, 0, 0, 0, 1, 1)]})
    done = run(EXTBLOCK, gds)
    assert done.returncode != 0
    assert "no rppd body" in done.stderr


def test_extblock_refuses_a_missing_or_garbled_file(tmp_path):
    assert run(EXTBLOCK, tmp_path / "absent.gds").returncode != 0
    garbled = tmp_path / "garbled.gds"
    garbled.write_bytes(b"this is not a GDS stream\n")
    assert run(EXTBLOCK, garbled).returncode != 0


def test_png_has_the_width_asked_and_the_layout_aspect(tmp_path):
    gds = tmp_path / "wide.gds"
    write_gds(gds, {"top": [(8, 0, 0.0, 0.0, 40.0, 10.0)]})
    picture = tmp_path / "wide.png"
    done = run(PNG, gds, picture, 400)
    assert done.returncode == 0, done.stderr
    header = picture.read_bytes()[:24]
    assert header[:8] == b"\x89PNG\r\n\x1a\n"
    width, height = int.from_bytes(header[16:20], "big"), int.from_bytes(header[20:24], "big")
    assert width == 400
    assert height == 100


def test_png_refuses_a_missing_layout(tmp_path):
    done = run(PNG, tmp_path / "absent.gds", tmp_path / "x.png")
    assert done.returncode != 0
    assert not (tmp_path / "x.png").exists()
