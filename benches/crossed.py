#!/usr/bin/env python3
# Ovaleye crossed corners

import argparse
import math
import os
import re
import sys
import time
import tomllib
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

import runs

ROOT = Path(__file__).resolve().parent.parent
OUT = ROOT / "build/crossed"
CONFIG = "signoff/ovaleye.toml"
CELLS = ["pad_esd", "rx_term", "ctle", "slicer", "thr_dac", "therm2gray", "demux4", "clkbuf", "clkdiv4"]
LANE_INCLUDES = ["spice/rx_phase.spice", "spice/rx_lane.spice", "spice/channel.spice"]
MINUTES = 30
JOBS = 3
SAMPLES = 3
DAC_ZERO = 64
DAC_STEP_MV = (3.6, 4.5)
MIRROR_TOLERANCE = 0.002

ERROR = re.compile(r"^\s*((error|fatal)\b(?!\s*=)|error:)|simulation\(s\) aborted|interrupted due to error|"
                   r"timestep too small|no such command|is not a valid .* line, ignored|^undefined parameter|"
                   r"unable to open input file|^too (few|many) parameters for subcircuit|"
                   r"^warning(?: from checkvalid| ?: (?:upper|lower) limit| : IC on non-existent node)", re.I)
FAILED_MEASURE = re.compile(r"\s*(error: measure\s+\S+|\.?meas(ure)?\s+\w+\s+\S+.*failed!)", re.I)
VALUE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*(\S+)\s*$")


class Failure(Exception):
    pass


def progress(text):
    # One write a line, so that lines of parallel cases do not run together
    sys.stderr.write(f"crossed: {text}\n")
    sys.stderr.flush()


@dataclass(frozen=True)
class Point:
    name: str
    label: str
    process: str
    vdd: float
    temp: float
    res: str
    cap: str
    hbt: str
    corner: str = ""
    at: tuple = ()

    @property
    def locked(self):
        return bool(self.corner)


@dataclass(frozen=True)
class Check:
    figure: str
    least: float = -math.inf
    most: float = math.inf
    above: float = -math.inf

    def met(self, figures):
        value = figures.get(self.figure, math.nan)
        return math.isfinite(value) and self.least <= value <= self.most and value > self.above

    def text(self):
        if self.above > -math.inf:
            return f"{self.figure} > {self.above:g}"
        if self.least == self.most:
            return f"{self.figure} = {self.least:g}"
        if self.least > -math.inf and self.most < math.inf:
            return f"{self.figure} {self.least:g} to {self.most:g}"
        if self.least > -math.inf:
            return f"{self.figure} >= {self.least:g}"
        if self.most < math.inf:
            return f"{self.figure} <= {self.most:g}"
        return f"{self.figure} printed"


@dataclass(frozen=True)
class Bench:
    name: str
    blocks: str
    deck: str
    checks: tuple
    shown: tuple
    post: str = ""
    block_deck: bool = False
    samples: int = 0
    points: tuple = ()


@dataclass
class Case:
    bench: Bench
    point: Point
    mirror: bool = False
    figures: dict = field(default_factory=dict)
    failures: list = field(default_factory=list)
    cpu: float = 0.0
    wall: float = 0.0
    ran: bool = False

    @property
    def name(self):
        return f"{self.bench.name}@{self.point.name}" + ("+header" if self.mirror else "")

    @property
    def folder(self):
        return OUT / self.bench.name / (self.point.name + ("_header" if self.mirror else ""))

    @property
    def through_signoff(self):
        return self.point.locked and not self.bench.block_deck and not self.mirror

    def command(self):
        if self.through_signoff:
            at = " ".join(f"--at {item}" for item in self.point.at)
            samples = f" --samples {self.bench.samples}" if self.bench.samples else ""
            return f"signoff sim {CONFIG} {self.bench.name} --corner {self.point.corner} {at}{samples}"
        return f"python3 benches/crossed.py --case {self.name}"


