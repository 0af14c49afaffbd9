import os
import sys
from pathlib import Path

# The editable install points longem at the checkout it was made from, so a fault's
# copy of the project must put its own root first to run its own code.
sys.path.insert(0, str(Path(__file__).resolve().parents[2]))

import numpy as np  # noqa: E402

from longem.measure import MeasureError, read_wrdata, settle_time, si_number  # noqa: E402

WINDOW = 30e-6      # s, after the end of the ramp
RAMP = "ramp.txt"   # time, i(vsink) after the ramp of length tramp from t = 0
DC = "dc.txt"       # time, i(vsink) of the slow ramp, last row started


def settled(folder, start, data):
    """settle_us, iout_final_ua and iout_dc_ua of IOUT in data from start on, against dc.txt."""
    time, iout = read_wrdata(folder / data)
    _, started = read_wrdata(folder / DC)
    dc = float(started[-1])
    settle = settle_time(time, iout, start, WINDOW, dc)
    final = float(np.interp(start + WINDOW, time, iout))
    return {"settle_us": settle * 1e6, "iout_final_ua": final * 1e6, "iout_dc_ua": dc * 1e6}


def show(figures):
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")


def main():
    try:
        folder = Path(os.environ["SIGNOFF_DIR"])
        tramp = os.environ["SIGNOFF_TRAMP"]
    except KeyError as error:
        print(f"settle: {error.args[0]} is not set", file=sys.stderr)
        return 2

    try:
        ramp_end = si_number(tramp)
        if ramp_end <= 0:
            raise MeasureError(f"the ramp length {tramp!r} must be positive")
    except MeasureError as error:
        print(f"settle: SIGNOFF_TRAMP: {error}", file=sys.stderr)
        return 2

    try:
        figures = settled(folder, ramp_end, RAMP)
    except MeasureError as error:
        print(f"settle: {error}", file=sys.stderr)
        return 1

    show(figures)
    return 0


if __name__ == "__main__":
    sys.exit(main())
