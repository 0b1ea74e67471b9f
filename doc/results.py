#!/usr/bin/env python3
# Results tables from the sign-off reports

import argparse
import csv
import hashlib
import json
import math
import re
import sys
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
CONFIGURATIONS = ("ovaleye", "ctle")
COMMAND = "make results"

# Tables of each document, by marker name
DOCUMENTS = {
    "README.md": ("ovaleye", "ctle"),
    "doc/datasheet.md": ("ovaleye", "ctle", "dac", "slicer-gain", "power"),
    "doc/link_budget.md": ("budget-figures", "budget-voltage", "budget-timing"),
}

# Bench logs of the model and the lane, in the run of this configuration
BENCH_CONFIGURATION = "ovaleye"
TYPICAL = "tt"

# Sources of the budget items, in the order of the tables. A budget line without a source here
# fails the run, so a new item of the model gets its source written before it is tabled.
VOLTAGE_SOURCES = {
    "Launch amplitude, outer level": "bench transmitter, 800 mVppd into a matched load",
    "PAM4 sub-eye, two of three level steps": "launch amplitude",
    "Channel and pad loss, main cursor": "channel model's S21 with the pads (model)",
    "CTLE gain, main cursor": "front-end run of the model bench, CTLE extracted",
    "CTLE compression": "staircase of the same run, CTLE extracted",
    "ISI of h-1, worst case": "pulse of the front-end run, CTLE extracted, peak distortion in the model",
    "ISI of h1, worst case": "same",
    "ISI of h2, worst case": "same",
    "ISI of the other cursors, worst case": "same",
    "Residual offset after trim": "model, trained around the in-place offsets of `benches/blocks/slicer_offsets.sp`",
    "DAC step, half a step": "threshold step of `benches/blocks/dac_transfer.sp` times the slicers' gain from "
                             "`slicer_offsets.sp`, schematic",
    "Slicer memory and kickback": "half the memory band of the sub-eye's own slicer (its widest fine read plus two "
                                  "fine steps) and the largest kickback between the phases plus its read resolution "
                                  "(one and a half fine steps), from the model bench's own reads in place "
                                  "(`benches/transfer.py`, extracted CTLE, schematic slicers)",
    "Noise, 14 x rms": "`benches/blocks/ctle_noise.sp` (CTLE extracted) and `benches/blocks/slicer_noise.sp` "
                       "(schematic)",
    "Jitter": "stated jitter through the pulse's slopes, model",
}
TIMING_SOURCES = {
    "Unit interval": "2 GBd",
    "ISI closing of the width": "model's noiseless PRBS7 width at the logic's threshold, front-end pulse with the "
                                "CTLE extracted",
    "Skew between the phases": "bench clocks, phase 1 lags by 25 ps",
    "Slicer aperture": "integration window of `benches/blocks/slicer_noise.sp`, schematic",
    "Jitter, 14 x rms plus twice the peak": "stated jitter",
    "Clock path residual": "half the last bisection interval of `benches/blocks/clock_delay.sp`, schematic",
}
BUDGETS = {
    "budget-voltage": ("voltage", "mV", "Sub-eye left", VOLTAGE_SOURCES),
    "budget-timing": ("timing", "ps", "Width left", TIMING_SOURCES),
}
LEFT_SOURCE = "model"

# Figures printed beside the budget lines: name, unit, what it measures
BUDGET_FIGURES = {
    "budget_channel_loss_db": ("dB", "loss of channel and pads at 1 GHz, from the channel model's S21"),
    "budget_ctle_gain_db": ("dB", "CTLE's gain at 1 GHz, the front-end pulse's gain with the channel and pad loss "
                                  "taken out"),
    "budget_channel_cursor_mv": ("mV", "main cursor of one level step through channel and pads"),
    "budget_level_ratio": ("", "smallest level step at the slicer over a third of the outer levels' distance"),
    "budget_width_ui": ("UI", "model's noiseless open width of the budget's sub-eye at its trained threshold"),
}

# Slicer gains printed by the model bench
SLICERS = [f"gain_p{phase}_{name}" for phase in (0, 1) for name in ("lo", "mid", "hi")]

