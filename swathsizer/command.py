import argparse
import sys

import jinja2

from swathsizer.netlist import NetlistError, build_netlists, write_netlists

EXIT_ERROR = 2


class UsageError(Exception):
    pass


class Parser(argparse.ArgumentParser):
    # Usage mistakes get the same one line on stderr as every other error.
    def error(self, message):
        raise UsageError(f"{message} (see {self.prog} --help)")


def make_parser():
    parser = Parser(prog="swathsizer", description="Sizes current-mode analog neurons on SKY130.")
    commands = parser.add_subparsers(dest="command", required=True, metavar="COMMAND", parser_class=Parser)

    netlist = commands.add_parser("netlist", help="write the SPICE netlist of each cell from a sizes file")
    netlist.add_argument("sizes", metavar="SIZES", help="sizes file in TOML, such as designs/or_neuron/sizes.toml")
    netlist.add_argument(
        "--cell",
        metavar="NAME",
        dest="cells",
        nargs="+",
        action="extend",
        help="cell to write (default every cell with a template and a table in the sizes file)",
    )
    netlist.add_argument("--out", metavar="DIR", default="build/netlist", help="output directory (default build/netlist)")
    return parser


def run_netlist(arguments):
    netlists = build_netlists(arguments.sizes, arguments.cells)
    for path in write_netlists(netlists, arguments.out):
        print(path)


def main(argv=None):
    try:
        arguments = make_parser().parse_args(argv)
        if arguments.command == "netlist":
            run_netlist(arguments)
    except (UsageError, NetlistError, jinja2.TemplateError, OSError) as error:
        message = " ".join(str(error).split())
        print(f"swathsizer: {message}", file=sys.stderr)
        return EXIT_ERROR
    return 0


if __name__ == "__main__":
    sys.exit(main())
