#!/usr/bin/env python3
# Ovaleye input pair on received edges

import argparse
import math
import re
import sys
import tomllib
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

import crossed
import lane
import runs
from ovaleye import waveform

ROOT = Path(__file__).resolve().parent.parent
LIMITS = ROOT / "signoff/ovaleye.limits.toml"
EXTRACTED = ROOT / "build/layout/ctle_merged.spice"
NETLISTS = ROOT / "build/xschem"
CORNERS = ("ss_hot", "ff_cold")
TEMPERATURES = (-40, 27, 125)
JOBS = 2

# Run on 5 ns past the last symbol, because the channel delays the last stair (+3) by about 2 ns
# and the front-end run's own stop would cut it off before it settles
AFTER = 5e-9

# Devices of the merged extraction, as the ctle deck's headroom mode probes them
DEVICES = {
    "pairp_margin": "xctle.xm_inp_outn_tailp",
    "pairn_margin": "xctle.xm_inn_outp_tailn",
    "tailp_margin": "xctle.xm_ibias_vss_tailp",
    "tailn_margin": "xctle.xm_ibias_vss_tailn",
}
COLUMNS = ["ctle_out", *DEVICES]
PAIR = ("pairp_margin", "pairn_margin")
TAIL = ("tailp_margin", "tailn_margin")


class Failure(Exception):
    pass


def progress(text):
    sys.stderr.write(f"received-edges: {text}\n")
    sys.stderr.flush()


class Corner:
    """A locked corner at one temperature, with crossed.py's header and the extracted CTLE."""

    behavioural = False

    def __init__(self, name, temperature, folder, netlist, init):
        table = {item["name"]: item for item in tomllib.loads(LIMITS.read_text()).get("corner", [])}
        if name not in table:
            raise Failure(f"{LIMITS} has no corner {name}")
        entry = table[name]
        self.name = f"{name}_temp_{temperature:g}"
        self.vdd = float(entry["vdd"])
        point = crossed.Point(self.name, self.name, entry["process"], self.vdd, temperature,
                              entry.get("res", "typ"), entry.get("cap", "typ"), entry.get("hbt", "typ"))
        self.folder = folder
        self.header = folder / f"{self.name}.header.spice"
        self.header.write_text(crossed.header(point, crossed.kit()))
        self.netlist = netlist
        self.init = init


def cells(folder):
    """The leaf schematics with the CTLE swapped for its merged extraction, as signoff simulates them."""
    if not EXTRACTED.is_file():
        raise Failure(f"{EXTRACTED} is missing; run make layout")
    text, found = re.subn(r"(?ms)^\.subckt ctle\s.*?^\.ends\b[^\n]*\n", "", crossed.cells(NETLISTS))
    if found != 1:
        raise Failure(f"the schematics hold {found} ctle subcircuits, not 1")
    path = folder / "cells.spice"
    path.write_text(text + EXTRACTED.read_text())
    return path


def deck(common):
    """The model bench's front-end run at the common mode in V, saving the margins of the pair and tails."""
    start, sequence = lane.front_end_sequence()
    times, diff = lane.symbol_waveform(sequence, start)
    stop = start + sequence.size * lane.UI + AFTER
    probes = " ".join(f"@n.{device}.nsg13_lv_nmos[vsat]" for device in DEVICES.values())
    return "\n".join([
        lane.supplies(common),
        lane.CAL_RELEASED,
        lane.transmitter(times, diff, common),
        lane.FRONT_END,
        lane.slicer_load("0"),
        ".control",
        "set num_threads=1",
        f"save all {probes}",
        # Keep the front-end run's 5 ps bound and leave the points unresampled to catch each dip
        f"tran 5p {stop:.6g}",
        "let ctle_out = v(eq_p) - v(eq_n)",
        *(f"let {name} = @n.{device}.nsg13_lv_nmos[vsat]" for name, device in DEVICES.items()),
        "set wr_singlescale",
        "set wr_vecnames",
        f"wrdata margins.txt {' '.join(COLUMNS)}",
        ".endc",
    ])


def least_margins(path):
    """Least margin of the input pair and of the tails over a run, in V, with the device and time of each."""
    try:
        data = waveform.read_wrdata(path, COLUMNS, single_scale=True)
    except waveform.WaveformError as error:
        raise Failure(str(error)) from None
    found = {}
    for group, names in (("pair", PAIR), ("tail", TAIL)):
        name = min(names, key=lambda item: data[item].min())
        index = int(np.argmin(data[name]))
        found[group] = (float(data[name][index]), name.removesuffix("_margin"), float(data["time"][index]))
    return found


def run(corner, common):
    name = f"{corner.name}_vcm_{common:g}"
    folder = lane.run_deck(corner, name, deck(common))
    return name, least_margins(folder / "margins.txt")


def judge(results, expected):
    """Failures of a set of runs: a missing or failed run, or a least margin below 0."""
    failures = [f"{name}: no result" for name in expected if name not in results]
    for name, found in sorted(results.items()):
        if isinstance(found, str):
            failures.append(f"{name}: {found}")
            continue
        for group in ("pair", "tail"):
            value = found.get(group, (math.nan,))[0] if isinstance(found, dict) else math.nan
            if not math.isfinite(value) or value < 0:
                failures.append(f"{name}: {group} margin {value * 1e3:.1f} mV")
    return failures


