"""The cmbias core's IOUT, gm1 and phase margin from ngspice against the prediction of longem."""

import os
import subprocess
import sys
from pathlib import Path

# The editable install maps longem to the checkout it was made in, so a copy of
# the project (a fault's) would run that checkout's code without this line.
ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT))

from longem import params, probe, spice  # noqa: E402
from longem.measure import (MeasureError, REPLICA_LIMIT, prediction_errors,  # noqa: E402
                            replica_shift)
from longem.params import ParamError  # noqa: E402

CELL = "cmbias"
NET = "pg"
SINK = 0.6                  # V, IOUT held as in the dc bench


# PREDICTION
def predicted(corner, temp):
    """IOUT, gm1 and the phase margin that `longem predict` gives at one corner and temperature."""
    result = subprocess.run([sys.executable, "-m", "longem", "predict", CELL, "--corner", corner,
                             "--temp", temp], cwd=ROOT, capture_output=True, text=True)
    # predict exits 1 when a figure misses the specification, which still predicts it
    if result.returncode not in (0, 1):
        raise MeasureError(f"longem predict exited {result.returncode}: "
                           f"{result.stderr.strip() or 'no message'}")
    return dict(probe.FIGURE.findall(result.stdout))


# SIMULATION
def replica(device):
    """Units of M1 outside the cell, gate on VBN and drain on a copy of VBN, so the core feeds none."""
    lines = ["erep drep 0 vbn 0 1"]
    for unit in range(1, device.units + 1):
        lines.append(f"xrep_{unit} drep vbn 0 0 {device.subckt} w={device.w:g} l={device.l:g}")
    gm = " + ".join(f"@m.xrep_{unit}.m{device.subckt}[gm]" for unit in range(1, device.units + 1))
    return lines, gm


def with_replica(folder, circuit, device, start):
    """The operating point with the gm1 replica, from the started core's VBN and pg."""
    lines, gm = replica(device)
    deck = "\n".join([
        circuit, *lines,
        probe.nodeset(start, NET),
        ".control", "set num_threads=1", "op",
        f"let gm1_us = ({gm}) * 1e6", "let vbn_v = v(vbn)", "let iout_ua = i(vsink) * 1e6",
        'echo "gm1_us = $&gm1_us"', 'echo "vbn_v = $&vbn_v"', 'echo "iout_ua = $&iout_ua"',
        ".endc", ".end", ""])
    return dict(probe.FIGURE.findall(spice.run(folder, deck)))


def margin(folder, header, netlist):
    _, loop = probe.powered_loop(folder, f"{CELL} loop gain by Tian's probe on {NET}", CELL,
                                 header, netlist, NET, SINK)
    return loop.margins().pm_deg


def main():
    try:
        header = os.environ["SIGNOFF_HEADER"]
        netlist = Path(os.environ["SIGNOFF_NETLIST"])
        folder = Path(os.environ["SIGNOFF_DIR"])
        corner = os.environ["SIGNOFF_CORNER"]
        temp = os.environ["SIGNOFF_TEMP"]
        vdd = os.environ["SIGNOFF_VDD"]
    except KeyError as error:
        print(f"predict: {error.args[0]} is not set", file=sys.stderr)
        return 2

    try:
        guess = predicted(corner, temp)
        m1 = params.load(ROOT / "designs" / f"{CELL}.params.toml").devices["m1"]
        ports = probe.insert(netlist.read_text(), CELL, NET).ports
        circuit = probe.testbench(f"{CELL} at its started operating point", CELL, header,
                                  netlist, ports, SINK)
        start = probe.started(folder / "sweep", circuit, vdd, NET)
        found = with_replica(folder / "replica", circuit, m1, start)
        shift, moved = replica_shift(start, found)
        if shift > REPLICA_LIMIT:
            raise MeasureError(f"the gm1 replica moves {moved} by {shift:.3%}, more than "
                               f"{REPLICA_LIMIT:.1%}")
        simulated = {"iout_ua": start.get("iout_ua"), "gm1_us": found.get("gm1_us"),
                     "pm_deg": margin(folder / "loop", header, netlist)}
        errors = prediction_errors(guess, simulated)
    except (OSError, ParamError, MeasureError, probe.ProbeError) as error:
        print(f"predict: {error}", file=sys.stderr)
        return 1

    for name in ("iout_ua", "gm1_us", "pm_deg"):
        print(f"# {name}: predicted {float(guess[name]):.6g}, simulated "
              f"{float(simulated[name]):.6g}")
    print(f"replica_shift_pct = {shift * 100:.4g}")
    for name, value in errors.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
