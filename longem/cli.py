import argparse
import sys

from .params import ParamError

UNITS = {"id_per_w": "A/m", "gm_id": "1/V", "gds_id": "1/V", "vth": "V", "cgg_per_w": "F/m",
         "r_ohm": "ohm", "c_farad": "F"}
CORNERS = "tt, slow, fast, sf or fs"
TEMPS = "-40, 27 or 125"


def _views(args):
    from . import views
    for path in views.load_and_write(args.cell, args.designs, args.build, args.target):
        print(f"wrote {path}")
    return 0


def _tables(args):
    from . import tables
    tables.build(args.grid, args.out, args.jobs)
    return 0


TRANSISTOR_OPTIONS = ("vgs", "vds", "vsb")


def _lookup(args):
    from . import tables
    from . import kit
    grid = tables.load_grid(args.grid)
    kit.check_device(grid.kit, args.device)
    kind = grid.kind(args.device)
    if kind != "mos":
        given = [f"--{name}" for name in TRANSISTOR_OPTIONS if getattr(args, name) is not None]
        if given:
            raise ParamError(f"{args.device} is a {kind} and takes no {' or '.join(given)}")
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
        print(f"{name} = {value:.6g} {UNITS[name]}")
    return 0


def _netlist(args):
    from . import cmbias, netlist
    return netlist.load(args.netlist or f"netlist/{args.cell}.spice", args.cell, cmbias.PORTS)


def _core(args):
    from . import model, params, predict, tables, target as targets
    if args.cell != "cmbias":
        raise ParamError(f"no model of cell {args.cell!r} (have cmbias)")
    path = args.params or f"designs/{args.cell}.params.toml"
    core_params = params.load(path, cell=args.cell)
    params.check_ratio(core_params.k, f"{path}: [core]")
    model.prove()
    target = targets.load(args.target or f"designs/{args.cell}.toml")
    targets.check_record(core_params, path, target)
    grid = tables.load_grid(args.grid)
    found = predict.points(grid)
    chosen = predict.pick(found, args.corner, args.temp)
    return predict.Core(core_params, grid, args.tables, [found[number] for number in chosen],
                        wiring=target.wiring, netlist=_netlist(args))


def _print_points(core, figures, names):
    for number, point in enumerate(core.points):
        print(f"# {point.describe()}")
        for name in names:
            print(f"{name} = {figures[name][number]:.6g}")


def _predict(args):
    import time
    from . import predict, spec
    if args.repeat is not None and args.repeat < 1:
        raise ParamError(f"--repeat must be at least 1, not {args.repeat}")
    marking = spec.load(args.limits).marking(predict.MARKED)
    core = _core(args)
    loop_failures = {}
    figures = core.operating_point().figures(loop_failures)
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
        if number in loop_failures:
            print(f"# no phase margin: {loop_failures[number]}")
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


def _size(args):
    import time
    from pathlib import Path
    from . import model, params, search, tables, target as targets
    if args.cell != "cmbias":
        raise ParamError(f"no search for cell {args.cell!r} (have cmbias)")
    if args.trials is not None and args.trials < 1:
        raise ParamError(f"--trials must be at least 1, not {args.trials}")
    target = targets.load(args.target)
    grid = tables.load_grid(args.grid)
    # search.search checks the grid against the tables first, as it starts
    search.check_reach(target, grid, args.tables)
    netlist = _netlist(args)
    model.prove()
    start = time.process_time()

    def report(trial):
        if args.verbose:
            state = "feasible" if trial.feasible else search.describe_miss(trial)
            print(f"# trial {trial.number}: objective {trial.objective:.4g} ({state})",
                  file=sys.stderr)

    def progress(done, count, feasible, best):
        best = f"{best:.4g}" if feasible else "none yet"
        print(f"# {done} of {count} trials, {feasible} feasible, best objective {best}",
              file=sys.stderr)

    count = args.trials or target.trials
    result = search.search(target, grid, args.tables, count, report, progress,
                           netlist=netlist)
    best = result.best
    spent = time.process_time() - start
    print(f"# {count} trials in {spent:.1f} s CPU, {result.followed} power-up paths followed")
    if not best.meets:
        raise search.SearchError(f"no trial meets every constraint: "
                                 f"{search.failure(result, target)}")
    sized = params.CoreParams(best.params.cell, best.params.kit, best.params.k,
                              best.params.devices, {"rs": best.params.resistors["rs"]}, {})
    sized = targets.stamp(sized, target)
    out = Path(args.out) / f"{args.cell}.sized.toml"
    out.parent.mkdir(parents=True, exist_ok=True)
    out.write_text(params.dumps(sized, [
        f"Generated by `longem size {args.cell}` from {args.target}. Do not edit; run `make size`.",
        f"Trial {best.number} of {count}, seed {target.seed}. "
        f"Sizes are in um, and M3 is K units of M4."]))

    typical = best.gm1 * 1e6
    print(f"# trial {best.number}, gm1 {typical:.4g} uS against the target's "
          f"{target.gm1 * 1e6:.4g} uS at typical and 27 C")
    for name, part in sized.devices.items():
        print(f"# {name}: {part.model} W = {part.w:g} um, L = {part.l:g} um, {part.units} "
              f"unit{'s' if part.units > 1 else ''}")
    rs = sized.resistors["rs"]
    print(f"# rs: {rs.model} W = {rs.w:g} um, L = {rs.l:g} um")
    print(f"gm1_us = {typical:.6g}")
    print(f"gm1_error = {best.gm1_error:.4g}")
    print(f"gm1rs_spread = {best.spread:.4g}")
    print(f"wrote {out}")
    return 0