# Crossings of the specification's ranges, and the passives against the transistors
POINTS = [
    Point("slow_cold", "ss_hot at -40 C (ss, 1.14 V, res, cap and hbt wcs)", "ss", 1.14, -40, "wcs", "wcs", "wcs", "ss_hot", ("temp=-40",)),
    Point("fast_hot_low", "ff_cold at 125 C and 1.14 V (ff, res, cap and hbt bcs)", "ff", 1.14, 125, "bcs", "bcs", "bcs", "ff_cold", ("temp=125", "vdd=1.14")),
    Point("ss_rc_bcs_cold", "ss, 1.14 V, -40 C, res and cap bcs, hbt wcs", "ss", 1.14, -40, "bcs", "bcs", "wcs"),
    Point("ss_rc_bcs_hot", "ss, 1.14 V, 125 C, res and cap bcs, hbt wcs", "ss", 1.14, 125, "bcs", "bcs", "wcs"),
    Point("ff_rc_wcs_cold", "ff, 1.26 V, -40 C, res and cap wcs, hbt bcs", "ff", 1.26, -40, "wcs", "wcs", "bcs"),
    Point("ff_rc_wcs_hot", "ff, 1.26 V, 125 C, res and cap wcs, hbt bcs", "ff", 1.26, 125, "wcs", "wcs", "bcs"),
]

BENCHES = [
    Bench("offset", "slicer, thr_dac, clkbuf, ctle bias", "benches/offset.sp", (Check("trimmed_mv", most=10), Check("untrimmed_mv")),
          ("trimmed_mv", "untrimmed_mv"), samples=SAMPLES,
          points=("slow_cold", "fast_hot_low", "ss_rc_bcs_hot", "ff_rc_wcs_cold")),
    Bench("demux", "demux4, clkdiv4, therm2gray, clkbuf", "benches/demux.sp",
          (Check("shift_to_load_ps", least=200), Check("word_errors", most=0), Check("word_bits", 80, 80)),
          ("shift_to_load_ps", "word_errors", "setup_ps", "hold_ps")),
    Bench("ctle", "ctle", "benches/ctle.sp", (Check("peaking_db", least=6),),
          ("peaking_db", "dc_gain_db", "tail_min_v", "level_ratio"), post="ctle"),
    Bench("input", "pad_esd, rx_term", "benches/input.sp", (Check("return_loss_db", least=10),),
          ("return_loss_db",), post="input"),
    Bench("dac_transfer", "thr_dac, ctle bias", "benches/blocks/dac_transfer.sp",
          (Check("dac_step_mv", *DAC_STEP_MV), Check("dac_step_min_mv", above=0)),
          ("dac_step_mv", "dac_step_min_mv", "dac_step_max_mv", "dac_low_mv", "dac_high_mv"), block_deck=True),
    # The reach at the 125 C crossings, where the DAC reaches least. The range left needs the lane's
    # outer thresholds and the offset bench's untrimmed offsets, which run at the locked corners only,
    # so the deck runs behind the generated header without its post script.
    Bench("dac_range", "slicer, thr_dac, clkbuf, therm2gray, ctle bias", "benches/dac_range.sp",
          (Check("reach_low_mv", above=0), Check("reach_high_mv", above=0)),
          ("reach_low_mv", "reach_high_mv", "gain_low", "gain_high", "dac_low_mv", "dac_high_mv", "ctle_common_v"),
          block_deck=True, points=("fast_hot_low", "ss_rc_bcs_hot")),
    Bench("clock_delay", "slicer, clkbuf", "benches/blocks/clock_delay.sp",
          (Check("clk_to_q_ps"), Check("clock_delay_ps")),
          ("clock_delay_ps", "clock_delay_resolution_ps", "clk_to_q_ps", "clock_buffer_delay_ps"), block_deck=True),
]

# Own-header runs that must repeat signoff's figures at the same point
MIRRORS = [("input", "slow_cold"), ("ctle", "slow_cold")]


# Header and cells

def kit():
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise Failure("PDK_ROOT is not set")
    folder = Path(root) / "ihp-sg13g2/libs.tech/ngspice"
    if not (folder / "models/cornerMOSlv.lib").is_file():
        raise Failure(f"{folder} holds no corner libraries")
    return folder