# Supplies of the lane bench: figure, block and supply, instances in rx_lane
POWER_BLOCKS = [
    ("power_ctle_mw", "ctle, with the 20 uA bias (vdd_ctle)", 1),
    ("power_dac_mw", "thr_dac (vdd_dac)", 6),
    ("power_slicer_mw", "slicer (vdd_slicer)", 6),
    ("power_gray_mw", "therm2gray (vdd_gray)", 2),
    ("power_demux_mw", "demux4 (vdd_demux)", 4),
    ("power_clkbuf_mw", "clkbuf (vdd_clkbuf)", 2),
    ("power_divider_mw", "clkdiv4 (vdd_divider)", 1),
    ("power_esd_mw", "pad_esd rail (vdd_esd)", 2),
]
POWER_TOTAL = "power_total_mw"
# A supply below this (mW) carries only leakage and displacement current and is given as a bound
POWER_FLOOR_MW = 1e-4
# The blocks' sum must match the printed total to within this fraction, the rounding of 5 digits
POWER_SUM_TOLERANCE = 1e-3

# The error-rate rows print log10 of a Gaussian-tail estimate, which reaches -500 and below. A
# figure under this exponent is given as a bound, because the model's tails are extrapolated far
# beyond any rate that a simulation could count.
RATE_BOUND_LOG10 = -15

ITEM = re.compile(r"^(?P<figure>-?[\d.]+(?:e[-+]?\d+)?)(?: (?P<unit>\S+))? \((?P<limit>[^)]*)\) at (?P<where>[^;]+)")
STRETCH = re.compile(r"^stretch row (?P<name>\w+), (?P<status>[^:]+): (?P<text>.*)$")
VALUE_COLUMNS = ["row", "where", "value", "unit", "netlist"]


class ResultsError(Exception):
    pass


def progress(text):
    print(f"results: {text}", flush=True)


def number(value):
    return f"{value:.6g}"


def cell(text):
    return str(text).replace("|", "\\|")


def read_json(path):
    if not path.is_file():
        raise ResultsError(f"no report at {path}")
    try:
        report = json.loads(path.read_text())
    except json.JSONDecodeError as error:
        raise ResultsError(f"{path} is not JSON: {error}") from None
    if not isinstance(report, dict):
        raise ResultsError(f"{path} holds no report object")
    for key in ("version", "name", "verdict", "figures", "checks", "inputs"):
        if key not in report:
            raise ResultsError(f"{path} has no '{key}'")
    if "spec" not in report["checks"]:
        raise ResultsError(f"{path} has no spec check")
    return report


def read_values(path):
    """Rows of spec/values.csv as {row: [(where, value, unit)]}, in the file's order."""
    if not path.is_file():
        raise ResultsError(f"no per-corner values at {path}")
    with path.open(newline="") as handle:
        reader = csv.reader(handle)
        header = next(reader, None)
        if header != VALUE_COLUMNS:
            raise ResultsError(f"{path} starts with {header}, not {VALUE_COLUMNS}")
        values = {}
        for line, fields in enumerate(reader, start=2):
            if len(fields) != len(VALUE_COLUMNS):
                raise ResultsError(f"{path} line {line} has {len(fields)} fields")
            row, where, value, unit, _ = fields
            try:
                value = float(value)
            except ValueError:
                raise ResultsError(f"{path} line {line}: '{value}' is not a number") from None
            values.setdefault(row, []).append((where, value, unit))
    if not values:
        raise ResultsError(f"{path} holds no values")
    return values


def configuration_tables(path, key):
    """Every [[key]] table of a configuration and of the files it includes, included files first."""
    if not path.is_file():
        raise ResultsError(f"no configuration at {path}")
    configuration = tomllib.loads(path.read_text())
    tables = []
    includes = configuration.get("include", [])
    for include in [includes] if isinstance(includes, str) else includes:
        tables += configuration_tables(path.parent.parent / include, key)
    return tables + configuration.get(key, [])


def read_configuration(path):
    """Every [[spec]] row of a configuration and the files it includes, by name."""
    return {row["name"]: row for row in configuration_tables(path, "spec")}


def read_corners(path):
    """Names of the configuration's corners, in the order it defines them."""
    corners = [corner["name"] for corner in configuration_tables(path, "corner")]
    if not corners or len(set(corners)) != len(corners):
        raise ResultsError(f"configuration {path} defines the corners {corners}, not distinct ones")
    return corners


