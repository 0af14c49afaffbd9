import argparse
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

import matplotlib  # noqa: E402

matplotlib.use("Agg")

import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

from longem.measure import MeasureError, read_wrdata, settle_time, si_number  # noqa: E402

WINDOW = 30e-6      # s, as in benches/cmbias/settle.py
BAND = 0.01


def arguments():
    parser = argparse.ArgumentParser(
        description="Plot IOUT against time from a startup run's ramp.txt and dc.txt.")
    parser.add_argument("run", type=Path, help="folder of one run of the startup bench")
    parser.add_argument("--tramp", required=True, help="ramp length of the run, such as 1u or 1m")
    parser.add_argument("--output", "-o", type=Path, required=True, help="PNG to write")
    parser.add_argument("--title", default="", help="title over both panels")
    return parser.parse_args()


def main():
    options = arguments()
    ramp_path = options.run / "ramp.txt"
    dc_path = options.run / "dc.txt"
    print(f"read {ramp_path} and {dc_path}")

    try:
        ramp_end = si_number(options.tramp)
        time, iout = read_wrdata(ramp_path)
        _, started = read_wrdata(dc_path)
        dc = float(started[-1])
        settle = settle_time(time, iout, ramp_end, WINDOW, dc, BAND)
    except MeasureError as error:
        print(f"plot_startup: {error}", file=sys.stderr)
        return 1

    figure, (whole, window) = plt.subplots(1, 2, figsize=(10, 4), constrained_layout=True)
    shown = time <= ramp_end + WINDOW

    # WHOLE TRANSIENT
    whole.plot(time[shown] * 1e6, iout[shown] * 1e6, color="C0")
    whole.axvline(ramp_end * 1e6, color="gray", linestyle="--", label="end of ramp")
    whole.axhline(dc * 1e6, color="C2", linewidth=0.8, label=f"DC {dc * 1e6:.4g} uA")
    whole.set_xlabel("time (us)")
    whole.set_ylabel("IOUT (uA)")
    whole.legend(loc="lower right")

    # WINDOW AFTER THE RAMP
    after = (time >= ramp_end) & shown
    window.plot((time[after] - ramp_end) * 1e6, iout[after] * 1e6, color="C0")
    window.axhspan(dc * (1 - BAND) * 1e6, dc * (1 + BAND) * 1e6, color="C2", alpha=0.2,
                   label="1% band")
    window.axvline(settle * 1e6, color="C3", linestyle=":",
                   label=f"settle_us = {settle * 1e6:.4g}")
    window.set_xlim(0, WINDOW * 1e6)
    window.set_xlabel("time after the end of the ramp (us)")
    window.set_ylabel("IOUT (uA)")
    window.legend(loc="lower right")

    if options.title:
        figure.suptitle(options.title)
    figure.savefig(options.output, dpi=150)
    print(f"wrote {options.output}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