def header(point, folder, seed=0):
    """The lines signoff writes for a corner, with this point's own passive libraries. A seed draws mismatch."""
    models = folder / "models"
    end = "_mismatch" if seed else ""
    diode = point.process if point.process in ("ss", "ff") else "tt"
    sections = [("MOSlv", f"mos_{point.process}{end}"), ("MOShv", f"mos_{point.process}{end}"), ("RES", f"res_{point.res}{end}"),
                ("CAP", f"cap_{point.cap}{end}"), ("HBT", f"hbt_{point.hbt}{end}"), ("DIO", f"dio_{diode}")]
    lines = [f".lib {models}/corner{library}.lib {section}" for library, section in sections]
    lines += [f".include {models}/sg13g2_bondpad.lib", f".option seed={seed or 1}", f".temp {point.temp:g}",
              f".param vdd={point.vdd:g}"]
    return "\n".join(lines) + "\n"


def same_header(ours, theirs):
    """Compare two headers card by card, numbers by value."""
    def cards(text):
        found = []
        for line in text.split("\n"):
            words = line.split()
            if not words or words[0].startswith("*"):
                continue
            found.append([float(word) if re.fullmatch(r"-?\d+(\.\d*)?", word) else word for word in
                          re.split(r"[\s=]+", line.strip())])
        return found
    return cards(ours) == cards(theirs)


def signoff_header(run_deck):
    """The header lines of a deck that signoff wrote, between its title and the cells."""
    lines = run_deck.read_text().split("\n")
    if ".include cells.spice" not in lines:
        raise Failure(f"{run_deck} does not include cells.spice")
    return "\n".join(lines[1:lines.index(".include cells.spice")]) + "\n"


def drawn_cells(config=ROOT / CONFIG):
    """Each drawn cell of a configuration and the extracted netlist that signoff simulates in its place."""
    drawn, pending = {}, [Path(config)]
    while pending:
        path = pending.pop()
        if not path.is_file():
            raise Failure(f"{path} is missing")
        try:
            settings = tomllib.loads(path.read_text())
        except tomllib.TOMLDecodeError as error:
            raise Failure(f"{path}: {error}") from None
        includes = settings.get("include", [])
        pending += [ROOT / name for name in ([includes] if isinstance(includes, str) else includes)]
        for cell in settings.get("cell", []):
            if "layout" not in cell:
                continue

            # Only a netlist the project extracts itself can be put in the generated header's cells
            if "extracted" not in cell:
                raise Failure(f"drawn cell {cell.get('name')} of {path} has no extracted netlist to simulate")
            if cell.get("name") not in CELLS:
                raise Failure(f"drawn cell {cell.get('name')} of {path} is not one of the sweep's cells")
            drawn[cell["name"]] = ROOT / cell["extracted"]
    return drawn


def cells(netlists, drawn=None):
    """The nine leaf netlists as one file, each top .subckt line restored, a drawn cell's extraction in place of its schematic."""
    drawn = drawn or {}
    parts = ["* Ovaleye cells from build/xschem and the drawn cells' extractions, written by benches/crossed.py"]
    for cell in CELLS:
        path = drawn.get(cell, netlists / f"{cell}.spice")
        if not path.is_file():
            raise Failure(f"{path} is missing; run make netlists layout")
        text = re.sub(r"(?m)^\*\*\.(subckt|ends)\b", r".\1", path.read_text())
        if not re.search(rf"(?m)^\.subckt {cell}\s", text):
            raise Failure(f"{path} has no .subckt {cell} line")
        parts.append("\n".join(line for line in text.split("\n") if line.strip().lower() != ".end"))
    return "\n".join(parts) + "\n"


def spiceinit(folder):
    osdi = sorted((folder / "osdi").glob("*.osdi"))
    if not osdi:
        raise Failure(f"{folder / 'osdi'} holds no compiled models")
    lines = ["set num_threads=1", "set ng_nomodcheck", "set norefvalue", "set numdgt=10"]
    lines += [f"osdi {path}" for path in osdi]
    lines += [f"setcs sourcepath = ( $sourcepath '{ROOT}' )"]
    return "\n".join(lines) + "\n"


