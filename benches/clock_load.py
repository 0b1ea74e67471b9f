#!/usr/bin/env python3
"""Ovaleye phase clock loads"""
import concurrent.futures
import os
import re
import subprocess
import sys
import resource
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
OUT = ROOT / "build/clock-load"
KIT = Path(os.environ.get("PDK_ROOT", "/nonexistent")) / "ihp-sg13g2/libs.tech/ngspice"
DECK = ROOT / "benches/blocks/clock_load.sp"
CELLS = ("clkbuf", "clkdiv4", "demux4", "slicer")

# The locked corners, each at its own temperature
CORNERS = {
    "tt": {"process": "tt", "vdd": 1.2, "temp": 27, "res": "typ", "cap": "typ"},
    "ss_hot": {"process": "ss", "vdd": 1.14, "temp": 125, "res": "wcs", "cap": "wcs"},
    "ff_cold": {"process": "ff", "vdd": 1.26, "temp": -40, "res": "bcs", "cap": "bcs"},
}

FIGURES = ("clkbuf0_uw", "clkbuf1_uw", "pins_p0_ff", "pins_p1_ff", "slicer_pins_p0_ff", "slicer_pins_p1_ff",
           "out_rise_ps", "out_fall_ps", "slicer_rise_ps", "slicer_fall_ps", "stretch_ps", "slicer_high_ps")


class Failure(Exception):
    pass


def progress(text):
    print(f"clock_load: {text}", file=sys.stderr, flush=True)


def figures(text):
    """Every figure of the deck's log by name; each must be printed once, as a number."""
    found = {}
    for name in FIGURES:
        values = re.findall(rf"(?m)^\s*{name}\s*=\s*(\S+)\s*$", text)
        if len(values) != 1:
            raise Failure(f"{name} was printed {len(values)} times")
        try:
            found[name] = float(values[0])
        except ValueError:
            raise Failure(f"{name} = {values[0]} is not a number") from None
    return found


def cells():
    """The schematic netlists with their top subcircuit lines restored."""
    texts = []
    for cell in CELLS:
        path = ROOT / f"build/xschem/{cell}.spice"
        if not path.is_file():
            raise Failure(f"{path} is missing; run make netlists")
        texts.append(re.sub(r"(?m)^\*\*(\.subckt|\.ends)", r"\1", path.read_text()))
    return "\n".join(texts)


def header(corner):
    libraries = [f"cornerMOSlv.lib mos_{corner['process']}", f"cornerRES.lib res_{corner['res']}",
                 f"cornerCAP.lib cap_{corner['cap']}"]
    return "\n".join([f".lib {KIT}/models/{library}" for library in libraries]
                     + [f".temp {corner['temp']}", f".param vdd={corner['vdd']}"])


def run(name, netlists):
    folder = OUT / name
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "run.sp").write_text("\n".join([f"* Ovaleye clock loads at {name}", header(CORNERS[name]), netlists,
                                              DECK.read_text(), ".end", ""]))
    (folder / ".spiceinit").write_text((KIT / ".spiceinit").read_text())
    done = subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder, capture_output=True, text=True,
                          stdin=subprocess.DEVNULL, timeout=1800, env=os.environ | {"PDK": "ihp-sg13g2"})
    log = done.stdout + done.stderr
    (folder / "run.log").write_text(log)
    if done.returncode != 0 or re.search(r"(?mi)^\s*(error|fatal)", log):
        raise Failure(f"ngspice failed at {name}; see {folder / 'run.log'}")
    return figures(log)


def main():
    try:
        netlists = cells()
    except Failure as error:
        sys.exit(f"clock_load: {error}")

    # Two corners at a time
    jobs = {}
    with concurrent.futures.ThreadPoolExecutor(max_workers=2) as pool:
        for name in CORNERS:
            progress(f"deck at {name}")
            jobs[name] = pool.submit(run, name, netlists)
        try:
            results = {name: job.result() for name, job in jobs.items()}
        except (Failure, subprocess.TimeoutExpired) as error:
            sys.exit(f"clock_load: {error}")

    for name, found in results.items():
        for figure in FIGURES:
            print(f"{figure}_{name} = {found[figure]:.2f}")
    used = resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"cpu_s = {used.ru_utime + used.ru_stime:.1f}")


if __name__ == "__main__":
    main()
