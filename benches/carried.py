#!/usr/bin/env python3
# Ovaleye carried figures against their run

import argparse
import math
import sys
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))

import dac_range  # noqa: E402
import runs  # noqa: E402

LIMITS = ROOT / "signoff" / "ovaleye.limits.toml"
TABLE = dac_range.CARRIED
TOLERANCE_MV = 0.5
TERMS = ("outer_low_mv", "outer_high_mv", "untrimmed_mv")
PHASES = (0, 1)

# Printed figures carry three decimals, so a difference of exactly the tolerance can read a
# hair above it in floating point
ROUNDING_MV = 1e-6


class Failure(Exception):
    pass


def progress(text):
    print(f"carried: {text}", flush=True)


def settings(limits=LIMITS):
    """The locked corners, each with its temperature and supply, and the offset bench's sample
    count, from the limits file."""
    try:
        table = tomllib.loads(Path(limits).read_text())
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise Failure(f"{limits}: {error}") from None
    corners = table.get("corner", [])
    counts = {spec.get("samples") for spec in table.get("spec", []) if spec.get("figure") == "offset.untrimmed_mv"}
    keys = (("name", str), ("temp", (int, float)), ("vdd", (int, float)))
    if not corners or not all(isinstance(corner.get(key), kind) for corner in corners for key, kind in keys):
        raise Failure(f"{limits} names no corners, each with its temp and vdd")
    if len(counts) != 1 or not all(isinstance(count, int) and count > 0 for count in counts):
        raise Failure(f"{limits} gives no single sample count for offset.untrimmed_mv")
    return corners, counts.pop()


def number(spec, path, name):
    """One finite figure of a log, and where it came from."""
    source = f"{path.relative_to(spec)}, {name}"
    if not path.is_file():
        raise Failure(f"{path.relative_to(spec)} does not exist")
    try:
        value = runs.figure(path.read_text(errors="replace"), name)
    except runs.Failure as error:
        raise Failure(f"{path.relative_to(spec)}: {error}") from None
    if not math.isfinite(value):
        raise Failure(f"{source} is {value}, not a finite number")
    return value, source


def measured(spec, corner, samples):
    """Each term as the run measured it at one corner: the lower lo and the higher hi threshold
    of the lane in place, and the largest untrimmed offset of the offset bench's samples."""
    lane = spec / "lane" / corner / "command.log"
    low = [number(spec, lane, f"p{phase}_lo_threshold_mv") for phase in PHASES]
    high = [number(spec, lane, f"p{phase}_hi_threshold_mv") for phase in PHASES]

    # Refuse a run with more or fewer samples than the limits give
    folder = spec / "offset"
    found = sorted(path.name for path in folder.glob(f"{corner}_sample_*")) if folder.is_dir() else []
    wanted = sorted(f"{corner}_sample_{index}" for index in range(1, samples + 1))
    if found != wanted:
        raise Failure(f"offset holds {len(found)} samples at {corner} ({', '.join(found) or 'none'}), not {samples}")
    offsets = [number(spec, folder / name / "run.log", "untrimmed_mv") for name in wanted]

    return {"outer_low_mv": min(low, key=lambda item: item[0]),
            "outer_high_mv": max(high, key=lambda item: item[0]),
            "untrimmed_mv": max(offsets, key=lambda item: item[0])}


def carried(table, corner):
    """Each term as the table carries it for one corner (a dict of name, temp and vdd)."""
    try:
        entry = dac_range.carried(Path(table), corner["name"], corner["temp"], corner["vdd"])
    except dac_range.Failure as error:
        raise Failure(str(error)) from None
    return {term: (float(entry[term]), f"{Path(table).name}, {corner['name']}.{term}") for term in TERMS}


def check(run, corners, samples, table=TABLE, tolerance=TOLERANCE_MV):
    """Every carried term of table against the run's own figure at every corner, or Failure
    naming each term that differs by more than tolerance (mV)."""
    spec = Path(run) / "spec"
    if not spec.is_dir():
        raise Failure(f"{spec} does not exist; run signoff run signoff/ovaleye.toml first")
    misses = []
    for item in corners:
        corner = item["name"]
        own = measured(spec, corner, samples)
        used = carried(table, item)
        for term in TERMS:
            (value, source), (reference, origin) = used[term], own[term]
            apart = abs(value - reference)
            progress(f"{corner} {term}: carried {value:.3f} mV ({source}), run {reference:.3f} mV ({origin}), "
                     f"{apart:.3f} mV apart")
            if apart > tolerance + ROUNDING_MV:
                misses.append(f"{corner} {term}: carried {value:.3f} mV against {reference:.3f} mV in the run "
                              f"({origin}), {apart:.3f} mV apart, more than {tolerance:g} mV")
    if misses:
        raise Failure(f"renew {Path(table).name} from this run:\n  " + "\n  ".join(misses))
    return len(corners) * len(TERMS)


def main():
    parser = argparse.ArgumentParser(description="Check the DAC range bench's carried figures against a sign-off run")
    parser.add_argument("run", help="signoff's run folder of signoff/ovaleye.toml, such as build/signoff/ovaleye")
    parser.add_argument("--limits", default=str(LIMITS), help="limits file that gives the corners and sample count")
    parser.add_argument("--table", default=str(TABLE), help="carried figures, by default the DAC range bench's own")
    arguments = parser.parse_args()
    try:
        corners, samples = settings(arguments.limits)
        names = ", ".join(corner["name"] for corner in corners)
        progress(f"{arguments.table} against {arguments.run}: corners {names}, {samples} offset samples each")
        count = check(arguments.run, corners, samples, arguments.table)
    except Failure as error:
        print(f"carried: FAIL: {error}", file=sys.stderr)
        return 1
    print(f"carried: PASS: {count} carried figures within {TOLERANCE_MV:g} mV of the run")
    return 0


if __name__ == "__main__":
    sys.exit(main())