def inputs_digest(inputs):
    lines = "".join(f"{path} {digest}\n" for path, digest in sorted(inputs.items()))
    return hashlib.sha256(lines.encode()).hexdigest()[:12]


def row_results(report):
    """Each spec row's report text and status, from its item or, for a stretch row, its note."""
    spec = report["checks"]["spec"]
    results = {}
    for item in spec.get("items", []):
        results[item["name"]] = (item["text"], item["status"])
    for note in spec.get("notes", []):
        match = STRETCH.match(note)
        if match:
            results[match["name"]] = (match["text"], f"stretch, {match['status']}")
    return results


def corners_of(values):
    corners = []
    for entries in values.values():
        for where, _, _ in entries:
            corner = where.split()[0]
            if corner not in corners:
                corners.append(corner)
    return corners


def corner_cell(entries, rate):
    """The values at one corner: one figure, or the least and greatest of several."""
    if not entries:
        return ""
    figures = sorted(value for _, value, _ in entries)
    if figures[0] == figures[-1]:
        text = number(figures[0]) if len(figures) == 1 else f"{number(figures[0])} at all {len(figures)}"
    else:
        points = "samples" if any("sample" in where for where, _, _ in entries) else "points"
        text = f"{number(figures[0])} to {number(figures[-1])} ({len(figures)} {points})"
    if rate:
        text += " " + rate_bound(figures[-1])
    return text


def rate_bound(log10_rate):
    if log10_rate < RATE_BOUND_LOG10:
        return f"(below 1e{RATE_BOUND_LOG10})"
    return f"({10 ** log10_rate:.1e})"


def spec_table(name, report, values, configuration):
    results = row_results(report)
    names = [key.split(".", 1)[1] for key in report["figures"] if key.startswith("spec.")]
    if not names:
        raise ResultsError(f"report {name} has no spec figures")
    corners = corners_of(values)
    lines = ["| Row | Measures | Limit | " + " | ".join(corners) + " | Reported | Unit | Status |",
             "|" + "---|" * (len(corners) + 6)]
    for row in names:
        if row not in results:
            raise ResultsError(f"report {name} gives no result for row {row}")
        if row not in values:
            raise ResultsError(f"values of {name} have no row {row}")
        if row not in configuration:
            raise ResultsError(f"configuration {name} has no row {row}")
        text, status = results[row]
        match = ITEM.match(text)
        if not match:
            raise ResultsError(f"report {name}, row {row}: cannot read '{text}'")
        about = configuration[row].get("about", "")
        rate = about.startswith("log10 of")
        units = {unit for _, _, unit in values[row]}
        if units != {match["unit"] or ""}:
            raise ResultsError(f"row {row} of {name} is in {match['unit']} in the report "
                               f"and {sorted(units)} in its values")
        cells = [corner_cell([entry for entry in values[row] if entry[0].split()[0] == corner], rate)
                 for corner in corners]
        reported = f"{match['figure']} at {match['where']}"
        if rate:
            reported += " " + rate_bound(float(match["figure"]))
        lines.append("| " + " | ".join(cell(text) for text in [f"`{row}`", about, match["limit"], *cells, reported,
                                                                units.pop(), status]) + " |")
    unknown = sorted(set(values) - set(names))
    if unknown:
        raise ResultsError(f"values of {name} hold rows that the report lacks: {', '.join(unknown)}")
    return lines


def check_table(name, report):
    """Every check that judged something, except the spec rows, with its items and figures."""
    rows = {key.split(".", 1)[1] for key in report["figures"] if key.startswith("spec.")}
    lines = ["| Check | Item | Status | Report |", "|---|---|---|---|"]
    for check, result in report["checks"].items():
        if result.get("status") == "n/a":
            continue
        for item in result.get("items", []):
            if check == "spec" and item["name"] in rows:
                continue
            lines.append("| " + " | ".join(cell(text) for text in [check, item["name"], item["status"],
                                                                    item["text"]]) + " |")
        for figure, entry in result.get("figures", {}).items():
            if figure.startswith("spec."):
                continue
            lines.append(f"| {cell(check)} | `{cell(figure)}` | {cell(result['status'])} | "
                         f"{number(entry['value'])} |")
    return lines


