"""The armgyrator command."""

import argparse
import sys

from . import design, kit, layout, netlist


def _netlist(args):
    path = netlist.write(args.cell, into=args.into)
    print(f"wrote {path}")


def _layout(args):
    path = layout.run(args.cell)
    print(f"wrote build/layout/{args.cell}.tcl and {path}")


def parser():
    top = argparse.ArgumentParser(prog="armgyrator", description=__doc__)
    commands = top.add_subparsers(dest="command", required=True)

    command = commands.add_parser("netlist", help="render netlist/CELL.spice from design/CELL.json")
    command.add_argument("cell")
    command.add_argument("--into", default="netlist", metavar="DIR",
                         help="folder for the netlist (default netlist, CI builds into build/netlist)")
    command.set_defaults(run=_netlist)

    command = commands.add_parser("layout", help="write build/layout/CELL.tcl and build/gds/CELL.gds")
    command.add_argument("cell")
    command.set_defaults(run=_layout)
    return top


def main(argv=None):
    args = parser().parse_args(argv)
    try:
        args.run(args)
    except (design.DesignError, kit.KitError, layout.LayoutError) as err:
        print(f"armgyrator {args.command}: {err}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
