#!/usr/bin/env python3
# Ovaleye DAC range left

import math
import os
import sys
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))

import runs  # noqa: E402

CARRIED = ROOT / "benches" / "dac_range.toml"
REACH = ("reach_low_mv", "reach_high_mv")
KEYS = {"temp": float, "vdd": float, "outer_low_mv": float, "outer_high_mv": float, "untrimmed_mv": float,
        "outer_run": str, "untrimmed_run": str}


class Failure(Exception):
    pass


def progress(text):
    print(f"dac_range: {text}", file=sys.stderr, flush=True)


def carried(path, corner, temp, vdd):
    """The outer thresholds and worst untrimmed offset of one corner, from the runs that the file names."""
    try:
        table = tomllib.loads(path.read_text())
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise Failure(f"{path}: {error}") from None
    if corner not in table:
        raise Failure(f"{path} holds no figures for {corner}")
    entry = table[corner]
    for key, kind in KEYS.items():
        value = entry.get(key)
        if kind is float and (isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value)):
            raise Failure(f"{path}: {corner}.{key} is {value!r}, not a number")
        if kind is str and not (isinstance(value, str) and value.strip()):
            raise Failure(f"{path}: {corner}.{key} does not name its run")

    # Refuse a run away from the corner's own temperature and supply, where the carried figures do not hold
    if not (math.isclose(entry["temp"], temp, abs_tol=1e-6) and math.isclose(entry["vdd"], vdd, abs_tol=1e-6)):
        raise Failure(f"{path} holds {corner} at {entry['temp']:g} C and {entry['vdd']:g} V, not {temp:g} C and {vdd:g} V")
    if not entry["outer_low_mv"] < 0 < entry["outer_high_mv"] or entry["untrimmed_mv"] < 0:
        raise Failure(f"{path}: {corner} needs outer_low_mv < 0 < outer_high_mv and untrimmed_mv >= 0")
    return entry


def range_left(reach_low, reach_high, outer_low, outer_high, untrimmed):
    """Reach each side of code 64 less what the outer threshold there and the worst untrimmed offset take, in mV."""
    if not all(math.isfinite(reach) and reach > 0 for reach in (reach_low, reach_high)):
        raise Failure(f"the reach each side of code 64 ({reach_low:g}, {reach_high:g} mV) must be positive")
    low = reach_low - (-outer_low + untrimmed)
    high = reach_high - (outer_high + untrimmed)
    return {"range_left_low_mv": low, "range_left_high_mv": high, "range_left_mv": min(low, high)}


def main():
    try:
        try:
            folder = Path(os.environ["SIGNOFF_DIR"])
            corner = os.environ["SIGNOFF_CORNER"]
            temp = float(os.environ["SIGNOFF_TEMP"])
            vdd = float(os.environ["SIGNOFF_VDD"])
        except KeyError as missing:
            raise Failure(f"{missing.args[0]} is not set; run this script as the dac_range bench's post") from None
        except ValueError as error:
            raise Failure(f"SIGNOFF_TEMP or SIGNOFF_VDD is not a number: {error}") from None

        # Read the deck's reach
        log = folder / "run.log"
        if not log.is_file():
            raise Failure(f"{log} does not exist")
        text = log.read_text(errors="replace")
        try:
            figures = {name: runs.figure(text, name) for name in REACH}
        except runs.Failure as error:
            raise Failure(f"{log}: {error}") from None
        progress(f"reach {figures['reach_low_mv']:.2f} mV below code 64 and {figures['reach_high_mv']:.2f} mV above")

        # Take the rest from the named runs
        entry = carried(CARRIED, corner, temp, vdd)
        progress(f"outer thresholds {entry['outer_low_mv']:g} and {entry['outer_high_mv']:g} mV ({entry['outer_run']})")
        progress(f"worst untrimmed offset {entry['untrimmed_mv']:g} mV ({entry['untrimmed_run']})")
        left = range_left(figures["reach_low_mv"], figures["reach_high_mv"], entry["outer_low_mv"],
                          entry["outer_high_mv"], entry["untrimmed_mv"])
    except Failure as error:
        print(f"dac_range: {error}", file=sys.stderr)
        return 1
    for name in ("outer_low_mv", "outer_high_mv", "untrimmed_mv"):
        print(f"carried_{name} = {entry[name]:.3f}")
    for name, value in left.items():
        print(f"{name} = {value:.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
