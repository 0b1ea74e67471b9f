#!/usr/bin/env python3
"""Ovaleye CTLE branch currents and their density in the drawn layout"""
import json
import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "layout"))
import joins  # noqa: E402

GDS = ROOT / "build/layout/ctle.gds"
CHECK = ROOT / "layout/current_density.py"
REFERENCE_MA = 0.02
LEVEL_V = 0.4

# Devices of the CTLE by gate and the nets of their two ends, the current leaving the first net
# for the second: at balance, then at the +400 mV level less balance
RULES = {
    "names": {"inp": "tailp", "inn": "tailn"},
    "required": ["vdd", "vss", "outp", "outn", "tailp", "tailn"],
    "devices": {
        ("inp", "outn", "tailp"): ("load", "degeneration"),
        ("inn", "outp", "tailn"): ("load", "-degeneration"),
        ("resistor", "vdd", "outn"): ("load", "degeneration"),
        ("resistor", "vdd", "outp"): ("load", "-degeneration"),
        ("resistor", "tailp", "tailn"): (None, "degeneration"),
        ("ibias", "tailp", "vss"): ("tail", None),
        ("ibias", "tailn", "vss"): ("tail", None),
        ("ibias", "ibias", "vss"): ("reference", None),
        ("cal", "outp", "outn"): (None, None),
        ("calb", "outp", "outn"): (None, None),
        ("vss", "vss", "vss"): (None, None),
        ("mim", "tailp", "tailn"): (None, None),
    },
}

DECK = """* Ovaleye CTLE operating point for its branch currents
.include "{header}"
.include "{netlist}"
.param level=0
vctle vdd 0 {{vdd}}
vgnd vss 0 0
iref vdd ibias {reference}m
vcal cal 0 0
vcalb calb 0 {{vdd}}
vdatap srcp 0 {{1.0 + level / 2}}
vdatan srcn 0 {{1.0 - level / 2}}
rdatap srcp inp 50
rdatan srcn inn 50
xctle inp inn outp outn ibias cal calb vdd vss ctle

.control
set num_threads=1
op
let supply_ma = -1e3 * i(vctle)
let out_p_v = v(outp)
let out_n_v = v(outn)
print supply_ma out_p_v out_n_v
alterparam level = {level}
reset
op
let step_p_v = v(outp)
let step_n_v = v(outn)
print step_p_v step_n_v
.endc
.end
"""


class Failure(Exception):
    pass


def progress(text):
    print(f"ctle_current: {text}", file=sys.stderr, flush=True)


def value(text, name):
    found = re.findall(rf"(?m)^{name}\s*=\s*(\S+)\s*$", text)
    if len(found) != 1:
        raise Failure(f"ngspice printed {name} {len(found)} times")
    return float(found[0])


def branch_currents(text, vdd):
    """Currents in mA from the two operating points: balanced, then at the staircase's top level.

    The loads and tails each carry half of what the CTLE draws less its reference. Rs carries
    the difference of the load currents at the top level over two, read through the loads'
    resistance at balance.
    """
    supply = value(text, "supply_ma")
    out_p, out_n = value(text, "out_p_v"), value(text, "out_n_v")
    step_p, step_n = value(text, "step_p_v"), value(text, "step_n_v")
    if abs(out_p - out_n) > 1e-3:
        raise Failure(f"outputs differ by {1e3 * (out_p - out_n):.2f} mV at balance")
    branch = (supply - REFERENCE_MA) / 2
    if branch <= 0:
        raise Failure(f"the CTLE draws {supply:.4f} mA")
    load_ohm = (vdd - out_p) / branch * 1e3
    degeneration = abs(step_p - step_n) / 2 / load_ohm * 1e3
    return {"load": branch, "tail": branch, "degeneration": degeneration, "vdd": 2 * branch,
            "vss": supply, "reference": REFERENCE_MA}


def main():
    try:
        header = Path(os.environ["SIGNOFF_HEADER"])
        netlist = Path(os.environ["SIGNOFF_NETLIST"])
        folder = Path(os.environ["SIGNOFF_DIR"])
        vdd = float(os.environ["SIGNOFF_VDD"])
        python = os.environ["PYTHON_EXE"]
    except KeyError as missing:
        sys.exit(f"ctle_current: {missing.args[0]} is not set; run this bench through signoff")

    # Operating points
    deck = folder / "ctle_current.sp"
    deck.write_text(DECK.format(header=header, netlist=netlist, reference=REFERENCE_MA, level=LEVEL_V))
    progress(f"operating points at {os.environ.get('SIGNOFF_CORNER', '?')} {os.environ.get('SIGNOFF_TEMP', '?')} C")
    done = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, capture_output=True, text=True,
                          stdin=subprocess.DEVNULL, timeout=300)
    (folder / "ctle_current.log").write_text(done.stdout + done.stderr)
    if done.returncode != 0 or re.search(r"(?mi)^\s*(error|fatal)", done.stdout + done.stderr):
        sys.exit(f"ctle_current: ngspice failed; see {folder / 'ctle_current.log'}")
    try:
        currents = branch_currents(done.stdout, vdd)
    except Failure as error:
        sys.exit(f"ctle_current: {error}")
    table = folder / "currents.txt"
    table.write_text("".join(f"{name} {current:.6f}\n" for name, current in currents.items()))
    for name, current in currents.items():
        print(f"{name}_ma = {current:.4f}")

    # Density at every probe of the drawn layout, and the geometry of its nets
    progress(f"reading {GDS}")
    geometry = folder / "nets.json"
    checked = subprocess.run([python, str(CHECK), str(GDS), str(table), "--nets", str(geometry)],
                             capture_output=True, text=True, timeout=300)
    print(checked.stdout, end="")
    if checked.returncode != 0 or not geometry.exists():
        sys.exit(f"ctle_current: the layout check failed: {checked.stderr.strip()}")
    try:
        probes = value(checked.stdout, "probe_worst_ratio")
        probes_over = value(checked.stdout, "probe_over_limit")
    except Failure as error:
        sys.exit(f"ctle_current: {error}")

    # Current through every join and every metal piece of the nets that carry it
    progress("solving every current-carrying net for the current through each join and metal piece")
    try:
        found, wires = joins.check_all(json.loads(geometry.read_text()), RULES, currents, RULES["required"])
        worst = joins.report(found)
        narrowest = joins.report_wires(wires)
    except (joins.JoinError, ValueError) as error:
        sys.exit(f"ctle_current: {error}")
    print(f"joins = {len(found)}")
    print(f"join_worst_ratio = {worst.ratio:.4f}")
    print(f"wires = {len(wires)}")
    print(f"wire_worst_ratio = {narrowest.ratio:.4f}")
    print(f"worst_ratio = {max(probes, worst.ratio, narrowest.ratio):.4f}")
    over = probes_over + sum(1 for join in found if join.ratio > 1) + sum(1 for wire in wires if wire.ratio > 1)
    print(f"over_limit = {over:.0f}")


if __name__ == "__main__":
    main()
