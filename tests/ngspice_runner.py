"""ngspice deck runner"""

import math
import os
import re
import shutil
import subprocess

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
