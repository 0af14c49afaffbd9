import argparse
import sys

from .params import ParamError


def _views(args):
    from . import views
    for path in views.load_and_write(args.cell, args.designs, args.build):
        print(f"wrote {path}")
    return 0


def main(argv=None):
    parser = argparse.ArgumentParser(prog="longem")
    commands = parser.add_subparsers(dest="command", required=True)

    views = commands.add_parser("views", help="write the schematic, netlist and layout parameters")
    views.add_argument("cell")
    views.add_argument("--designs", default="designs")
    views.add_argument("--build", default="build")
    views.set_defaults(run=_views)

    args = parser.parse_args(argv)
    try:
        return args.run(args)
    except ParamError as error:
        print(f"longem: {error}", file=sys.stderr)
        return 2