def draw(top, bottom, title, output):
    """Least pair margin at the top end and least tail margin at the bottom end over one corner's runs."""
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    figure, axes = plt.subplots(2, 1, sharex=True, figsize=(5, 3.8), dpi=100)
    for axis, (label, path), names in ((axes[0], top, PAIR), (axes[1], bottom, TAIL)):
        try:
            data = waveform.read_wrdata(path, COLUMNS, single_scale=True)
        except waveform.WaveformError as error:
            raise Failure(str(error)) from None
        least = np.minimum(data[names[0]], data[names[1]])
        axis.plot(data["time"] * 1e9, least * 1e3, linewidth=0.6)
        axis.axhline(0, color="red", linewidth=0.8, linestyle="--")
        axis.set_ylim(min(0.0, least.min() * 1e3) - 10, least.max() * 1e3 + 10)
        axis.set_ylabel(f"{label} (mV)", fontsize=8)
        axis.grid(True, linewidth=0.3)
    axes[0].set_title(title, fontsize=8)
    axes[1].set_xlabel("time (ns)")
    figure.tight_layout()
    figure.savefig(output, metadata={"Description": "Written by benches/received_edges.py (make received-edges)"})
    plt.close(figure)
    progress(f"wrote {output}")


def main():
    parser = argparse.ArgumentParser(description="Input pair and tail margins on PRBS7 through the channel")
    parser.add_argument("--low", type=float, required=True, help="bottom of the input common-mode range, V")
    parser.add_argument("--high", type=float, required=True, help="top of the input common-mode range, V")
    parser.add_argument("--out", type=Path, default=ROOT / "build/received-edges")
    parser.add_argument("--jobs", type=int, default=JOBS)
    parser.add_argument("--png", type=Path, help="plot of the ss_hot runs at 125 C to write")
    options = parser.parse_args()
    options.out = options.out.resolve()

    # Header, cells and startup file of every run
    options.out.mkdir(parents=True, exist_ok=True)
    try:
        netlist = cells(options.out)
        init = options.out / "spiceinit"
        init.write_text(crossed.spiceinit(crossed.kit()))
        corners = [Corner(name, temperature, options.out, netlist, init)
                   for name in CORNERS for temperature in TEMPERATURES]
    except (Failure, crossed.Failure, OSError, KeyError, ValueError) as error:
        progress(str(error))
        return 1

    # Runs, two at a time
    cases = [(corner, common) for corner in corners for common in (options.low, options.high)]
    expected = [f"{corner.name}_vcm_{common:g}" for corner, common in cases]
    progress(f"{len(cases)} runs, {options.jobs} at once, into {options.out}")
    results = {}

    def attempt(case):
        corner, common = case
        name = f"{corner.name}_vcm_{common:g}"
        try:
            return run(corner, common)
        except (Failure, runs.Failure) as error:
            progress(f"{name} failed: {error}")
            return name, str(error)

    with ThreadPoolExecutor(max_workers=options.jobs) as pool:
        for name, found in pool.map(attempt, cases):
            results[name] = found

    # Table and verdict
    print("| Run | Pair, least mV | Pair device, time ns | Tail, least mV | Tail device, time ns | CPU s |")
    print("|---|---|---|---|---|---|")
    for name in expected:
        found = results.get(name)
        if not isinstance(found, dict):
            print(f"| {name} | failed | | | | |")
            continue
        pair, tail = found["pair"], found["tail"]
        print(f"| {name} | {pair[0] * 1e3:.1f} | {pair[1]}, {pair[2] * 1e9:.2f} | {tail[0] * 1e3:.1f} | "
              f"{tail[1]}, {tail[2] * 1e9:.2f} | {lane.CPU_SECONDS.get(name, math.nan):.0f} |")
    for name in expected:
        found = results.get(name)
        if isinstance(found, dict):
            print(f"{name}.pair_margin_min_v = {found['pair'][0]:.5f}")
            print(f"{name}.tail_margin_min_v = {found['tail'][0]:.5f}")
    print(f"cpu_total_s = {sum(lane.CPU_SECONDS.values()):.0f}")
    failures = judge(results, expected)

    # Plot the corner and temperature that set both ends
    if options.png and not failures:
        corner = "ss_hot_temp_125"
        try:
            draw((f"pair at {options.high:g} V", options.out / f"{corner}_vcm_{options.high:g}/margins.txt"),
                 (f"tail at {options.low:g} V", options.out / f"{corner}_vcm_{options.low:g}/margins.txt"),
                 "make received-edges, ss_hot 125 C, extracted CTLE, least margin", options.png)
        except (Failure, OSError) as error:
            failures.append(f"plot: {error}")
    for failure in failures:
        progress(failure)
    if failures:
        progress(f"{len(failures)} failures in {len(expected)} runs")
        return 1
    progress(f"{2 * len(expected)} least margins, none below 0")
    return 0


if __name__ == "__main__":
    sys.exit(main())
