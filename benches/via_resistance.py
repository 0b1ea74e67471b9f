#!/usr/bin/env python3
"""Ovaleye CTLE peaking with its cut and strap resistance at the maximum"""
import concurrent.futures
import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
OUT = ROOT / "build/via-resistance"
KIT = Path(os.environ.get("PDK_ROOT", "/nonexistent")) / "ihp-sg13g2/libs.tech/ngspice"

# Worst corner and temperature for peaking: ff_cold's process, supply and parasitics at 125 C
CORNER = {"name": "ff_cold", "process": "ff", "vdd": 1.26, "temp": 125, "res": "bcs", "cap": "bcs", "hbt": "bcs"}
NETLISTS = {
    "capacitance": ROOT / "build/layout/ctle_merged.spice",
    "resistance": OUT / "ctle_resistive.spice",
}


def progress(text):
    print(f"via_resistance: {text}", file=sys.stderr, flush=True)


def header(corner):
    libraries = [f"cornerMOSlv.lib mos_{corner['process']}", f"cornerMOShv.lib mos_{corner['process']}",
                 f"cornerRES.lib res_{corner['res']}", f"cornerCAP.lib cap_{corner['cap']}",
                 f"cornerHBT.lib hbt_{corner['hbt']}", f"cornerDIO.lib dio_{corner['process']}"]
    return "\n".join([f".lib {KIT}/models/{library}" for library in libraries]
                     + [f".temp {corner['temp']}", f".param vdd={corner['vdd']}"])


def run(name, netlist):
    folder = OUT / name
    folder.mkdir(parents=True, exist_ok=True)
    body = (ROOT / "benches/ctle.sp").read_text().split("\n", 1)[1]
    deck = "\n".join([f"Ovaleye CTLE at {CORNER['name']} {CORNER['temp']} C, {name} of the branches",
                      header(CORNER), f'.include "{ROOT}/build/xschem/slicer_load.spice"',
                      f'.include "{netlist}"', body])
    (folder / "run.sp").write_text(deck)
    (folder / ".spiceinit").write_text((KIT / ".spiceinit").read_text())
    done = subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder, capture_output=True, text=True,
                          stdin=subprocess.DEVNULL, timeout=1200, env=os.environ | {"PDK": "ihp-sg13g2"})
    (folder / "run.log").write_text(done.stdout + done.stderr)
    if done.returncode != 0 or re.search(r"(?mi)^\s*(error|fatal)", done.stdout):
        raise RuntimeError(f"ngspice failed on {name}; see {folder / 'run.log'}")
    post = subprocess.run([sys.executable, "-m", "ovaleye.frontend", "ctle"], cwd=ROOT, capture_output=True, text=True,
                          env=os.environ | {"SIGNOFF_DIR": str(folder), "PYTHONPATH": str(ROOT / "model")})
    found = re.search(r"(?m)^peaking_db = (\S+)$", post.stdout)
    if post.returncode != 0 or not found:
        raise RuntimeError(f"no peaking from {name}: {post.stderr.strip()}")
    return float(found.group(1)), post.stdout


def main():
    OUT.mkdir(parents=True, exist_ok=True)

    # Branch resistance from the drawn layout
    python = os.environ.get("PYTHON_EXE")
    if not python:
        sys.exit("via_resistance: PYTHON_EXE is not set")
    progress("adding each branch's cut and strap resistance to the merged extraction")
    added = subprocess.run([python, str(ROOT / "layout/branch_resistance.py"), str(ROOT / "build/layout/ctle.gds"),
                            str(NETLISTS["capacitance"]), str(NETLISTS["resistance"])], capture_output=True, text=True)
    if added.returncode != 0:
        sys.exit(added.stderr.strip() or "via_resistance: branch_resistance.py failed")
    print(added.stdout, end="")

    # Both netlists side by side
    progress(f"running the ctle bench at {CORNER['name']} {CORNER['temp']} C on both netlists")
    with concurrent.futures.ThreadPoolExecutor(max_workers=2) as pool:
        jobs = {name: pool.submit(run, name, netlist) for name, netlist in NETLISTS.items()}
        try:
            results = {name: job.result() for name, job in jobs.items()}
        except RuntimeError as error:
            sys.exit(f"via_resistance: {error}")
    for name, (peaking, _) in results.items():
        print(f"peaking_db_{name} = {peaking:.4f}")
    print(f"peaking_loss_db = {results['capacitance'][0] - results['resistance'][0]:.4f}")


if __name__ == "__main__":
    main()
