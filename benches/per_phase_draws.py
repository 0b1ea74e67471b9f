#!/usr/bin/env python3
# Per-phase centring on mismatch draws

import argparse
import re
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "doc"))
sys.path.insert(0, str(Path(__file__).resolve().parent))

import results  # noqa: E402
import runs  # noqa: E402

FIGURES = {
    "per_phase_gain_mv": "Logic's per-phase codes less the counted shared steps",
    "per_phase_can_buy_mv": "Bound less the best shared steps",
    "per_phase_margin_mv": "Smallest margin, logic's per-phase codes",
    "counted_shared_margin_mv": "Smallest margin, zeros plus counted shared steps",
    "best_shared_margin_mv": "Smallest margin, zeros plus best shared steps",
    "per_phase_bound_margin_mv": "Smallest margin, every slicer at its best code",
}
SHIFTS_LEFT_OUT = "lane: slicer shifts left out"


class Failure(Exception):
    pass


def progress(text):
    print(f"per_phase_draws: {text}", file=sys.stderr, flush=True)


def read_draw(folder):
    """Seed of one draw's model bench, and its figures or, where the bench stopped, its reason."""
    header = folder / "header.spice"
    log = folder / "command.log"
    for path in (header, log):
        if not path.is_file():
            raise Failure(f"{path} does not exist")

    # Check that the draw ran on the kit's mismatch models with its own seed
    text = header.read_text(errors="replace")
    seed = re.findall(r"(?m)^\.option seed=(\d+)\s*$", text)
    if "mos_tt_mismatch" not in text or len(seed) != 1:
        raise Failure(f"{header} does not read the typical mismatch models with one seed")

    lines = log.read_text(errors="replace").rstrip("\n").split("\n")
    if SHIFTS_LEFT_OUT not in lines:
        raise Failure(f"{log} does not say that the planted slicer shifts were left out")

    # Take a log with none of the figures that ends on the bench's own error as a stopped draw
    text = "\n".join(lines)
    if not any(re.search(rf"(?m)^{name} = ", text) for name in FIGURES) and lines[-1].startswith("lane: "):
        return int(seed[0]), lines[-1].removeprefix("lane: ")
    try:
        values = {name: runs.figure(text, name) for name in FIGURES}
    except runs.Failure as error:
        raise Failure(f"{log}: {error}") from None
    return int(seed[0]), values


def read_draws(folder, draws):
    """Seeds and figures (or reasons) of draws 1 to draws of a signoff sim run of the model bench at tt."""
    runs = Path(folder) / "spec/model"
    found = sorted(int(match.group(1)) for path in runs.glob("tt_sample_*")
                   if (match := re.fullmatch(r"tt_sample_(\d+)", path.name)))
    if found != list(range(1, draws + 1)):
        raise Failure(f"{runs} holds draws {found}, not 1 to {draws}")
    results = []
    for draw in found:
        results.append(read_draw(runs / f"tt_sample_{draw}"))
        outcome = results[-1][1]
        progress(f"draw {draw}: " + (f"stopped, {outcome}" if isinstance(outcome, str)
                                     else f"per_phase_gain_mv = {outcome['per_phase_gain_mv']}"))
    seeds = [seed for seed, _ in results]
    if len(set(seeds)) != len(seeds):
        raise Failure(f"the draws share seeds: {seeds}")
    return results


def summary(results):
    """Smallest, largest and mean of each figure over the finished draws."""
    finished = [figures for _, figures in results if not isinstance(figures, str)]
    if not finished:
        raise Failure("no draw finished, so there is nothing to summarise")
    rows = {}
    for name in FIGURES:
        values = [figures[name] for figures in finished]
        rows[name] = (min(values), max(values), sum(values) / len(values))
    return rows


def record(results, source):
    """Markdown tables of each draw and of the summary over the finished ones."""
    names = list(FIGURES)
    stopped = sum(isinstance(figures, str) for _, figures in results)
    lines = [f"Model bench at tt on {len(results)} mismatch draws, planted slicer shifts left out ({source}). "
             f"{len(results) - stopped} finished and {stopped} stopped.", "",
             "| Draw | Seed | " + " | ".join(FIGURES[name] for name in names) + " |",
             "|---|---|" + "---|" * len(names)]
    for draw, (seed, figures) in enumerate(results, start=1):
        if isinstance(figures, str):
            lines.append(f"| {draw} | {seed} | stopped: {figures} |" + " |" * (len(names) - 1))
        else:
            lines.append(f"| {draw} | {seed} | " + " | ".join(f"{figures[name]:.1f} mV" for name in names) + " |")
    lines += ["", "| Figure, finished draws | Smallest | Largest | Mean |", "|---|---|---|---|"]
    for name, (smallest, largest, mean) in summary(results).items():
        lines.append(f"| {FIGURES[name]} (`{name}`) | {smallest:.1f} mV | {largest:.1f} mV | {mean:.1f} mV |")
    return "\n".join(lines) + "\n", stopped


def main():
    parser = argparse.ArgumentParser(description="Per-phase centring figures of the model bench on mismatch draws")
    parser.add_argument("folder", help="the --out folder of signoff sim ... model --corner tt --samples N")
    parser.add_argument("--draws", type=int, required=True, help="number of draws the run must hold")
    parser.add_argument("--record", help="file for the record, beside printing it")
    parser.add_argument("--doc", help="document whose per-phase-draws results markers take the record")
    arguments = parser.parse_args()
    try:
        if arguments.draws < 1:
            raise Failure(f"--draws must be at least 1, not {arguments.draws}")
        text, stopped = record(read_draws(arguments.folder, arguments.draws), arguments.folder)
    except Failure as error:
        print(f"per_phase_draws: {error}", file=sys.stderr)
        return 1
    if arguments.record:
        Path(arguments.record).write_text(text)
        progress(f"record written to {arguments.record}")
    if arguments.doc:
        try:
            document = Path(arguments.doc).read_text()
            lines = [f"Written by `make per-phase-draws` (`benches/per_phase_draws.py`).", "", *text.splitlines()]
            Path(arguments.doc).write_text(results.replace(document, "per-phase-draws", lines, arguments.doc))
        except (OSError, results.ResultsError) as error:
            print(f"per_phase_draws: {error}", file=sys.stderr)
            return 1
        progress(f"record written into {arguments.doc}")
    print(text, end="")

    # Fail where a draw stopped, after the record, so that a short set is never taken as whole
    if stopped:
        print(f"per_phase_draws: {stopped} of {arguments.draws} draws stopped before their figures", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