def deck_body(path):
    """A deck less its title line and .end, as signoff takes it."""
    lines = path.read_text().split("\n")
    return "\n".join(line for line in lines[1:] if line.strip().lower() != ".end")


# Logs and figures

def log_errors(text):
    return [line.strip() for line in text.split("\n") if ERROR.search(line) or FAILED_MEASURE.match(line)]


def figures_of(text):
    """Every 'name = number' line of a log, the last value of each name."""
    found = {}
    for line in text.split("\n"):
        match = VALUE.match(line)
        if not match:
            continue
        try:
            found[match[1].lower()] = float(match[2].rstrip(","))
        except ValueError:
            continue
    return found


def dac_figures(path):
    """Mean, smallest and largest step and the range each side of code 64, in mV."""
    if not path.is_file():
        raise Failure(f"{path} is missing")
    try:
        table = np.loadtxt(path, ndmin=2)
    except ValueError as error:
        raise Failure(f"{path}: {error}") from None
    if table.shape != (128, 2) or not np.all(np.diff(table[:, 0]) == 1) or not np.all(np.isfinite(table)):
        raise Failure(f"{path} holds {table.shape} values, not 128 codes in order")
    threshold = table[:, 1] * 1e3
    steps = np.diff(threshold)
    return {"dac_step_mv": float((threshold[-1] - threshold[0]) / 127), "dac_step_min_mv": float(steps.min()),
            "dac_step_max_mv": float(steps.max()), "dac_low_mv": float(threshold[0] - threshold[DAC_ZERO]),
            "dac_high_mv": float(threshold[-1] - threshold[DAC_ZERO])}


# Runs

def run(command, folder, log, environment=None, minutes=MINUTES):
    """Run one process to its end and return its exit code and CPU seconds, its children included."""
    try:
        return runs.run(command, folder, log, environment, minutes)
    except runs.TimeOut as error:
        raise Failure(str(error)) from None


def run_signoff(case):
    """One signoff sim at a locked corner moved by --at, one ngspice at a time. Returns a log text for each run."""
    command = ["signoff", "sim", CONFIG, case.bench.name, "--corner", case.point.corner, "-j", "1", "--out", str(case.folder)]
    for item in case.point.at:
        command += ["--at", item]
    if case.bench.samples:
        command += ["--samples", str(case.bench.samples)]
    case.folder.parent.mkdir(parents=True, exist_ok=True)
    log = case.folder.parent / f"{case.point.name}.signoff.log"
    code, case.cpu = run(command, ROOT, log, minutes=MINUTES * max(1, case.bench.samples))
    runs = sorted((case.folder / "spec" / case.bench.name).glob("*/run.log"))
    if len(runs) != max(1, case.bench.samples):
        raise Failure(f"signoff sim left {len(runs)} runs of {case.bench.name}; see {log}")

    # Check each run's header against the generated one, seed included
    texts, seeds = [], []
    for run_log in runs:
        theirs = signoff_header(run_log.with_suffix(".sp"))
        seed = int(re.search(r"(?m)^\.option seed=(\d+)", theirs)[1]) if case.bench.samples else 0
        if not same_header(header(case.point, kit(), seed), theirs):
            raise Failure(f"signoff's header in {run_log.with_suffix('.sp')} differs from the generated one")
        seeds.append(seed)
        text = run_log.read_text(errors="replace")
        post = run_log.parent / "post.log"
        if case.bench.post:
            if not post.is_file():
                raise Failure(f"signoff sim ran no post script; see {log}")
            text += "\n" + post.read_text(errors="replace")
        texts.append((run_log.parent, text))
    if case.bench.samples and sorted(seeds) != list(range(1, case.bench.samples + 1)):
        raise Failure(f"signoff drew seeds {sorted(seeds)}, not 1 to {case.bench.samples}")
    case.failures += [f"signoff sim exit code {code}; see {log}"] * (code != 0)
    return texts


