#!/usr/bin/env python3
"""Ovaleye CTLE with its wiring resistance at the maximum"""
import concurrent.futures
import json
import math
import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "layout"))
import joins  # noqa: E402
import net_resistance  # noqa: E402

OUT = ROOT / "build/via-resistance"
KIT = Path(os.environ.get("PDK_ROOT", "/nonexistent")) / "ihp-sg13g2/libs.tech/ngspice"
GDS = ROOT / "build/layout/ctle.gds"
MERGED = ROOT / "build/layout/ctle_merged.spice"

# The corners where peaking (ff 125 C) and the cal residual (ss 125 C) are worst, and tt
CORNERS = {
    "ff_125": {"process": "ff", "vdd": 1.26, "temp": 125, "res": "bcs", "cap": "bcs", "hbt": "bcs"},
    "tt_27": {"process": "tt", "vdd": 1.2, "temp": 27, "res": "typ", "cap": "typ", "hbt": "typ"},
    "ss_125": {"process": "ss", "vdd": 1.14, "temp": 125, "res": "wcs", "cap": "wcs", "hbt": "wcs"},
}
WORST = {"peaking_db": min, "input_offset_mv": lambda values: max(values, key=abs), "cal_residual_ratio": max}

# Unlabelled nets by the input that drives their pair, and the tail drains keep the tails' names
RULES = {"names": {"inp": "tailp", "inn": "tailn"}, "anchors": {"tailp": "ibias_vss", "tailn": "ibias_vss"}}

# Print the output offset at the working point, which the ctle bench leaves out
WORKING_POINT = "print ctle_power_mw out_cm_v tail_v\n"
OFFSET = "let out_offset_v = v(outp) - v(outn)\nprint out_offset_v\n"


class Failure(Exception):
    pass


def progress(text):
    print(f"via_resistance: {text}", file=sys.stderr, flush=True)


def header(corner):
    libraries = [f"cornerMOSlv.lib mos_{corner['process']}", f"cornerMOShv.lib mos_{corner['process']}",
                 f"cornerRES.lib res_{corner['res']}", f"cornerCAP.lib cap_{corner['cap']}",
                 f"cornerHBT.lib hbt_{corner['hbt']}", f"cornerDIO.lib dio_{corner['process']}"]
    return "\n".join([f".lib {KIT}/models/{library}" for library in libraries]
                     + [f".temp {corner['temp']}", f".param vdd={corner['vdd']}"])


def deck(name, corner, netlist):
    body = (ROOT / "benches/ctle.sp").read_text().split("\n", 1)[1]
    if body.count(WORKING_POINT) != 1:
        raise Failure("benches/ctle.sp no longer prints its working point as expected")
    body = body.replace(WORKING_POINT, WORKING_POINT + OFFSET)
    return "\n".join([f"Ovaleye CTLE at {name}, wiring of {netlist.name}", header(corner),
                      f'.include "{ROOT}/build/xschem/slicer_load.spice"', f'.include "{netlist}"', body])


def figures(text, post):
    """Peaking, cal residual, DC gain and the offset at balance referred to the input."""
    def number(name, source, pattern):
        values = re.findall(pattern, source)
        if len(values) != 1:
            raise Failure(f"{name} was printed {len(values)} times")
        try:
            return float(values[0])
        except ValueError:
            raise Failure(f"{name} = {values[0]} is not a number") from None

    found = {name: number(name, post, rf"(?m)^{name} = (\S+)$")
             for name in ("peaking_db", "dc_gain_db", "cal_residual_ratio")}
    found["output_offset_mv"] = 1e3 * number("out_offset_v", text, r"(?m)^out_offset_v\s*=\s*(\S+)\s*$")
    found["input_offset_mv"] = found["output_offset_mv"] / 10 ** (found["dc_gain_db"] / 20)
    return found


def run(name, corner, kind, netlist):
    folder = OUT / name / kind
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "run.sp").write_text(deck(name, corner, netlist))
    (folder / ".spiceinit").write_text((KIT / ".spiceinit").read_text())
    done = subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder, capture_output=True, text=True,
                          stdin=subprocess.DEVNULL, timeout=1800, env=os.environ | {"PDK": "ihp-sg13g2"})
    (folder / "run.log").write_text(done.stdout + done.stderr)
    if done.returncode != 0 or re.search(r"(?mi)^\s*(error|fatal)", done.stdout):
        raise Failure(f"ngspice failed at {name} on {kind}; see {folder / 'run.log'}")
    post = subprocess.run([sys.executable, "-m", "ovaleye.frontend", "ctle"], cwd=ROOT, capture_output=True, text=True,
                          env=os.environ | {"SIGNOFF_DIR": str(folder), "PYTHONPATH": str(ROOT / "model")})
    if post.returncode != 0:
        raise Failure(f"the ctle post failed at {name} on {kind}: {post.stderr.strip()}")
    return figures(done.stdout, post.stdout)


def main():
    OUT.mkdir(parents=True, exist_ok=True)
    python = os.environ.get("PYTHON_EXE")
    if not python:
        sys.exit("via_resistance: PYTHON_EXE is not set")

    # Read the nets and their device terminals from the drawn layout
    progress(f"reading the nets of {GDS}")
    geometry_file = OUT / "nets.json"
    read = subprocess.run([python, str(ROOT / "layout/current_density.py"), str(GDS), "--nets", str(geometry_file)],
                          capture_output=True, text=True)
    if read.returncode != 0:
        sys.exit(read.stderr.strip() or "via_resistance: current_density.py failed")
    geometry = json.loads(geometry_file.read_text())

    # Add each net's wiring at its maximum resistance for each corner's temperature
    netlists = {}
    for temperature in sorted({corner["temp"] for corner in CORNERS.values()}):
        progress(f"reducing every net's wiring to a mesh between its terminals at {temperature} C")
        try:
            text, added = net_resistance.annotate(MERGED.read_text(), geometry, RULES, temperature)
        except (joins.JoinError, OSError) as error:
            sys.exit(f"via_resistance: {error}")
        netlists[temperature] = OUT / f"ctle_wired_{temperature}c.spice"
        netlists[temperature].write_text(text)
        print(f"wire_resistors_{temperature}c = {len(added)}")

    # Both netlists at every corner, two runs at a time
    jobs = {}
    with concurrent.futures.ThreadPoolExecutor(max_workers=2) as pool:
        for name, corner in CORNERS.items():
            for kind, netlist in (("capacitance", MERGED), ("resistance", netlists[corner["temp"]])):
                progress(f"ctle bench at {name} on the {kind} netlist")
                jobs[(name, kind)] = pool.submit(run, name, corner, kind, netlist)
        try:
            results = {key: job.result() for key, job in jobs.items()}
        except Failure as error:
            sys.exit(f"via_resistance: {error}")

    # Every figure at every corner, then each at its worst corner
    for (name, kind), found in sorted(results.items()):
        for figure, number in found.items():
            print(f"{figure}_{name}_{kind} = {number:.4f}")
    for figure, pick in WORST.items():
        for kind in ("capacitance", "resistance"):
            values = {name: results[(name, kind)][figure] for name in CORNERS}
            if not all(math.isfinite(number) for number in values.values()):
                sys.exit(f"via_resistance: {figure} on the {kind} netlist is not a number")
            number = pick(values.values())
            corner = [name for name, value in values.items() if value == number][0]
            print(f"{figure}_{kind} = {number:.4f}")
            progress(f"worst {figure} on the {kind} netlist is at {corner}")


if __name__ == "__main__":
    main()
