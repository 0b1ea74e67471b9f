#!/usr/bin/env python3
# Results tables from the sign-off reports

import argparse
import csv
import hashlib
import json
import re
import sys
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
CONFIGURATIONS = ("ovaleye", "ctle")
DOCUMENTS = ("README.md", "doc/datasheet.md")
COMMAND = "make results"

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


def read_configuration(path):
    """Every [[spec]] row of a configuration and the files it includes, by name."""
    if not path.is_file():
        raise ResultsError(f"no configuration at {path}")
    configuration = tomllib.loads(path.read_text())
    rows = {}
    includes = configuration.get("include", [])
    for include in [includes] if isinstance(includes, str) else includes:
        rows.update(read_configuration(path.parent.parent / include))
    for row in configuration.get("spec", []):
        rows[row["name"]] = row
    return rows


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


def replace(text, name, lines, document):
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

    # Read every document before writing any, so a missing marker leaves all of them as they were
    updated = {}
    for document in documents:
        text = (Path(root) / document).read_text()
        for name in CONFIGURATIONS:
            text = replace(text, name, blocks[name], document)
        updated[document] = text
    for document, text in updated.items():
        (Path(root) / document).write_text(text)
        progress(f"wrote {document}")
    return blocks


def main():
    parser = argparse.ArgumentParser(description="Write the results tables of the README and the datasheet")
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
