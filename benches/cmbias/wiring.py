"""The wiring capacitance of an extracted cmbias against its target's, and the margin it moves.

    python benches/cmbias/wiring.py EXTRACTED [--params P] [--target T]

Each net of the target's [wiring] gets the sum of the extracted capacitors with
one end on it, less those between pg and cz, which lie across CC and scale with
it, as the committed wiring was read. The phase margin is then predicted at
every point with the target's wiring and with the extracted one. Prints the
figures in fF and degrees, and exits 2 on a missing or garbled netlist, a net
without a capacitor, or a core that cannot be solved.
"""

import argparse
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT))

from longem.measure import MeasureError, si_number  # noqa: E402
from longem.params import ParamError  # noqa: E402
from longem.probe import ProbeError, read_statements  # noqa: E402

ACROSS_CC = {"pg", "cz"}


class WiringError(ParamError):
    pass


def sums(path, nets):
    """The extracted capacitance (F) on each of nets, without the capacitors across CC."""
    path = Path(path)
    if not path.is_file():
        raise WiringError(f"{path} does not exist")
    try:
        statements = read_statements(path.read_text().splitlines())
    except ProbeError as error:
        raise WiringError(f"{path}: {error}") from None
    found = {net: 0.0 for net in nets}
    counted = {net: 0 for net in nets}
    for statement in statements:
        words, number = statement.tokens, statement.first + 1
        if words[0][0].upper() != "C":
            continue
        if len(words) != 4:
            raise WiringError(f"{path} line {number}: not a capacitor of two nodes and a value: "
                              f"{' '.join(words)!r}")
        _, first, second, value = words
        if {first, second} == ACROSS_CC:
            continue
        try:
            farad = si_number(value.lower())
        except MeasureError as error:
            raise WiringError(f"line {number}: capacitance {value!r} is not a number "
                              f"({error})") from None
        for net in {first, second} & set(nets):
            found[net] += farad
            counted[net] += 1
    missing = [net for net in nets if not counted[net]]
    if missing:
        raise WiringError(f"{path}: no capacitor on {', '.join(missing)}")
    return found


def margins(params_path, target_path, wirings):
    """The least predicted phase margin (deg) over the points, and its point, for each wiring."""
    from longem import cmbias, netlist, params, predict, tables, target as targets
    core_params = params.load(params_path, cell="cmbias")
    target = targets.load(target_path)
    targets.check_record(core_params, params_path, target)
    grid = tables.load_grid(ROOT / "designs/tables.toml")
    drawn = netlist.load(ROOT / "netlist/cmbias.spice", "cmbias", cmbias.PORTS)
    found = []
    for wiring in wirings:
        core = predict.Core(core_params, grid, ROOT / "build/tables", wiring=wiring,
                            netlist=drawn)
        pm = core.operating_point().figures()["pm_deg"]
        least = int(pm.argmin())
        found.append((float(pm[least]), core.points[least].describe()))
    return found


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("extracted", help="netlist from signoff extract")
    parser.add_argument("--params", default=str(ROOT / "designs/cmbias.params.toml"))
    parser.add_argument("--target", default=str(ROOT / "designs/cmbias.toml"))
    args = parser.parse_args(argv)
    from longem import target as targets
    try:
        target = targets.load(args.target)
        extracted = sums(args.extracted, sorted(target.wiring))
        for net in sorted(target.wiring):
            print(f"{net} = {extracted[net] * 1e15:.4g}  # fF extracted, "
                  f"{target.wiring[net] * 1e15:.4g} fF in the target")
        (given, given_at), (drawn, drawn_at) = margins(args.params, args.target,
                                                       [target.wiring, extracted])
    except ParamError as error:
        print(f"wiring: {error}", file=sys.stderr)
        return 2
    print(f"pm_target_deg = {given:.4g}  # least, at {given_at}")
    print(f"pm_extracted_deg = {drawn:.4g}  # least, at {drawn_at}")
    print(f"pm_shift_deg = {drawn - given:.3g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
