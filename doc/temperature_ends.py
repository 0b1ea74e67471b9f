#!/usr/bin/env python3
# Temperature-end record

import argparse
import re
import sys
from pathlib import Path

from results import ResultsError, replace

ROOT = Path(__file__).resolve().parent.parent
MARKER = "temperature-ends"

# Runs of make temperature-ends: folder, bench, locked corner, temperature
RUNS = [
    ("model-ss_hot-m40", "model", "ss_hot", -40),
    ("lane-ss_hot-m40", "lane", "ss_hot", -40),
    ("model-ff_cold-125", "model", "ff_cold", 125),
    ("lane-ff_cold-125", "lane", "ff_cold", 125),
]
PROCESS = {"ss_hot": "ss, 1.14 V, wcs", "ff_cold": "ff, 1.26 V, bcs"}

# Printed figures beside the rows, per slicer or without a row of their own
LANE_FIGURES = re.compile(r"^(p[01]_(lo|mid|hi)_(threshold|trained_margin)_mv|errors|symbols|word_offset|timeouts|"
                          r"eye_height_mv|eye_width_ui|trained_margin_mv|energy_pj_per_bit|power_total_mw|"
                          r"p[01]_(lo|mid|hi)_code)$")
MODEL_FIGURES = re.compile(r"^(timeouts|trained|training_cycles|eye_height_mv|pda_eye_height_mv|log10_ser|"
                           r"per_phase_gain_mv|planted_offset_gain_mv|dac_step_mv|far_low_code|far_high_code|"
                           r"p[01]_(lo|mid|hi)_(code|margin_mv))$")
FIGURE_LINE = re.compile(r"^([A-Za-z]\w*) = (\S+)$")
TABLE_HEADER = "| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |"


class RecordError(Exception):
    pass


def table_rows(text, source):
    """Rows of a signoff sim table, without its header, each a list of cells."""
    lines = [line for line in text.splitlines() if line.strip()]
    if len(lines) < 3 or lines[0] != TABLE_HEADER or not lines[1].startswith("|---"):
        raise RecordError(f"{source} is not a sign-off table")
    rows = []
    for line in lines[2:]:
        cells = [cell.strip() for cell in re.split(r"(?<!\\)\|", line.strip())[1:-1]]
        if len(cells) != 8:
            raise RecordError(f"{source} has a row of {len(cells)} cells: {line}")
        rows.append(cells)
    return rows


def printed_figures(text, wanted):
    """The figures of a bench's log whose names wanted matches, in the order printed."""
    found = {}
    for line in text.splitlines():
        match = FIGURE_LINE.match(line)
        if match and wanted.match(match.group(1)):
            found[match.group(1)] = match.group(2)
    return found


def run_record(folder, bench, corner, temperature):
    """Markdown of one run: its rows as signoff sim judged them, and its other figures."""
    table = folder / "spec" / "table.md"
    logs = sorted((folder / "spec" / bench).glob("*/command.log"))
    if not table.is_file():
        raise RecordError(f"{table} is missing")
    if len(logs) != 1:
        raise RecordError(f"{folder / 'spec' / bench} holds {len(logs)} command logs, not one")
    rows = table_rows(table.read_text(), table)
    figures = printed_figures(logs[0].read_text(errors="replace"), LANE_FIGURES if bench == "lane" else MODEL_FIGURES)
    if not figures:
        raise RecordError(f"{logs[0]} prints none of the bench's figures")
    lines = [f"### {bench.capitalize()} at {PROCESS[corner]}, {temperature} C",
             "",
             f"`signoff sim signoff/ovaleye.toml {bench} --corner {corner} --at temp={temperature}`",
             "",
             "| Row | Limit | Value | Unit | Status |",
             "|---|---|---|---|---|"]
    lines += [f"| {row[0]} | {row[1]} | {row[2]} | {row[3]} | {row[7]} |" for row in rows]
    lines += ["", "| Figure | Value |", "|---|---|"]
    lines += [f"| {name} | {value} |" for name, value in figures.items()]
    return "\n".join(lines)


def record(base, runs=RUNS):
    """The lines of doc/temperature_ends.md between its markers, from the runs under base."""
    parts = ["", f"Written by `python3 doc/temperature_ends.py {base}` from the runs below, "
             "transistors with the extracted CTLE.", ""]
    for name, bench, corner, temperature in runs:
        parts += [run_record(base / name, bench, corner, temperature), ""]
    return parts


def insert(document, lines, source="the document"):
    """document with the lines between its temperature-end markers replaced by lines."""
    try:
        return replace(document, MARKER, lines, source)
    except ResultsError as error:
        raise RecordError(str(error)) from None


def main():
    parser = argparse.ArgumentParser(description="Write the temperature-end runs into doc/temperature_ends.md")
    parser.add_argument("base", type=Path, help="folder holding the runs of make temperature-ends")
    parser.add_argument("--doc", type=Path, default=ROOT / "doc" / "temperature_ends.md")
    arguments = parser.parse_args()
    try:
        print(f"temperature ends: reading {arguments.base}")
        text = insert(arguments.doc.read_text(), record(arguments.base), arguments.doc)
    except (RecordError, OSError) as error:
        print(f"temperature ends: {error}", file=sys.stderr)
        return 1
    arguments.doc.write_text(text)
    print(f"temperature ends: wrote {arguments.doc}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
