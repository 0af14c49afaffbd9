import argparse
import sys

from .params import ParamError


def _views(args):
    from . import views
    for path in views.load_and_write(args.cell, args.designs, args.build):
        print(f"wrote {path}")
    return 0


def _tables(args):
    from . import tables
    tables.build(args.grid, args.out, args.jobs)
    return 0


def _lookup(args):
    from . import tables
    from . import kit
    grid = tables.load_grid(args.grid)
    kit.check_device(grid.kit, args.device)
    kind = grid.kind(args.device)
    if kind == "mos":
        table = tables.open_table(grid, args.tables, args.device, args.corner, args.temp,
                                  1.0 if args.w is None else args.w)
    else:
        table = tables.open_table(grid, args.tables, args.device, args.corner, args.temp)
    if kind == "mos":
        missing = [name for name in ("l", "vgs", "vds", "vsb") if getattr(args, name) is None]
        if missing:
            raise ParamError(f"{args.device} needs --{' --'.join(missing)}")
        point = table.point(args.l, args.vgs, args.vds, args.vsb)
        names = ("id_per_w", "gm_id", "gds_id", "vth", "cgg_per_w")
        values = {name: point[name] for name in names}
    elif kind == "resistor":
        if args.w is None or args.l is None:
            raise ParamError(f"{args.device} needs --w and --l")
        values = {"r_ohm": table.resistance(args.w, args.l)}
    else:
        if args.w is None or args.l is None:
            raise ParamError(f"{args.device} needs --w and --l")
        values = {"c_farad": table.capacitance(args.w, args.l)}
    for name, value in values.items():
        print(f"{name} = {value:.6g}")
    return 0


def _core(args):
    from . import model, params, predict, tables
    if args.cell != "cmbias":
        raise ParamError(f"no model of cell {args.cell!r} (have cmbias)")
    model.prove()
    core_params = params.load(args.params or f"designs/{args.cell}.params.toml")
    grid = tables.load_grid(args.grid)
    found = predict.points(grid)
    chosen = predict.pick(found, args.corner, args.temp)
    return predict.Core(core_params, grid, args.tables, [found[number] for number in chosen])


def _print_points(core, figures, names):
    for number, point in enumerate(core.points):
        print(f"# {point.describe()}")
        for name in names:
            print(f"{name} = {figures[name][number]:.6g}")


def _predict(args):
    import time
    from . import predict, spec
    marking = spec.load(args.limits).marking(predict.MARKED)
    core = _core(args)
    figures = core.operating_point().figures()
    found, lost, reached = predict.powerup_figures(core, figures)
    figures.update(found)
    solutions, failed, uncut = core.operating_points(reached, lost)
    misses = spec.mark(marking, figures, core.points, powerup=True)
    for number, point in enumerate(core.points):
        if uncut[number]:
            misses.append(spec.Miss("operating_points", "operating_points", number, point,
                                    "the operating points were not all counted"))
    misses.sort(key=lambda miss: miss.number)

    names = predict.FIGURES + predict.POWERUP_FIGURES + ("powerup",)
    for number, point in enumerate(core.points):
        print(f"# {point.describe()}")
        for name in names:
            value = figures[name][number]
            shown = value if isinstance(value, str) else f"{value:.6g}"
            print(f"{name} = {shown}{spec.note(misses, name, number)}")
        if lost[number]:
            print(f"# power-up path lost: {lost[number]}")
        currents = " ".join(f"{found['iout_ua']:.6g}" for found in solutions[number])
        print(f"operating_points = {len(solutions[number])}"
              f"{spec.note(misses, 'operating_points', number)}")
        print(f"iout_points_ua = {currents}")
        if failed[number]:
            print(f"# seeds that did not converge: {', '.join(failed[number])}")
        if uncut[number]:
            print(f"# the cut at pg did not converge at pg = "
                  f"{', '.join(f'{value:.2f}' for value in uncut[number])} V")
    print(spec.summary(misses))

    if args.repeat:
        for name, evaluate in (
                ("without the power-up path", lambda: core.operating_point().figures()),
                ("with the power-up path", lambda: predict.powerup_figures(
                    core, core.operating_point().figures()))):
            spent = []
            for _ in range(args.repeat):
                start = time.process_time()
                evaluate()
                spent.append(time.process_time() - start)
            spent.sort()
            print(f"# one evaluation of {len(core.points)} points {name}: median "
                  f"{spent[len(spent) // 2]:.4f} s CPU over {args.repeat} runs", file=sys.stderr)
    return 1 if misses else 0


def _startup(args):
    from . import predict
    core = _core(args)
    margins = predict.startup(core, core.operating_point())
    _print_points(core, margins, list(margins))
    for name in ("notes_on_margin_v", "notes_off_margin_v", "sensed_on_margin_v",
                 "sensed_off_margin_v"):
        value, point = predict.worst(margins[name], core.points)
        print(f"# least {name} = {value:.4g} at {point.describe()}")
    return 0


def _proofs(args):
    from . import model
    for name in model.prove():
        print(f"{name}: holds")
    return 0


def main(argv=None):
    parser = argparse.ArgumentParser(prog="longem")
    commands = parser.add_subparsers(dest="command", required=True)

    views = commands.add_parser("views", help="write the schematic, netlist and layout parameters")
    views.add_argument("cell")
    views.add_argument("--designs", default="designs")
    views.add_argument("--build", default="build")
    views.set_defaults(run=_views)

    tables = commands.add_parser("tables", help="build the device tables with ngspice")
    tables.add_argument("--grid", default="designs/tables.toml")
    tables.add_argument("--out", default="build/tables")
    tables.add_argument("--jobs", type=int, default=None,
                        help="ngspice runs at once (default: the number of cores)")
    tables.set_defaults(run=_tables)

    lookup = commands.add_parser("lookup", help="values of a device table at one point")
    lookup.add_argument("device")
    lookup.add_argument("--corner", required=True)
    lookup.add_argument("--temp", type=float, required=True)
    lookup.add_argument("--l", type=float, help="length in um")
    lookup.add_argument("--w", type=float, help="width in um (1 for a transistor if not given)")
    lookup.add_argument("--vgs", type=float, help="|VGS| in V")
    lookup.add_argument("--vds", type=float, help="|VDS| in V")
    lookup.add_argument("--vsb", type=float, help="|VSB| in V")
    lookup.add_argument("--grid", default="designs/tables.toml")
    lookup.add_argument("--tables", default="build/tables")
    lookup.set_defaults(run=_lookup)

    for name, run, about in (("predict", _predict, "figures of the sized core from the tables"),
                             ("startup", _startup, "start-up conditions from the tables")):
        command = commands.add_parser(name, help=about)
        command.add_argument("cell")
        command.add_argument("--params", help="parameter file (default designs/CELL.params.toml)")
        command.add_argument("--corner", help="one corner of the specification")
        command.add_argument("--temp", type=float, help="one temperature of the specification")
        command.add_argument("--grid", default="designs/tables.toml")
        command.add_argument("--tables", default="build/tables")
        if name == "predict":
            command.add_argument("--repeat", type=int, default=0,
                                 help="time this many more evaluations and print the median")
            command.add_argument("--limits", default="signoff/cmbias.limits.toml",
                                 help="specification that marks the figures")
        command.set_defaults(run=run)

    proofs = commands.add_parser("proofs", help="derive the model with sympy and check it against the notes")
    proofs.set_defaults(run=_proofs)

    args = parser.parse_args(argv)
    try:
        return args.run(args)
    except ParamError as error:
        print(f"longem: {error}", file=sys.stderr)
        return 2
