import os
import sys
from pathlib import Path

import numpy as np

from settle import settled, show
from longem.measure import MeasureError, read_wrdata

RESTART = "restart.txt"     # time, i(vsink) through the hold and after the release
HOLD = "hold.txt"           # time, v(hold) of the same run
THRESHOLD = 0.5             # V, vt of hold_switch in restart.sch
HELD_MOST = 1e-9            # A, of IOUT at the last held time point


def release_instant(time, hold):
    """The last time point with the hold asserted, and the instant at which the hold control
    first falls through the switches' threshold after it."""
    below = np.flatnonzero(hold < THRESHOLD)
    if hold[0] < THRESHOLD:
        raise MeasureError(f"the hold control starts at {hold[0]:g} V, released")
    if below.size == 0:
        raise MeasureError("the hold control is never released")
    last, first = below[0] - 1, below[0]
    release = np.interp(THRESHOLD, [hold[first], hold[last]], [time[first], time[last]])
    return float(time[last]), float(release)


def main():
    try:
        folder = Path(os.environ["SIGNOFF_DIR"])
    except KeyError as error:
        print(f"restart: {error.args[0]} is not set", file=sys.stderr)
        return 2

    try:
        time, hold = read_wrdata(folder / HOLD)
        held_until, release = release_instant(time, hold)
        time, iout = read_wrdata(folder / RESTART)
        held = float(np.interp(held_until, time, iout))
        figures = settled(folder, release, RESTART)
    except MeasureError as error:
        print(f"restart: {error}", file=sys.stderr)
        return 1

    show(figures)
    print(f"release_us = {release * 1e6:.6g}")
    print(f"iout_release_na = {held * 1e9:.6g}")

    # A core that still conducts at the release was never in the zero-current state,
    # so its settling time says nothing about a restart.
    if abs(held) >= HELD_MOST:
        print(f"restart: IOUT is {held * 1e9:.4g} nA at the release, not below 1 nA",
              file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