def _compensate(args):
    from pathlib import Path
    from . import compensate, model, params, predict, tables, target as targets
    if args.cell != "cmbias":
        raise ParamError(f"no model of cell {args.cell!r} (have cmbias)")
    sized_path = Path(args.sized or f"designs/{args.cell}.sized.toml")
    sized = params.load(sized_path, compensated=False, cell=args.cell)
    params.check_ratio(sized.k, f"{sized_path}: [core]")
    target = targets.load(args.target or f"designs/{args.cell}.toml")
    targets.check_record(sized, sized_path, target)
    wiring = target.wiring
    grid = tables.load_grid(args.grid)
    netlist = _netlist(args)
    model.prove()

    stacks = {}
    op = predict.Core(sized, grid, args.tables, wiring=wiring, stacks=stacks,
                      netlist=netlist).operating_point()
    found = compensate.compensate(sized, op, grid, args.tables, wiring)
    margins = compensate.predicted_margins(found, grid, args.tables, wiring, stacks=stacks,
                                           netlist=netlist)

    out = Path(args.out) / f"{args.cell}.params.toml"
    out.parent.mkdir(parents=True, exist_ok=True)
    out.write_text(compensate.dumps(sized_path.read_text(), found))
    try:
        params.load(out)
    except ParamError:
        out.unlink()
        raise

    rz, cc = found.rz, found.cc
    print(f"rz = {rz.segments} x {rz.l:g} um at {rz.w:g} um, {found.rz_ohm.min() / 1e3:.4g} to "
          f"{found.rz_ohm.max() / 1e3:.4g} kohm")
    print(f"rz_needed = {found.rz_needed / 1e3:.4g} kohm ({compensate.RZ_FACTOR:g} x "
          f"{found.rz_needed / compensate.RZ_FACTOR / 1e3:.4g} kohm at "
          f"{found.rz_bound_point.describe()})")
    units = "unit" if cc.units == 1 else "units"
    print(f"cc = {cc.units} {units} of {cc.w:g} x {cc.l:g} um, {found.cc_farad.min() * 1e12:.4g} "
          f"to {found.cc_farad.max() * 1e12:.4g} pF")
    print(f"cc_needed = {found.cc_needed * 1e12:.4g} pF ({compensate.CC_FACTOR:g} x "
          f"{found.cc_needed / compensate.CC_FACTOR * 1e12:.4g} pF at "
          f"{found.cc_bound_point.describe()}, {compensate.TARGET_MARGIN:g} deg)")
    for number, point in enumerate(op.core.points):
        print(f"# {point.describe()}: rz_bound = {1e-3 / found.values.gme[number]:.4g} kohm, "
              f"cc_bound = {found.cc_bounds[number] * 1e15:.4g} fF, "
              f"pm = {margins[number]:.4g} deg")
    least, point = predict.worst(margins, op.core.points)
    print(f"pm_least = {least:.4g} deg at {point.describe()}")
    print(f"wrote {out}")
    return 0


def _proofs(args):
    from . import model
    for name in model.prove():
        print(f"{name}: holds")
    return 0


def _table_options(command):
    command.add_argument("--grid", default="designs/tables.toml",
                         help="grid file of the tables (default designs/tables.toml)")
    command.add_argument("--tables", default="build/tables",
                         help="folder of the tables (default build/tables)")