def block(name, run, label, configurations):
    """The generated lines of one configuration, between its markers."""
    folder = run / name
    report = read_json(folder / "report.json")
    if report["name"] != name:
        raise ResultsError(f"{folder / 'report.json'} is the report of {report['name']}")
    values = read_values(folder / "spec/values.csv")
    configuration = read_configuration(configurations / f"{name}.toml")
    spec = report["checks"]["spec"]
    release = "a release run" if report.get("release") else "not a release run"
    lines = [f"Generated by `{COMMAND}` from {label}, `{name}/report.json` and `{name}/spec/values.csv`. "
             f"Signoff {report['version']} gave the verdict {report['verdict']} ({release}), and its spec "
             f"check took {spec.get('seconds', 0):,.1f} s. The report's {len(report['inputs'])} input hashes "
             f"give the digest {inputs_digest(report['inputs'])} (SHA-256 of the sorted lines PATH HASH).",
             ""]
    if report.get("not_run"):
        lines += [f"Not run: {', '.join(report['not_run'])}.", ""]
    lines += spec_table(name, report, values, configuration)
    lines += [""] + check_table(name, report)
    return lines


class BenchLog:
    """The figures and budget lines that one bench printed at one corner."""

    FIRST = re.compile(r"^lane: (?P<bench>\w+) at (?P<corner>\w+)$")
    FIGURE = re.compile(r"^(?P<name>[A-Za-z]\w*) = (?P<value>\S+)$")
    BUDGET = re.compile(r"^budget, (?P<budget>\w+): (?P<name>.+): (?P<value>\S+) (?P<unit>\S+)$")

    def __init__(self, path, bench, corner):
        if not path.is_file():
            raise ResultsError(f"no {bench} log at {path}")
        self.path = path
        lines = path.read_text(errors="replace").splitlines()

        # Check that the log is the one of its folder
        first = self.FIRST.match(lines[0]) if lines else None
        if not first or (first["bench"], first["corner"]) != (bench, corner):
            raise ResultsError(f"{path} does not begin as the log of {bench} at {corner}")

        # Collect the figures as text and the budget lines as numbers
        self.figures = {}
        self.budgets = {}
        for index, line in enumerate(lines, start=1):
            if line.startswith("budget, "):
                match = self.BUDGET.match(line)
                if not match:
                    raise ResultsError(f"{path} line {index}: cannot read the budget line '{line}'")
                value = self.number(match["value"], f"line {index}")
                self.budgets.setdefault(match["budget"], []).append((match["name"], value, match["unit"]))
                continue
            match = self.FIGURE.match(line)
            if match:
                if match["name"] in self.figures:
                    raise ResultsError(f"{path} prints {match['name']} twice")
                self.figures[match["name"]] = match["value"]

    def number(self, text, where):
        try:
            value = float(text)
        except ValueError:
            value = math.nan
        if not math.isfinite(value):
            raise ResultsError(f"{self.path}, {where}: '{text}' is not a number")
        return value

    def figure(self, name):
        if name not in self.figures:
            raise ResultsError(f"{self.path} prints no {name}")
        return self.number(self.figures[name], name)

    def budget(self, title):
        if title not in self.budgets:
            raise ResultsError(f"{self.path} prints no {title} budget")
        return self.budgets[title]


def read_logs(run, bench, corners):
    """The bench's log at each corner, by corner."""
    folder = Path(run) / BENCH_CONFIGURATION / "spec" / bench
    found = sorted(path.name for path in folder.iterdir() if path.is_dir()) if folder.is_dir() else []
    unknown = [name for name in found if name not in corners]
    if unknown:
        raise ResultsError(f"{folder} holds runs at {', '.join(unknown)}, which are not corners of "
                           f"{BENCH_CONFIGURATION}")
    return {corner: BenchLog(folder / corner / "command.log", bench, corner) for corner in corners}


def signed(value, unit, digits=2):
    """value rounded, without the minus sign of a negative zero."""
    return f"{round(value, digits) + 0.0:.{digits}f} {unit}"


