"""The finch command."""

import argparse
import sys

from finch import FinchError
from finch import pdk


def _tables(arguments):
    from finch import tables
    pairs = tables.limits_pairs(arguments.limits) if arguments.limits else None
    tables.build(arguments.folder, devices=arguments.device, corners=arguments.corner or pdk.CORNERS,
                 temps=arguments.temp or pdk.TEMPERATURES, pairs=pairs, jobs=arguments.jobs, kit=arguments.kit,
                 force=arguments.force)


def _lookup(arguments):
    from finch import tables
    table = tables.load(arguments.device, arguments.corner, arguments.temp, arguments.folder, arguments.width)
    quantity = arguments.quantity.upper()
    if arguments.gm_id is not None or arguments.id_w is not None:
        vgs = table.vgs(arguments.L, arguments.VDS, arguments.VSB, gm_id=arguments.gm_id, id_w=arguments.id_w)
        if quantity == "VGS":
            print(f"{vgs:.6g} V")
            return
    elif arguments.VGS is None:
        raise FinchError("give VGS, or gm/ID or current density to find it")
    else:
        vgs = arguments.VGS
    if quantity == "VGS":
        raise FinchError("VGS is an input; ask for it with --gm-id or --id-w")
    value = table.lookup(quantity, arguments.L, vgs, arguments.VDS, arguments.VSB)
    unit = tables.UNITS.get(quantity, "")
    print(f"{value:.6g} {unit}".rstrip())


def _size(arguments):
    from finch import sizing
    sizing.run(arguments.designs, arguments.tables, arguments.out)


def _netlist(arguments):
    from finch.generators import channel
    channel.write(arguments.sizes, arguments.out)


def _plot(arguments):
    from finch import plots
    from finch import tables
    pairs = tables.limits_pairs(arguments.limits) if arguments.limits else None
    plots.draw(arguments.folder, arguments.out, arguments.chart, corners=pairs)


class _Parser(argparse.ArgumentParser):
    def error(self, message):
        print(f"finch: {message}", file=sys.stderr)
        sys.exit(2)


def _parser():
    parser = _Parser(prog="finch", description="SKY130 sizing from gm/ID tables")
    commands = parser.add_subparsers(dest="command", required=True, parser_class=_Parser)

    build = commands.add_parser("tables", help="sweep the devices and write the gm/ID tables")
    build.add_argument("--folder", default="build/tables")
    build.add_argument("--device", action="append", choices=list(pdk.DEVICES))
    build.add_argument("--corner", action="append")
    build.add_argument("--temp", action="append", type=int)
    build.add_argument("--limits", metavar="FILE",
                       help="table only the process and temperature of each [[corner]] of this limits file")
    build.add_argument("--jobs", type=int)
    build.add_argument("--kit", default=pdk.KIT)
    build.add_argument("--force", action="store_true", help="rebuild even when the manifest matches")
    build.set_defaults(run=_tables)

    query = commands.add_parser("lookup", help="one quantity of one device from its table")
    query.add_argument("device")
    query.add_argument("quantity", help="ID, GM, GDS, GMB, VT, VDSAT, CGG, CGS, CGD, CDD, a ratio such as "
                                        "GM_ID, ID_W or FT, or VGS with --gm-id or --id-w")
    query.add_argument("--corner", default="tt")
    query.add_argument("--temp", type=int, default=27)
    query.add_argument("--L", type=float, required=True, help="length in um")
    query.add_argument("--VGS", type=float)
    query.add_argument("--VDS", type=float, required=True)
    query.add_argument("--VSB", type=float, default=0.0)
    query.add_argument("--gm-id", type=float, help="find VGS at this gm/ID in 1/V")
    query.add_argument("--id-w", type=float, help="find VGS at this current density in A/um")
    query.add_argument("--width", type=float, help="finger width in um, refused unless tabled")
    query.add_argument("--folder", default="build/tables")
    query.set_defaults(run=_lookup)

    sizing = commands.add_parser("size", help="size the channel from the designs file and the tables")
    sizing.add_argument("--designs", default="designs/channel.toml")
    sizing.add_argument("--tables", default="build/tables")
    sizing.add_argument("--out", default="build/size")
    sizing.set_defaults(run=_size)

    netlists = commands.add_parser("netlist", help="write the channel netlist with Hdl21 and with the plain writer")
    netlists.add_argument("--sizes", default="build/size/channel.json")
    netlists.add_argument("--out", default="build/netlist")
    netlists.set_defaults(run=_netlist)

    chart = commands.add_parser("plot", help="draw the charts of the tables")
    chart.add_argument("--folder", default="build/tables")
    chart.add_argument("--out", default="build/tables/plots")
    chart.add_argument("--chart", action="append", help="draw only this chart")
    chart.add_argument("--limits", metavar="FILE",
                       help="overlay only the process and temperature of each [[corner]] of this limits file")
    chart.set_defaults(run=_plot)
    return parser


def main(argv=None):
    parser = _parser()
    arguments = parser.parse_args(argv)
    if arguments.command == "tables" and arguments.limits and (arguments.corner or arguments.temp):
        parser.error("tables: --limits takes the corners and temperatures from the limits file; "
                     "give no --corner or --temp with it")
    try:
        arguments.run(arguments)
    except FinchError as error:
        print(f"finch: {error}", file=sys.stderr)
        return 1
    except OSError as error:
        print(f"finch: {error}", file=sys.stderr)
        return 1
    except KeyboardInterrupt:
        print("finch: interrupted", file=sys.stderr)
        return 130
    return 0


if __name__ == "__main__":
    sys.exit(main())
