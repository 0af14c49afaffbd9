"""The loop that longem predicts against Tian's probe in ngspice, on the same netlist and wiring.

    python benches/cmbias/loopmodel.py [--design DIR] [--corner C] [--temp T]
                                       [--wiring target|none] [--diffusions] [--out FOLDER]

The design folder holds cmbias.params.toml (designs/ by default). Its schematic
netlist is written again from designs/cmbias.sch, each point is solved by the
model, and ngspice runs the probe from a .nodeset at the model's solution, so
that a core with several operating points is measured at the one predicted.
Prints one line per point and exits 2 when a figure cannot be had.
"""

import argparse
import re
import sys
import tempfile
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT))

from longem import cmbias, kit, netlist, params, predict, probe, tables, views  # noqa: E402
from longem import target as targets  # noqa: E402
from longem.measure import MeasureError, loop_margins  # noqa: E402
from longem.params import ParamError  # noqa: E402

CELL = "cmbias"
NET = "pg"
TABLES = ROOT / "build/tables"
GRID = ROOT / "designs/tables.toml"
DRAWING = ROOT / "designs/cmbias.sch"
TOP = {"VBN": "vbn", "VDD": None, "VSS": None, "IOUT": None}
# The kit's device generator draws each single-finger unit with 0.29 um of
# diffusion past the gate on both sides (ad=0.58 pd=4.58 for W = 2 um when extracted).
DIFFUSION = 0.29           # um
MOS_LINE = re.compile(r"^(X\S+ (?:\S+ ){4}sky130_fd_pr__[np]fet_\S+ .*\bW=(\S+).*)$",
                      re.MULTILINE | re.IGNORECASE)


# NETLIST
def with_wiring(text, wiring):
    """The netlist with each wiring capacitance (F) from its net to VSS, inside the cell."""
    lines = [f"Cwiring_{net} {net} VSS {value:.6g}" for net, value in wiring.items()]
    head, separator, tail = text.rpartition(".ends")
    if not separator:
        raise ParamError("the netlist has no .ends")
    return head + "\n".join(lines) + "\n" + separator + tail


def with_diffusions(text):
    """The netlist with the drawn area and perimeter of both diffusions on every transistor."""
    def drawn(match):
        width = float(match[2])
        area, perimeter = width * DIFFUSION, 2 * (width + DIFFUSION)
        return (f"{match[1]} AD={area:.6g} AS={area:.6g} PD={perimeter:.6g} "
                f"PS={perimeter:.6g}")

    found, count = MOS_LINE.subn(drawn, text)
    if not count:
        raise ParamError("the netlist has no transistor to give diffusions")
    return found


def nodeset(core, op, number):
    """A .nodeset line that puts every solved node of the cell at the model's value."""
    values = []
    for node in core.nodes:
        if node in TOP:
            if TOP[node]:
                values.append(f"v({TOP[node]})={op.voltages[node][number]:.6f}")
            continue
        values.append(f"v(xdut.{node})={op.voltages[node][number]:.6f}")
    values.append(f"v(xdut.{NET}_driver)={op.voltages[NET][number]:.6f}")
    return ".nodeset " + " ".join(values)


# BOTH SIDES
def compare(core, op, text, folder):
    """Model and ngspice margins at each point of the core, as one dictionary a point."""
    gains = core.loop_gain(op)
    probed = probe.insert(text, CELL, NET)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "probed.spice").write_text(probed.text)
    rows = []
    for number, point in enumerate(core.points):
        here = folder / f"{point.corner.name}_{point.temp:g}"
        here.mkdir(exist_ok=True)
        header = here / "header.spice"
        header.write_text(kit.header(core.grid.kit, point.corner, point.temp)
                          + f".param vdd={core.vdd[number]:g}\n")
        circuit = probe.testbench(f"{CELL} loop at {point.describe()}", CELL, header,
                                  folder / "probed.spice", probed.ports, predict.SINK)
        circuit += "\n" + nodeset(core, op, number)
        simulated = probe.measure(here, circuit, NET, probed.driver, "xdut").margins()
        predicted = loop_margins(predict.LOOP_FREQUENCIES, gains[number])
        rows.append({"point": point.describe(), "model": predicted, "ngspice": simulated})
    return rows


def core_of(design, corner, temp, wiring, diffusions=False):
    """The model's core of a design folder at the chosen points, and its schematic netlist.

    With diffusions, every transistor of the netlist carries its drawn junctions.
    """
    path = Path(design) / "cmbias.params.toml"
    core_params = params.load(path, cell=CELL)
    text = views.netlist(core_params, str(path), DRAWING)
    if diffusions:
        text = with_diffusions(text)
    grid = tables.load_grid(GRID)
    found = predict.points(grid)
    chosen = [found[number] for number in predict.pick(found, corner, temp)]
    core = predict.Core(core_params, grid, TABLES, chosen, wiring=wiring,
                        netlist=netlist.read(text, path, CELL, cmbias.PORTS))
    return core, text


def describe(margins):
    gain = "none" if margins.gain_margin_db is None else f"{margins.gain_margin_db:.2f} dB"
    return f"{margins.pm_deg:7.2f} deg at {margins.ugf_hz / 1e6:7.3f} MHz, gain margin {gain}"


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--design", default=str(ROOT / "designs"))
    parser.add_argument("--corner")
    parser.add_argument("--temp", type=float)
    parser.add_argument("--wiring", choices=("target", "none"), default="target")
    parser.add_argument("--diffusions", action="store_true",
                        help="give every transistor its drawn junctions")
    parser.add_argument("--out")
    args = parser.parse_args(argv)

    try:
        wiring = targets.load(ROOT / "designs/cmbias.toml").wiring \
            if args.wiring == "target" else {}
        core, text = core_of(args.design, args.corner, args.temp, wiring, args.diffusions)
        op = core.operating_point()
        with tempfile.TemporaryDirectory(prefix="loopmodel-") as scratch:
            rows = compare(core, op, with_wiring(text, wiring), Path(args.out or scratch))
    except (OSError, ParamError, MeasureError, probe.ProbeError) as error:
        print(f"loopmodel: {error}", file=sys.stderr)
        return 2

    for row in rows:
        model, simulated = row["model"], row["ngspice"]
        gains = (model.gain_margin_db, simulated.gain_margin_db)
        gain = "" if None in gains else f", gain margin {gains[0] - gains[1]:+.2f} dB"
        print(f"# {row['point']}\nmodel   {describe(model)}\nngspice {describe(simulated)}\n"
              f"error   {model.pm_deg - simulated.pm_deg:+.2f} deg{gain}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
