"""Loop gain of the cmbias core by Tian's probe in series with the OTA output on pg."""

import os
import sys
from pathlib import Path

# The editable install maps longem to the checkout it was made in, so a copy of
# the project (a fault's) would run that checkout's code without this line.
sys.path.insert(0, str(Path(__file__).resolve().parents[2]))

from longem.measure import MeasureError  # noqa: E402
from longem.params import ParamError  # noqa: E402
from longem import probe  # noqa: E402

CELL = "cmbias"
NET = "pg"
SINK = 0.6          # V, IOUT held as in the dc bench


def main():
    try:
        header = os.environ["SIGNOFF_HEADER"]
        netlist = Path(os.environ["SIGNOFF_NETLIST"])
        folder = Path(os.environ["SIGNOFF_DIR"])
    except KeyError as error:
        print(f"loop: {error.args[0]} is not set", file=sys.stderr)
        return 2

    try:
        probed, loop = probe.powered_loop(folder, f"{CELL} loop gain by Tian's probe on {NET}",
                                          CELL, header, netlist, NET, SINK)
        margins = loop.margins()
    except (OSError, ParamError, MeasureError, probe.ProbeError) as error:
        print(f"loop: {error}", file=sys.stderr)
        return 1

    for name, terminal in probed.moved:
        print(f"# moved to {probed.driver}: {name} {terminal}")
    print(f"moved_terminals = {len(probed.moved)}")
    print(f"probe_dc_na = {loop.probe_dc * 1e9:.6g}")
    print(f"pm_deg = {margins.pm_deg:.6g}")
    print(f"ugf_mhz = {margins.ugf_hz * 1e-6:.6g}")
    if margins.gain_margin_db is None:
        print("# no gain margin: the phase never reaches -180 deg")
    else:
        print(f"gain_margin_db = {margins.gain_margin_db:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
