"""Drawn CTLE layout tests"""

import os
import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
EXTRACTION = ROOT / "build/layout/merged/ctle_flat.ext"
FINGER_PITCH_UM = 1.38


def progress(text):
    print(f"test_ctle_layout: {text}", flush=True)


def tail_centroids(path):
    """Mean finger position in um of each tail, named after the pair side whose sources it feeds."""
    scale = None
    fingers = []
    pair = {}
    for line in Path(path).read_text().splitlines():
        words = line.split()
        if words[:1] == ["scale"]:
            scale = float(words[3]) / 100
        if words[:3] != ["device", "msubckt", "sg13_lv_nmos"]:
            continue
        nets = [word.strip('"') for word in words if word.startswith('"')]
        gate, first, second = nets[1], nets[2], nets[3]
        x, y = int(words[3]), int(words[4])
        if gate == "ibias" and "l=200" in words:
            fingers.append((first if second == "vss" else second, x, y))
        if gate in ("inp", "inn"):
            output = "outn" if gate == "inp" else "outp"
            pair[first if second == output else second] = "tailp" if gate == "inp" else "tailn"
    if scale is None:
        raise ValueError(f"{path} has no scale line")
    centroids = {}
    for net, name in pair.items():
        mine = [(x, y) for tail, x, y in fingers if tail == net]
        if not mine:
            raise ValueError(f"no tail finger on {name}")
        centroids[name] = (sum(x for x, _ in mine) / len(mine) * scale, sum(y for _, y in mine) / len(mine) * scale,
                           len(mine))
    return centroids


def test_each_tail_centred_on_the_axis():
    progress(f"reading {EXTRACTION.relative_to(ROOT)}")
    centroids = tail_centroids(EXTRACTION)
    assert set(centroids) == {"tailp", "tailn"}
    for name, (x, y, count) in centroids.items():
        progress(f"{name}: {count} fingers, centroid at x = {x:.3f} um, y = {y:.3f} um")
        assert count == 62
        assert abs(x) < FINGER_PITCH_UM
    assert abs(centroids["tailp"][1] - centroids["tailn"][1]) < FINGER_PITCH_UM


def test_side_by_side_tails_caught(tmp_path):
    progress("mirroring the right-hand tail fingers onto the left in a copy of the extraction")
    text = EXTRACTION.read_text()
    centroids = tail_centroids(EXTRACTION)
    lines = []
    for line in text.splitlines():
        words = line.split()
        if words[:3] == ["device", "msubckt", "sg13_lv_nmos"] and "l=200" in words and int(words[3]) > 0:
            words[3] = str(-int(words[3]))
            words[5] = str(-int(words[5]))
            line = " ".join(words)
        lines.append(line)
    moved = tmp_path / "moved.ext"
    moved.write_text("\n".join(lines) + "\n")
    shifted = tail_centroids(moved)
    assert all(abs(shifted[name][0]) > 10 * FINGER_PITCH_UM for name in centroids)


def test_garbled_extraction_fails(tmp_path):
    bad = tmp_path / "bad.ext"
    bad.write_text("tech ihp-sg13g2\n")
    with pytest.raises(ValueError):
        tail_centroids(bad)
    with pytest.raises(OSError):
        tail_centroids(tmp_path / "missing.ext")


def test_merge_refuses_the_crossed_drains_fault(tmp_path):
    progress("drawing and extracting the crossed-drains fault in a copy")
    for name in ("Makefile", "layout"):
        source = ROOT / name
        if source.is_dir():
            shutil.copytree(source, tmp_path / name)
        else:
            shutil.copy(source, tmp_path / name)
    patch = ROOT / "tests/faults/ctle_layout_crossed_drains.patch"
    applied = subprocess.run(["patch", "-p1", "-i", str(patch)], cwd=tmp_path, capture_output=True, text=True)
    assert applied.returncode == 0, applied.stdout + applied.stderr
    done = subprocess.run(["make", "build/layout/ctle_merged.spice"], cwd=tmp_path, capture_output=True, text=True,
                          timeout=300, env=os.environ | {"MAKEFLAGS": ""})
    assert (tmp_path / "build/layout/merged/ctle_flat.spice").is_file(), done.stdout + done.stderr
    assert done.returncode != 0
    assert "merge_fingers: " in done.stderr
    assert not (tmp_path / "build/layout/ctle_merged.spice").exists()
