#!/usr/bin/env python3
# Ovaleye slicer kickback bench

import concurrent.futures
import sys

import numpy as np

import lane
import runs

RUNS = {None: "kickback_running", 0: "kickback_p0_stopped", 1: "kickback_p1_stopped"}
SPAN = 0.048

# The offset deck reads a flip on a ramp of about 2 mV a step at the slicer pins, so a threshold
# that moves at all reads as a move of one step or more. Such a slicer is read again on a ramp
# four times finer about its own flip.
FINE_SPAN = SPAN / 4
MOVED = 0.5e-3


def kickback(corner, workers=None):
    """Each lane slicer's threshold in V with both phases clocked and with the other phase's clock
    held low, p0 lo .. p1 hi, and the slicers read again on the fine ramp."""
    workers = workers or min(len(RUNS), runs.cores())
    with concurrent.futures.ThreadPoolExecutor(max_workers=workers) as pool:
        futures = {stopped: pool.submit(lane.slicer_flips, corner, name, span=SPAN, stopped=stopped)
                   for stopped, name in RUNS.items()}
        flips = {stopped: future.result() for stopped, future in futures.items()}
    running = flips[None]
    stopped = np.array([flips[1 - phase][index] for index, (phase, _) in enumerate(lane.SLICERS)])
    if not np.all(np.isfinite(running)) or not np.all(np.isfinite(stopped)):
        raise lane.Failure("a slicer's threshold is missing from the running or stopped runs")

    # Read each moved slicer again about the middle of its two flips, referred to the CTLE input
    moved = [index for index in range(len(lane.SLICERS)) if abs(running[index] - stopped[index]) >= MOVED]
    with concurrent.futures.ThreadPoolExecutor(max_workers=workers) as pool:
        futures = {}
        for index in moved:
            phase, level = lane.SLICERS[index]
            centre = (running[index] + stopped[index]) / 2 / lane.CTLE_GAIN_GUESS
            for other in (None, 1 - phase):
                name = f"kickback_fine_p{phase}_{level}_" + ("running" if other is None else f"p{other}_stopped")
                futures[index, other] = pool.submit(lane.slicer_flips, corner, name, centre=centre, span=FINE_SPAN,
                                                    stopped=other, slicers=[(phase, level)])
        fine = {key: future.result() for key, future in futures.items()}
    for index in moved:
        phase = lane.SLICERS[index][0]
        running[index] = fine[index, None][index]
        stopped[index] = fine[index, 1 - phase][index]
    return running, stopped, running - stopped, moved


def main():
    try:
        corner = lane.Corner()
        lane.progress(f"kickback at {corner.name}")
        running, stopped, difference, moved = kickback(corner)
    except (lane.Failure, ValueError) as error:
        print(f"kickback: {error}", file=sys.stderr)
        return 1

    # Print every slicer, then the largest magnitude
    for index, ((phase, name), before, after, change) in enumerate(zip(lane.SLICERS, running, stopped, difference)):
        print(f"threshold_running_p{phase}_{name}_mv = {before * 1e3:.3f}")
        print(f"threshold_stopped_p{phase}_{name}_mv = {after * 1e3:.3f}")
        print(f"kickback_p{phase}_{name}_mv = {change * 1e3:.3f}")
        print(f"kickback_p{phase}_{name}_fine = {int(index in moved)}")
    print(f"kickback_mv = {np.max(np.abs(difference)) * 1e3:.3f}")
    lane.print_cpu()
    return 0


if __name__ == "__main__":
    sys.exit(main())