def main(argv=None):
    parser = argparse.ArgumentParser(prog="longem")
    commands = parser.add_subparsers(dest="command", required=True)

    views = commands.add_parser("views", help="write the schematic, netlist and layout parameters")
    views.add_argument("cell", help="cell to write (cmbias)")
    views.add_argument("--designs", default="designs",
                       help="folder of the parameters and drawn schematics (default designs)")
    views.add_argument("--build", default="build",
                       help="folder that the views are written under (default build)")
    views.add_argument("--target", help="target file that the parameters must have been sized "
                                        "for (default designs/CELL.toml)")
    views.set_defaults(run=_views)

    tables = commands.add_parser("tables", help="build the device tables with ngspice")
    tables.add_argument("--grid", default="designs/tables.toml",
                        help="grid file of the tables (default designs/tables.toml)")
    tables.add_argument("--out", default="build/tables",
                        help="folder that the tables are written to (default build/tables)")
    tables.add_argument("--jobs", type=int, default=None,
                        help="ngspice runs at once (default: the number of cores that this "
                             "process may run on, so that a run under taskset keeps to its cores)")
    tables.set_defaults(run=_tables)

    lookup = commands.add_parser("lookup", help="values of a device table at one point")
    lookup.add_argument("device", help="device of the grid: nfet_01v8_lvt, pfet_01v8_lvt, "
                                       "res_xhigh_po or cap_mim_m3_1")
    lookup.add_argument("--corner", required=True,
                        help=f"corner of the specification: {CORNERS}")
    lookup.add_argument("--temp", type=float, required=True,
                        help=f"temperature of the specification in C: {TEMPS}")
    lookup.add_argument("--l", type=float,
                        help="length in um, of a transistor or resistor, or a capacitor's side")
    lookup.add_argument("--w", type=float,
                        help="width in um, 0.42, 1, 2 or 4 for a transistor (default 1) and "
                             "0.35, 0.69, 1.41, 2.85 or 5.73 for a resistor, or a capacitor's "
                             "other side")
    lookup.add_argument("--vgs", type=float, help="|VGS| of a transistor in V")
    lookup.add_argument("--vds", type=float, help="|VDS| of a transistor in V")
    lookup.add_argument("--vsb", type=float, help="|VSB| of a transistor in V")
    _table_options(lookup)
    lookup.set_defaults(run=_lookup)

    for name, run, about, epilog in (
            ("predict", _predict, "figures of the sized core from the tables",
             'The figures are described in "cmbias predictions".'),
            ("startup", _startup, "start-up conditions from the tables",
             'Every name that is printed is explained in "Bias core model", section '
             '"Start-up conditions".')):
        command = commands.add_parser(name, help=about, epilog=epilog)
        command.add_argument("cell", help="cell to predict (cmbias)")
        command.add_argument("--params", help="parameter file (default designs/CELL.params.toml)")
        command.add_argument("--target", help="target file that the parameters must have been "
                                              "sized for, whose wiring capacitance the loop "
                                              "carries (default designs/CELL.toml)")
        command.add_argument("--netlist", help="netlist whose devices and nets the model solves "
                                              "(default netlist/CELL.spice)")
        command.add_argument("--corner", help=f"only this corner of the specification: "
                                              f"{CORNERS} (default every corner)")
        command.add_argument("--temp", type=float,
                             help=f"only this temperature of the specification in C: {TEMPS} "
                                  f"(default every temperature)")
        _table_options(command)
        if name == "predict":
            command.add_argument("--repeat", type=int,
                                 help="time this many more evaluations and print the median")
            command.add_argument("--limits", default="signoff/cmbias.limits.toml",
                                 help="limits file of the specification that marks the "
                                      "figures (default signoff/cmbias.limits.toml)")
        command.set_defaults(run=run)

    sizing = commands.add_parser("size", help="size the core for its target with the TPE search")
    sizing.add_argument("cell", help="cell to size (cmbias)")
    sizing.add_argument("--target", default="designs/cmbias.toml",
                        help="target file (default designs/cmbias.toml)")
    sizing.add_argument("--out", default="designs",
                        help="folder that CELL.sized.toml is written to (default designs)")
    sizing.add_argument("--trials", type=int, help="trials instead of the target's own count")
    sizing.add_argument("--netlist", help="netlist whose devices and nets the model solves "
                                          "(default netlist/CELL.spice)")
    sizing.add_argument("--verbose", action="store_true", help="print every trial")
    _table_options(sizing)
    sizing.set_defaults(run=_size)

    compensation = commands.add_parser("compensate", help="CC and RZ of the sized core")
    compensation.add_argument("cell", help="cell to compensate (cmbias)")
    compensation.add_argument("--sized", help="sized file (default designs/CELL.sized.toml)")
    compensation.add_argument("--target", help="target file that the sized core must have been "
                                               "sized for (default designs/CELL.toml)")
    compensation.add_argument("--netlist", help="netlist whose devices and nets the model "
                                                "solves (default netlist/CELL.spice)")
    compensation.add_argument("--out", default="designs",
                              help="folder that CELL.params.toml is written to (default designs)")
    _table_options(compensation)
    compensation.set_defaults(run=_compensate)

    proofs = commands.add_parser("proofs", help="derive the model with sympy and check it against the notes")
    proofs.set_defaults(run=_proofs)

    args = parser.parse_args(argv)
    try:
        return args.run(args)
    except ParamError as error:
        print(f"longem: {error}", file=sys.stderr)
        return 2
