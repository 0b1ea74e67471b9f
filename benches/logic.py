#!/usr/bin/env python3
# Ovaleye logic bench

import argparse
import concurrent.futures
import os
import re
import subprocess
import sys
import threading
import time
from pathlib import Path

import runs

ROOT = Path(__file__).resolve().parent.parent
TABLE = ROOT / "tests/cases/training_tt.txt"
TIME_LIMIT = 15 * 60

# Runs of the self-checking bench, side by side; slow_dac compares with the nominal run before it
RUNS = [
    ("nominal", "slow_dac", "offset_sign", "miscount", "timeout_zero", "short_wait"),
    ("word_offsets", "stuck_slicer", "stuck_low", "band_at_bottom", "band_at_top"),
    ("control", "closed_mid", "outer_samples", "prbs_errors", "dead_input", "window_zero"),
]
REPORTS = {"nominal": ("nominal", "cal_under_data")}

CASE_LINE = re.compile(r"^case (\w+): (.*)$")
DONE_LINE = re.compile(r"^ovaleye_tb: (\d+) cases, (\d+) failed$")
UNKNOWN_LINE = re.compile(r"^reset_unknown = (\d+)$")


class Failure(Exception):
    pass


def progress(text):
    print(f"logic: {text}", file=sys.stderr, flush=True)


def expected_cases(run):
    return [name for case in run for name in REPORTS.get(case, (case,))]


def parse_cases(text, expected):
    """Results of one run of ovaleye_tb: (cases run, failure reasons).

    A case that failed, a case line that is not understood, an expected case with no result,
    a case reported twice and a run that did not print its closing line all count as failures.
    """
    results = {}
    failures = []
    done = False
    for line in text.splitlines():
        if DONE_LINE.match(line):
            done = True
            continue
        match = CASE_LINE.match(line)
        if match is None:
            if line.startswith("case "):
                failures.append(f"unreadable result: {line}")
            continue
        name, verdict = match.groups()
        if name in results:
            failures.append(f"case {name} reported twice")
            continue
        results[name] = verdict
        if verdict == "pass":
            continue
        if verdict.startswith("FAIL"):
            failures.append(f"case {name}: {verdict}")
        else:
            failures.append(f"unreadable result: {line}")
    for name in expected:
        if name not in results:
            failures.append(f"case {name} has no result")
    for name in results:
        if name not in expected:
            failures.append(f"case {name} was not asked for")
    if not done:
        failures.append("the run did not finish")
    return len(results), failures


def parse_reset(text):
    """Unknown outputs and failure reasons of the reset test; no figure counts as a failure."""
    unknown = [int(match.group(1)) for match in map(UNKNOWN_LINE.match, text.splitlines()) if match]
    failures = [line for line in text.splitlines() if line.startswith("reset: FAIL")]
    if len(unknown) != 1:
        failures.append(f"the reset test printed {len(unknown)} reset_unknown lines, not one")
        return None, failures
    return unknown[0], failures


def run(command, log, label):
    """Run a simulation, passing its case lines on as they come; returns its output."""
    started = time.time()
    lines = []
    with open(log, "w") as stream:
        try:
            process = subprocess.Popen(command, cwd=log.parent, stdout=subprocess.PIPE, stderr=subprocess.STDOUT,
                                       stdin=subprocess.DEVNULL, text=True, errors="replace")
        except FileNotFoundError:
            raise Failure(f"{command[0]} is not installed") from None

        # Kill a run that outlasts the limit, since a hung simulation prints nothing
        watchdog = threading.Timer(TIME_LIMIT, process.kill)
        watchdog.start()
        for line in process.stdout:
            stream.write(line)
            lines.append(line.rstrip("\n"))
            if line.startswith(("case ", "reset:")):
                progress(line.rstrip())
        code = process.wait()
        watchdog.cancel()
    seconds = time.time() - started
    if seconds >= TIME_LIMIT:
        raise Failure(f"{label} had not finished after {TIME_LIMIT} s; see {log}")
    if code != 0:
        raise Failure(f"{label} failed with exit code {code}; see {log}")
    progress(f"{label} done in {seconds:.0f} s")
    return "\n".join(lines)


def compile_bench(top, sources, binary, log):
    command = ["iverilog", "-g2012", "-s", top, "-o", str(binary), *map(str, sources)]
    with open(log, "w") as stream:
        try:
            done = subprocess.run(command, cwd=log.parent, stdout=stream, stderr=subprocess.STDOUT,
                                  stdin=subprocess.DEVNULL, timeout=TIME_LIMIT)
        except FileNotFoundError:
            raise Failure("iverilog is not installed") from None
    if done.returncode != 0:
        raise Failure(f"iverilog failed on {top}; see {log}")


def main():
    parser = argparse.ArgumentParser(description="Ovaleye control logic benches in Icarus")
    parser.add_argument("--table", type=Path, default=TABLE, help="training table (default: %(default)s)")
    arguments = parser.parse_args()
    folder = Path(os.environ["SIGNOFF_DIR"]) if "SIGNOFF_DIR" in os.environ else ROOT / "build/logic"
    folder.mkdir(parents=True, exist_ok=True)
    table = arguments.table.resolve()
    try:
        if not table.is_file():
            raise Failure(f"training table {table} does not exist")
        rtl = sorted((ROOT / "rtl").glob("*.sv"))
        if not rtl:
            raise Failure("rtl/ holds no SystemVerilog")

        # Compile the two benches
        progress(f"compiling on {table.name}")
        compile_bench("ovaleye_tb", [*rtl, ROOT / "tb/emulator.sv", ROOT / "tb/ovaleye_tb.sv"], folder / "tb.vvp",
                      folder / "compile_tb.log")
        compile_bench("ovaleye_reset_tb", [*rtl, ROOT / "tb/ovaleye_reset_tb.sv"], folder / "reset.vvp",
                      folder / "compile_reset.log")

        # Run the case groups side by side, as many as there are cores, then the reset test
        jobs = {}
        with concurrent.futures.ThreadPoolExecutor(max_workers=min(len(RUNS), runs.cores())) as pool:
            for index, cases in enumerate(RUNS):
                command = ["vvp", "-n", str(folder / "tb.vvp"), f"+table={table}", f"+cases={','.join(cases)}"]
                jobs[pool.submit(run, command, folder / f"cases_{index}.log", f"run {index}")] = cases
            outputs = {cases: job.result() for job, cases in jobs.items()}
        reset_text = run(["vvp", "-n", str(folder / "reset.vvp")], folder / "reset.log", "reset test")
    except Failure as error:
        progress(str(error))
        return 1

    # Count the cases and every failure
    cases = 0
    failures = []
    for run_cases, text in outputs.items():
        count, reasons = parse_cases(text, expected_cases(run_cases))
        cases += count
        failures += reasons
    unknown, reasons = parse_reset(text=reset_text)
    failures += reasons
    for reason in failures:
        progress(f"failure: {reason}")
    print(f"failures = {len(failures)}")
    print(f"cases = {cases}")
    if unknown is None:
        return 1
    print(f"reset_unknown = {unknown}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
