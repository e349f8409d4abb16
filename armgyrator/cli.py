"""The armgyrator command."""

import argparse
import sys

from . import (benches, bias, cells, check, design, filter as tank_model, kit, layout, lq_grid, measure, netlist, nodal,
               paper_study, passives, sizer, spice, switches, tables)


def _netlist(args):
    paths = cells.write(args.block, into=args.into)
    print(f"wrote {', '.join(str(path) for path in paths)}")


def _bench(args):
    path = benches.write(args.bench, into=args.into)
    print(f"wrote {path}")


def _layout(args):
    path = layout.run(args.cell)
    print(f"wrote build/layout/{args.cell}.tcl and {path}")


def _tables(args):
    if args.check:
        failures = tables.check(args.corner, folder=args.into or tables.DEFAULT_FOLDER, jobs=args.jobs,
                                kit_name=args.kit)
        if failures:
            raise tables.TableError(f"{len(failures)} quantities lie more than "
                                    f"{tables.CHECK_LIMIT_PCT:g}% from the .op, first {failures[0]}")
        print(f"tables check: every point agrees within {tables.CHECK_LIMIT_PCT:g}%")
        return
    paths, wall, core_minutes = tables.build(args.corner, jobs=args.jobs, into=args.into, kit_name=args.kit)
    print(f"wrote {' and '.join(str(path) for path in paths)}")
    print(f"tables: {wall:.1f} s wall, {core_minutes:.2f} core-minutes")


def _lq_grid(args):
    grid = args.grid or lq_grid.GRID_FILE
    if args.write:
        nmos = tables.load("sg13_lv_nmos")
        pmos = tables.load("sg13_lv_pmos")
        known = {corner.name: corner for corner in tables.corners()}
        points = lq_grid.generate(nmos, pmos, known)
        netlist.write_atomic(grid, lq_grid.text(points))
        print(f"wrote {grid} with {len(points)} points")
        return 0
    points = lq_grid.read(grid)
    results, wall, core_minutes = lq_grid.run(points, jobs=args.jobs)
    lq_grid.write_report(results, lq_grid.REPORT_FILE)
    lines, counts = lq_grid.summary(results)
    for line in lines:
        print(line)
    print(f"lq-grid: {len(points)} points in {wall:.1f} s wall, {core_minutes:.2f} core-minutes; "
          f"report in {lq_grid.REPORT_FILE}")
    return 0 if lq_grid.passes(counts["nodal"], len(results)) else 1


def _size(args):
    if args.block != "bpf":
        raise sizer.SizerError(f"the sizer knows the block bpf only, not '{args.block}'")
    folder, rows, missed, wall, core_minutes, runs = sizer.size(
        into=args.into, best=args.best, check_jobs=args.jobs if args.check else None)
    for name, row in sorted(sizer.worst_by_name(rows).items()):
        state = "holds" if row.holds else "UNMET"
        print(f"size bpf: {name:16s} {state:5s} worst {row.value:.5g} against {row.limit:.5g} at {row.where}, "
              f"margin {row.margin:+.3f}")
    print(f"wrote {folder / sizer.DESIGN_FILE.name}")
    if args.check:
        for line in missed:
            print(f"size bpf --check: UNMET {line}")
        print(f"size bpf --check: {len(missed)} unmet; wrote {folder / check.CHECK_FILE.name}")
    print(f"size bpf: {wall:.1f} s wall, {core_minutes:.2f} core-minutes, {runs} ngspice runs")
    return 0


def _paper(args):
    paper_study.print_comparison()


def parser():
    top = argparse.ArgumentParser(prog="armgyrator", description=__doc__)
    commands = top.add_subparsers(dest="command", required=True)

    command = commands.add_parser("netlist", help="render netlist/CELL.spice for every cell of a block from "
                                                  "design/BLOCK.json")
    command.add_argument("block")
    command.add_argument("--into", default="netlist", metavar="DIR",
                         help="folder for the netlist (default netlist, CI builds into build/netlist)")
    command.set_defaults(run=_netlist)

    command = commands.add_parser("bench", help="render benches/BENCH.sp from design/bpf.json")
    command.add_argument("bench")
    command.add_argument("--into", default="benches", metavar="DIR",
                         help="folder for the deck (default benches, CI builds into build/benches)")
    command.set_defaults(run=_bench)

    command = commands.add_parser("layout", help="write build/layout/CELL.tcl and build/gds/CELL.gds")
    command.add_argument("cell")
    command.set_defaults(run=_layout)

    command = commands.add_parser("tables", help="characterise the lv transistors into tables/DEVICE.npz")
    command.add_argument("-j", "--jobs", type=int, default=1, metavar="N",
                         help="corners run in parallel, one ngspice thread each (default 1)")
    command.add_argument("--corner", action="append", metavar="NAME",
                         help="a corner to build or check, repeatable (default every corner); "
                              "a subset is built only with --into")
    command.add_argument("--kit", default=kit.KIT, help=f"process kit (only {kit.KIT})")
    command.add_argument("--into", metavar="DIR", help="folder for the tables (default tables)")
    command.add_argument("--check", action="store_true",
                         help="compare the tables with a separate .op at one point a device and corner")
    command.set_defaults(run=_tables)

    command = commands.add_parser("lq-grid", help="score the nodal model and equations (7) and (8) against ngspice")
    command.add_argument("-j", "--jobs", type=int, default=1, metavar="N",
                         help="points run in parallel, one ngspice thread each (default 1)")
    command.add_argument("--grid", metavar="FILE", help=f"grid file (default {lq_grid.GRID_FILE})")
    command.add_argument("--write", action="store_true", help="generate the grid file instead of scoring it")
    command.set_defaults(run=_lq_grid)

    command = commands.add_parser("size", help="size a block over corners and write design/BLOCK.json")
    command.add_argument("block")
    command.add_argument("--into", metavar="DIR", help="folder for the design file (default design)")
    command.add_argument("--best", action="store_true",
                         help="write the best design even where rows stay unmet, and list them in the file")
    command.add_argument("--check", action="store_true",
                         help=f"trim, hold and simulate the design in ngspice and write {check.CHECK_FILE.name}")
    command.add_argument("-j", "--jobs", type=int, default=1, metavar="N",
                         help="check decks run in parallel, one ngspice thread each (default 1)")
    command.set_defaults(run=_size)

    command = commands.add_parser("paper", help="print the paper's figures as recomputed from its own numbers")
    command.set_defaults(run=_paper)
    return top


def main(argv=None):
    args = parser().parse_args(argv)
    try:
        return args.run(args) or 0
    except (design.DesignError, kit.KitError, layout.LayoutError, spice.SpiceError,
            tables.TableError, lq_grid.GridError, nodal.NodalError, passives.PassiveError,
            sizer.SizerError, bias.BiasError, tank_model.FilterError, switches.SwitchError,
            measure.MeasureError, check.CheckError) as err:
        print(f"armgyrator {args.command}: {err}", file=sys.stderr)
        return 1


if __name__ == "__main__":
    sys.exit(main())
