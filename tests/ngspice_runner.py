"""ngspice deck runner"""

import math
import os
import re
import shutil
import subprocess
from pathlib import Path

STAND_INS = Path(__file__).resolve().parent / "cases" / "offset_measures.cir"
SLICER_LINE = re.compile(r"xslice\d ")

FIGURE = re.compile(r"^\s*(\w+)\s*=\s*(\S*)\s*$")

# glibc's heap-check messages, with which it aborts a process
HEAP_CHECK = re.compile(r"corrupted|malloc\(\)|free\(\)|double free")


def run(folder, name, text, init=None, exits=(0,), runs=1, progress=print):
    """Run one deck in batch mode and return its figures by name, and its log.

    With init given, a start-up file with one thread and those lines is written beside the deck
    and ngspice reads it from there. With runs above 1, a run that ngspice aborts on its own heap
    check is repeated, and any other failure ends the runs.
    """
    assert shutil.which("ngspice"), "ngspice is not on the path"
    env = None
    if init is not None:
        (folder / ".spiceinit").write_text("\n".join(["set num_threads=1", *init, ""]))
        env = os.environ | {"SPICE_USERINIT_DIR": str(folder)}
    deck = folder / f"{name}.sp"
    deck.write_text(text)

    # Run the deck, again after a heap-check abort
    for attempt in range(runs):
        done = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, capture_output=True, text=True,
                              stdin=subprocess.DEVNULL, timeout=120, env=env)
        if done.returncode >= 0 or not HEAP_CHECK.search(done.stderr):
            break
        if attempt + 1 < runs:
            progress(f"ngspice aborted on {name} ({done.stderr.strip()}), run {attempt + 2} of {runs}")

    # Keep the log and read its figures
    log = done.stdout + done.stderr
    (folder / f"{name}.log").write_text(log)
    assert done.returncode in exits, f"ngspice exit code {done.returncode}; see {folder / name}.log"
    figures = {}
    for match in filter(None, map(FIGURE.match, log.split("\n"))):
        try:
            value = float(match[2])
        except ValueError:
            value = math.nan
        figures.setdefault(match[1].lower(), []).append(value)
    return figures, log


def only(figures, name):
    values = figures.get(name, [])
    assert len(values) == 1, f"{name} printed {len(values)} times: {values}"
    return values[0]


def errors(log):
    """ngspice's error and fatal lines in a log."""
    return [line for line in log.split("\n") if line.lower().startswith(("error", "fatal"))]


def stand_in_deck(deck, slicers, offsets_mv, memory_mv, values):
    """A bench deck less its title on the slicer and DAC stand-ins, the slicer of pair N with
    offset and memory N in mV, after .param lines of values."""
    lines = deck.read_text().split("\n")[1:]
    found = [index for index, line in enumerate(lines) if SLICER_LINE.match(line)]
    assert len(found) == slicers, f"{deck} has {len(found)} slicer lines"
    for index in found:
        pair = int(lines[index][6])
        lines[index] += f" offset={offsets_mv[pair]}m memory={memory_mv[pair]}m"
    return "\n".join([STAND_INS.read_text(), *[f".param {key}={value}" for key, value in values.items()], *lines,
                      ".end", ""])
