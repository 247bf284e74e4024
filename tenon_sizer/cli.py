import argparse
import sys
from pathlib import Path

from . import datasheet, design, netlist, sizing, synthesis, views
from .sizing.devices import SizingError
from .gmid import accuracy, sweep, table

BLOCKS = {"biquad": Path("designs/biquad.json")}


def _block(name):
    if name not in BLOCKS:
        raise design.DesignError(f"unknown block {name!r} (known: {', '.join(BLOCKS)})")
    return BLOCKS[name]


def command_netlist(arguments):
    for path in netlist.build(arguments.design or _block(arguments.block), arguments.out):
        print(path)


def command_layout(arguments):
    from .layout import bias_generator, biquad, cmfb, magic, resistance, transconductor

    path = arguments.design or _block(arguments.block)
    builders = (transconductor.build_cell, transconductor.build_q_cell, bias_generator.build_cell,
                cmfb.build_cell, biquad.build_cell)
    for builder in builders:
        try:
            built = builder(path, arguments.root)
        except magic.MagicError as error:
            raise SystemExit(f"tenon-sizer layout: {error}\n{error.output}") from error
        except magic.LayoutError as error:
            raise SystemExit(f"tenon-sizer layout: {error}") from error
        print(built.gds)

    # The sign-off simulates build/rc, so it follows every new layout. A root with no
    # schematics yet (a layout test) has nothing to name the nets by. A cell that no
    # longer matches its schematic, as in a planted fault, is left without a netlist
    # rather than failing the layout, so that the sign-off reports it.
    if arguments.rc and any((arguments.root / "netlist").glob("*.spice")):
        for line in resistance.build(resistance.CELLS, arguments.root):
            print(f"tenon-sizer layout: no RC netlist for {line}", file=sys.stderr)


def command_views(arguments):
    for path in views.build(arguments.block, arguments.design or _block(arguments.block), arguments.root):
        print(path)


def command_tables(arguments):
    sweep.command_tables(arguments)
    if arguments.check:
        status = accuracy.main(["--tables", str(arguments.out), "--workers", str(arguments.workers or 2)])
        if status:
            raise SystemExit(status)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="tenon-sizer")
    commands = parser.add_subparsers(dest="command", required=True)

    netlist_parser = commands.add_parser("netlist", help="render the netlists of a block")
    netlist_parser.add_argument("block")
    netlist_parser.add_argument("--design", type=Path)
    netlist_parser.add_argument("--out", type=Path, default=Path("build/netlist"))
    netlist_parser.set_defaults(run=command_netlist)

    layout_parser = commands.add_parser("layout", help="generate the layouts of a block with Magic")
    layout_parser.add_argument("block")
    layout_parser.add_argument("--design", type=Path)
    layout_parser.add_argument("--root", type=Path, default=Path("build"))
    layout_parser.add_argument("--no-rc", dest="rc", action="store_false",
                               help="leave out the extraction with wire resistance under ROOT/rc")
    layout_parser.set_defaults(run=command_layout)

    views_parser = commands.add_parser("views", help="write the symbol and LEF of a built block")
    views_parser.add_argument("block")
    views_parser.add_argument("--design", type=Path)
    views_parser.add_argument("--root", type=Path, default=Path("build"))
    views_parser.set_defaults(run=command_views)

    tables_parser = sweep.register(commands)
    tables_parser.add_argument("--check", action="store_true",
                               help="after the build, compare the tables with ngspice operating points")
    tables_parser.set_defaults(run=command_tables)
    table.register(commands)
    synthesis.register(commands)
    sizing.register(commands)
    datasheet.register(commands)

    arguments = parser.parse_args(argv)
    try:
        arguments.run(arguments)
    except (design.DesignError, SizingError, views.ViewError, datasheet.DatasheetError) as error:
        print(f"tenon-sizer {arguments.command}: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