def budget_table(title, unit, left_name, sources, logs):
    """One budget's items at every corner, in the order of sources, then the line that is left."""
    corners = list(logs)
    items = {}
    lefts = {}
    for corner, log in logs.items():
        lines = log.budget(title)
        *body, (name, value, line_unit) = lines
        if not name.startswith(left_name):
            raise ResultsError(f"{log.path}: the {title} budget ends with '{name}', not '{left_name}'")
        lefts[corner] = (name.removeprefix(left_name).lstrip(", "), value)
        for name, value, line_unit in lines:
            if line_unit != unit:
                raise ResultsError(f"{log.path}: budget line '{name}' is in {line_unit}, not {unit}")
        names = [name for name, _, _ in body]
        unknown = [name for name in names if name not in sources]
        if unknown:
            raise ResultsError(f"{log.path}: the budget line '{unknown[0]}' has no source in doc/results.py")
        missing = [name for name in sources if name not in names]
        if missing:
            raise ResultsError(f"{log.path} has no {title} budget line '{missing[0]}'")
        if len(set(names)) != len(names):
            raise ResultsError(f"{log.path} repeats a {title} budget line")
        for name, value, _ in body:
            items.setdefault(name, {})[corner] = value

    lines = ["| Item | " + " | ".join(corners) + " | Source |", "|" + "---|" * (len(corners) + 2)]
    for name, source in sources.items():
        cells = [signed(items[name][corner], unit) for corner in corners]
        lines.append("| " + " | ".join(cell(text) for text in [name, *cells, source]) + " |")

    # Name the sub-eye once when every corner leaves the same one
    eyes = {eye for eye, _ in lefts.values()}
    label = left_name + (f", {eyes.pop()}" if len(eyes) == 1 and "" not in eyes else "")
    cells = [signed(value, unit) + (f" ({eye})" if left_name == label and eye else "")
             for eye, value in (lefts[corner] for corner in corners)]
    lines.append("| " + " | ".join(f"**{cell(text)}**" for text in [label, *cells]) + f" | {LEFT_SOURCE} |")
    return lines


def budget_figure_table(logs):
    """The figures that the model bench prints beside its budget lines, at every corner."""
    corners = list(logs)
    for log in logs.values():
        unknown = [name for name in log.figures if name.startswith("budget_") and name not in BUDGET_FIGURES]
        if unknown:
            raise ResultsError(f"{log.path}: the figure {unknown[0]} is not described in doc/results.py")
    lines = ["| Figure | Measures | " + " | ".join(corners) + " | Unit |", "|" + "---|" * (len(corners) + 3)]
    for name, (unit, about) in BUDGET_FIGURES.items():
        cells = [f"{logs[corner].figure(name):.3f}" for corner in corners]
        lines.append("| " + " | ".join(cell(text) for text in [f"`{name}`", about, *cells, unit]) + " |")
    return lines


def dac_table(logs):
    lines = ["| Corner | Step per code | Time constant |", "|---|---|---|"]
    for corner, log in logs.items():
        lines.append(f"| {corner} | {log.figure('dac_step_mv'):.2f} mV | {log.figure('dac_tau_ps') / 1e3:.1f} ns |")
    return lines


def slicer_gain_table(logs):
    lines = ["| Corner | Slicer gain below code 64, six slicers | Mean | Threshold step per code |", "|---|---|---|---|"]
    for corner, log in logs.items():
        gains = [log.figure(name) for name in SLICERS]
        lines.append(f"| {corner} | {min(gains):.2f} to {max(gains):.2f} | {sum(gains) / len(gains):.2f} | "
                     f"{log.figure('threshold_step_mv'):.2f} mV |")
    return lines


def milliwatts(value):
    if abs(value) < POWER_FLOOR_MW:
        return f"under {POWER_FLOOR_MW * 1e3:g} uW"
    return f"{value:#.3g} mW"


