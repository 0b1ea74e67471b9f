#!/usr/bin/env python3
# Ovaleye slicer kickback bench

import sys

import lane
import transfer


def main():
    try:
        corner = lane.Corner()
        lane.progress(f"kickback at {corner.name}")
        dac, _ = lane.dac_transfer(corner)
        result = transfer.measure(lane.in_place(corner), dac)
    except (lane.Failure, ValueError) as error:
        print(f"kickback: {error}", file=sys.stderr)
        return 1

    # Print every slicer's transfer and move at each code, then the largest move
    transfer.print_transfer(result)
    lane.print_cpu()
    return 0


if __name__ == "__main__":
    sys.exit(main())