def run_header(case, netlists, drawn, folder):
    """The bench's deck behind this point's own header, as signoff or the lane bench would run it."""
    texts = []
    for seed in range(1, case.bench.samples + 1) if case.bench.samples else [0]:
        place = case.folder / f"sample_{seed}" if seed else case.folder
        place.mkdir(parents=True, exist_ok=True)
        (place / "header.spice").write_text(header(case.point, folder, seed))
        (place / "cells.spice").write_text(cells(netlists, drawn))

        # Block decks as the lane bench includes them, sign-off decks as signoff does
        lines = [f"* Ovaleye {case.bench.name} at {case.point.name}" + (f" sample {seed}" if seed else ""),
                 '.include "header.spice"', '.include "cells.spice"']
        if case.bench.block_deck:
            lines += [f'.include "{ROOT / path}"' for path in LANE_INCLUDES]
            lines += [deck_body(ROOT / case.bench.deck)]
        else:
            lines += [deck_body(ROOT / case.bench.deck), f".param vdd={case.point.vdd:g}"]
        deck = place / f"{case.bench.name}.sp"
        deck.write_text("\n".join([*lines, ".end", ""]))

        environment = os.environ | {"SPICE_USERINIT_DIR": str(OUT / "spice"), "PDK": "ihp-sg13g2"}
        log = place / f"{case.bench.name}.log"
        code, cpu = run(["stdbuf", "-oL", "ngspice", "-b", deck.name], place, log, environment)
        case.cpu += cpu
        text = log.read_text(errors="replace")
        errors = log_errors(text)
        if code != 0 or errors:
            raise Failure(f"ngspice {case.name} failed ({errors[0] if errors else f'exit code {code}'}); see {log}")

        # Post script with the run folder as signoff gives it
        if case.bench.post:
            post = place / "post.log"
            environment = os.environ | {"SIGNOFF_DIR": str(place), "PYTHONPATH": str(ROOT / "model")}
            code, cpu = run([sys.executable, "-m", "ovaleye.frontend", case.bench.post], ROOT, post, environment)
            case.cpu += cpu
            if code != 0:
                raise Failure(f"post script of {case.name} failed; see {post}")
            text += "\n" + post.read_text(errors="replace")
        texts.append((place, text))
    return texts


def worst(samples):
    """Largest value of each figure over the samples, and how many printed it."""
    names = set().union(*samples)
    figures = {name: max(sample.get(name, math.inf) for sample in samples) for name in names}
    figures["samples"] = float(len(samples))
    return figures


def run_case(case, netlists, drawn, folder):
    started = time.time()
    progress(f"{case.name} started ({case.point.label})")
    try:
        if not (ROOT / case.bench.deck).is_file():
            raise Failure(f"{case.bench.deck} does not exist")
        texts = run_signoff(case) if case.through_signoff else run_header(case, netlists, drawn, folder)
        samples = []
        for place, text in texts:
            figures = figures_of(text)
            if case.bench.name == "dac_transfer":
                figures |= dac_figures(place / "dac_transfer.txt")
            samples.append(figures)
        case.figures = worst(samples) if case.bench.samples else samples[0]
        case.ran = True
        case.failures += [f"{check.text()} not met" for check in case.bench.checks if not check.met(case.figures)]
    except Failure as error:
        case.failures.append(str(error))
    case.wall = time.time() - started
    shown = ", ".join(f"{name} {case.figures[name]:.4g}" for name in case.bench.shown if name in case.figures)
    verdict = "met" if not case.failures else "FAILED: " + "; ".join(case.failures)
    progress(f"{case.name} done in {case.wall:.0f} s, {case.cpu:.0f} CPU s: {shown or 'no figures'}; {verdict}")
    return case


def compare_mirrors(cases):
    """Check that each own-header run repeats signoff's figures at the same point."""
    for mirror in (case for case in cases if case.mirror):
        original = next((case for case in cases if case.bench is mirror.bench and case.point is mirror.point
                         and not case.mirror), None)
        if original is None or not original.ran or not mirror.ran:
            mirror.failures.append("no signoff run at the same point to compare with")
            continue
        for name in mirror.bench.shown:
            ours, theirs = mirror.figures.get(name, math.nan), original.figures.get(name, math.nan)
            if not math.isclose(ours, theirs, rel_tol=MIRROR_TOLERANCE, abs_tol=1e-9):
                mirror.failures.append(f"{name} {ours:.6g} differs from signoff's {theirs:.6g}")