def power_table(logs):
    """Each supply of the lane at every corner, with its share of the whole lane at tt."""
    corners = list(logs)
    if TYPICAL not in logs:
        raise ResultsError(f"the power table needs the lane at {TYPICAL}")
    names = [name for name, _, _ in POWER_BLOCKS]
    for log in logs.values():
        unknown = [name for name in log.figures
                   if name.startswith("power_") and name not in names and name != POWER_TOTAL]
        if unknown:
            raise ResultsError(f"{log.path}: the supply {unknown[0]} has no row in doc/results.py")
        total = log.figure(POWER_TOTAL)
        blocks = sum(log.figure(name) for name in names)
        if not math.isclose(blocks, total, rel_tol=POWER_SUM_TOLERANCE):
            raise ResultsError(f"{log.path}: the supplies add up to {blocks:.6g} mW, not {POWER_TOTAL} {total:.6g}")

    typical = logs[TYPICAL]
    lines = ["| Block (supply) | Count | " + " | ".join(corners) + f" | Each at {TYPICAL} | Share at {TYPICAL} |",
             "|" + "---|" * (len(corners) + 4)]
    for name, label, count in POWER_BLOCKS:
        cells = [milliwatts(logs[corner].figure(name)) for corner in corners]
        each = milliwatts(typical.figure(name) / count)
        share = signed(100 * typical.figure(name) / typical.figure(POWER_TOTAL), "%", digits=1)
        lines.append("| " + " | ".join([label, str(count), *cells, each, share]) + " |")
    cells = [milliwatts(logs[corner].figure(POWER_TOTAL)) for corner in corners]
    lines.append("| " + " | ".join(["Whole lane", "", *cells, "", "100 %"]) + " |")
    cells = [f"{logs[corner].figure('energy_pj_per_bit'):.2f} pJ" for corner in corners]
    lines.append("| " + " | ".join(["Energy per bit at 4 Gb/s", "", *cells, "", ""]) + " |")
    return lines


def log_blocks(run, label, configurations):
    """The generated lines of the tables taken from the model and lane logs, by marker name."""
    corners = read_corners(Path(configurations) / f"{BENCH_CONFIGURATION}.toml")
    logs = {}
    for bench in ("model", "lane"):
        progress(f"reading the {bench} logs of {run / BENCH_CONFIGURATION}")
        logs[bench] = read_logs(run, bench, corners)

    def header(bench):
        where = ", ".join(corners[:-1]) + f" and {corners[-1]}" if len(corners) > 1 else corners[0]
        return [f"Generated by `{COMMAND}` from {label}, `{BENCH_CONFIGURATION}/spec/{bench}/CORNER/command.log` "
                f"at {where}.", ""]

    blocks = {name: header("model") + budget_table(title, unit, left, sources, logs["model"])
              for name, (title, unit, left, sources) in BUDGETS.items()}
    blocks["budget-figures"] = header("model") + budget_figure_table(logs["model"])
    blocks["dac"] = header("model") + dac_table(logs["model"])
    blocks["slicer-gain"] = header("model") + slicer_gain_table(logs["model"])
    blocks["power"] = header("lane") + power_table(logs["lane"])
    return blocks


def replace(text, name, lines, document):
    """text with the lines between the markers of name replaced, markers kept."""
    begin = f"<!-- results {name} begin -->"
    end = f"<!-- results {name} end -->"
    if text.count(begin) != 1 or text.count(end) != 1 or text.index(begin) > text.index(end):
        raise ResultsError(f"{document} needs one '{begin}' and one '{end}' after it")
    head, rest = text.split(begin)
    _, tail = rest.split(end)
    return head + begin + "\n" + "\n".join(lines) + "\n" + end + tail


def generate(run, label=None, root=ROOT, documents=DOCUMENTS, configurations=None):
    run = Path(run)
    configurations = Path(configurations or root / "signoff")
    label = label or f"the sign-off run in `{run}`"
    blocks = {}
    for name in CONFIGURATIONS:
        progress(f"reading {run / name}")
        blocks[name] = block(name, run, label, configurations)
    blocks.update(log_blocks(run, label, configurations))

    # Read every document before writing any, so a missing marker leaves all of them as they were
    updated = {}
    for document, names in documents.items():
        text = (Path(root) / document).read_text()
        for name in names:
            text = replace(text, name, blocks[name], document)
        updated[document] = text
    for document, text in updated.items():
        (Path(root) / document).write_text(text)
        progress(f"wrote {document}")
    return blocks


def main():
    parser = argparse.ArgumentParser(description="Write the results tables of the README, the datasheet and the "
                                                 "link budget")
    parser.add_argument("run", nargs="?", default="build/signoff", help="sign-off run folder (default build/signoff)")
    parser.add_argument("--label", help="what the run was, for example 'the CI run of commit becbac1'")
    arguments = parser.parse_args()
    try:
        generate(arguments.run, arguments.label)
    except (ResultsError, OSError, KeyError, TypeError, tomllib.TOMLDecodeError) as error:
        print(f"results: failed: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