# Table

def cell_text(case):
    return ", ".join(f"{name} = {case.figures[name]:.4g}" for name in case.bench.shown if name in case.figures) or "none"


def table(cases, cpu, wall):
    lines = ["# Crossed corners, written by benches/crossed.py", "",
             f"{len(cases)} cases, {sum(not case.failures for case in cases)} met, "
             f"{cpu / 60:.1f} CPU minutes, {wall / 60:.1f} minutes of wall time.", "",
             "| Blocks | Bench | Crossing | Figures | Limits | Result | CPU s | Command |",
             "|---|---|---|---|---|---|---|---|"]
    for case in cases:
        limits = "; ".join(check.text() for check in case.bench.checks)
        if case.mirror:
            limits = f"same figures as signoff within {MIRROR_TOLERANCE:.1%}"
        result = "met" if not case.failures else "failed: " + "; ".join(case.failures)
        lines.append(f"| {case.bench.blocks} | {case.bench.name} | {case.point.label} | {cell_text(case)} | {limits} | "
                     f"{result} | {case.cpu:.0f} | `{case.command()}` |")
    return "\n".join(lines) + "\n"


def all_cases():
    cases = [Case(bench, point) for bench in BENCHES for point in POINTS if not bench.points or point.name in bench.points]
    benches = {bench.name: bench for bench in BENCHES}
    points = {point.name: point for point in POINTS}
    cases += [Case(benches[bench], points[point], mirror=True) for bench, point in MIRRORS]
    return cases


def main():
    parser = argparse.ArgumentParser(description="Ovaleye blocks at the crossed corners")
    parser.add_argument("--case", action="append", help="run only this case, BENCH@POINT (repeatable)")
    parser.add_argument("--jobs", type=int, default=JOBS, help=f"cases at once, at most {JOBS}")
    parser.add_argument("--list", action="store_true", help="list the cases and stop")
    options = parser.parse_args()

    cases = all_cases()
    if options.list:
        for case in cases:
            print(f"{case.name:34} {case.command()}")
        return 0
    if options.case:
        unknown = set(options.case) - {case.name for case in cases}
        if unknown:
            progress(f"unknown cases: {', '.join(sorted(unknown))}")
            return 2
        wanted = set(options.case)
        wanted |= {case.name.removesuffix("+header") for case in cases if case.mirror and case.name in wanted}
        cases = [case for case in cases if case.name in wanted]
    if not 1 <= options.jobs <= JOBS:
        progress(f"--jobs must be 1 to {JOBS}")
        return 2

    # Shared header parts
    try:
        folder = kit()
        netlists = ROOT / "build/xschem"
        drawn = drawn_cells()
        cells(netlists, drawn)
        (OUT / "spice").mkdir(parents=True, exist_ok=True)
        (OUT / "spice/.spiceinit").write_text(spiceinit(folder))
    except Failure as error:
        progress(str(error))
        return 1

    # Cases, the longest benches first
    progress(f"{len(cases)} cases, {options.jobs} at once")
    started = time.time()
    with ThreadPoolExecutor(max_workers=options.jobs) as pool:
        done = list(pool.map(lambda case: run_case(case, netlists, drawn, folder), cases))
    compare_mirrors(done)
    cpu = sum(case.cpu for case in done)
    wall = time.time() - started

    # Table and verdict
    OUT.mkdir(parents=True, exist_ok=True)
    (OUT / "results.md").write_text(table(done, cpu, wall))
    failed = [case for case in done if case.failures]
    progress(f"{len(done) - len(failed)} of {len(done)} cases met, {cpu / 60:.1f} CPU minutes, "
             f"{wall / 60:.1f} minutes; table in {(OUT / 'results.md').relative_to(ROOT)}")
    for case in failed:
        progress(f"failed {case.name}: {'; '.join(case.failures)}")
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
