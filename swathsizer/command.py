import argparse
import shlex
import sys
import time
from pathlib import Path

import jinja2

from swathsizer import frontier, fronts, pelgrom, report, sizing, tables, widths
from swathsizer.kit import LIMITS, KitError, pick_corners, read_corners, read_toml
from swathsizer.netlist import NetlistError, build_netlists, write_combined, write_netlists
from swathsizer.ngspice import SimulationError, available_cores
from swathsizer.benches import BenchError, bench_decks, bench_times, times_text, write_decks
from swathsizer.schematic import SchematicError, build_views, write_views

EXIT_ERROR = 2
EXIT_UNMET = 1


class UsageError(Exception):
    pass


class Parser(argparse.ArgumentParser):
    # Usage mistakes get the same one line on stderr as every other error.
    def error(self, message):
        raise UsageError(f"{message} (see {self.prog} --help)")


def positive(text):
    value = int(text)
    if value < 1:
        raise argparse.ArgumentTypeError(f"{text} is not a positive count")
    return value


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
    netlist.add_argument("--combined", metavar="FILE", help="also write every cell into this one file, such as designs/or_neuron/or_neuron.spice")

    benches = commands.add_parser("benches", help="write the or_neuron bench decks and their xschem schematics")
    benches.add_argument("sizes", metavar="SIZES", help="sizes file in TOML, for the load's V_Y")
    benches.add_argument("--table", metavar="CSV", default="tests/cases/static_grid/unequal.csv",
                         help="the static bench's unequal inputs (default tests/cases/static_grid/unequal.csv)")
    benches.add_argument("--decks", metavar="DIR", default="build/benches/or_neuron", help="where the decks go (default build/benches/or_neuron)")
    benches.add_argument("--symbols", metavar="DIR", default="designs/or_neuron", help="the cells' symbols (default designs/or_neuron)")
    benches.add_argument("--out", metavar="DIR", default="benches/or_neuron", help="where the schematics go (default benches/or_neuron)")

    times = commands.add_parser("bench-times", help="print the runs and seconds of each bench of a signoff run")
    times.add_argument("folder", metavar="DIR", nargs="?", default="build/signoff/or_neuron/spec",
                       help="signoff's spec folder (default build/signoff/or_neuron/spec)")

    schematic = commands.add_parser("schematic", help="write xschem views of cell netlists and bench decks")
    schematic.add_argument("netlists", metavar="NETLIST", nargs="+",
                           help="SPICE file: each .subckt gives NAME.sch and NAME.sym, a bench deck without one gives its .sch")
    schematic.add_argument("--symbols", metavar="DIR", action="append", default=[],
                           help="folder with symbols of cells that the netlists instantiate but do not define (repeatable)")
    schematic.add_argument("--out", metavar="DIR", default="designs/or_neuron", help="output directory (default designs/or_neuron)")

    characterise = commands.add_parser("characterise", help="sweep nfet_01v8 and pfet_01v8 and write g_m/I_D and width tables")
    characterise.add_argument("--limits", metavar="FILE", default=LIMITS, help=f"limits file with the corners (default {LIMITS})")
    characterise.add_argument("--corner", metavar="NAME", dest="corners", nargs="+", action="extend",
                              help="corners to run (default every corner of the limits file)")
    characterise.add_argument("--length", metavar="UM", dest="lengths", type=float, nargs="+", action="extend",
                              help="single-segment lengths in um (default " + " ".join(f"{l:g}" for l in tables.LENGTHS) + ")")
    characterise.add_argument("--no-stack", action="store_true", help="leave out the stack of two 20 um segments")
    characterise.add_argument("--out", metavar="DIR", default="data/sky130", help="table directory (default data/sky130)")
    characterise.add_argument("--work", metavar="DIR", default="build/characterise", help="run folders (default build/characterise)")
    characterise.add_argument("--jobs", metavar="N", type=positive, help="parallel ngspice runs (default the cores available)")
    characterise.add_argument("--widths-only", action="store_true",
                              help="write only the width tables and the manifest's width section, and leave the g_m/I_D tables")

    fit = commands.add_parser("pelgrom", help="single-pair mismatch runs and the fit of the mismatch coefficient")
    fit.add_argument("--samples", metavar="N", type=positive, default=pelgrom.SAMPLES,
                     help=f"pairs per size (default {pelgrom.SAMPLES})")
    fit.add_argument("--out", metavar="FILE", default="data/sky130/pelgrom.toml", help="results (default data/sky130/pelgrom.toml)")
    fit.add_argument("--work", metavar="DIR", default="build/pelgrom", help="run folders (default build/pelgrom)")
    fit.add_argument("--jobs", metavar="N", type=positive, help="parallel ngspice runs (default the cores available)")

    size = commands.add_parser("size", help="size the OR neuron from a requirement file and write its sizes")
    size.add_argument("requirements", metavar="REQUIREMENTS", help="requirement file, such as requirements/or_neuron.toml")
    size.add_argument("--out", metavar="FILE", default="designs/or_neuron/sizes.toml",
                      help="sizes file (default designs/or_neuron/sizes.toml)")
    size.add_argument("--report", metavar="FILE", default="doc/sizing.md", help="sizing report (default doc/sizing.md)")
    size.add_argument("--frontier", metavar="FILE",
                      help="the frontier's results from swathsizer frontier (default: evaluate the frontier here)")
    size.add_argument("--jobs", metavar="N", type=positive, help="workers for the frontier (default: every core)")

    front = commands.add_parser("frontier", help="evaluate the frontier's branch and bank candidates at the sizing corners")
    front.add_argument("requirements", metavar="REQUIREMENTS", help="requirement file, such as requirements/or_neuron.toml")
    front.add_argument("--out", metavar="FILE", default="build/sizing/frontier.json",
                       help="results file (default build/sizing/frontier.json)")
    front.add_argument("--jobs", metavar="N", type=positive, help="workers (default: every core)")

    report = commands.add_parser("report", help="write the characterisation report from the tables and the fit")
    report.add_argument("--data", metavar="DIR", default="data/sky130", help="tables and fit (default data/sky130)")
    report.add_argument("--limits", metavar="FILE", default=LIMITS, help=f"limits file with the corners (default {LIMITS})")
    report.add_argument("--out", metavar="FILE", default="doc/characterisation.md", help="report (default doc/characterisation.md)")
    report.add_argument("--plot", metavar="PNG", help="also draw the g_m/I_D plot (needs matplotlib)")
    return parser


def run_netlist(arguments):
    netlists = build_netlists(arguments.sizes, arguments.cells)
    for path in write_netlists(netlists, arguments.out):
        print(path)
    if arguments.combined:
        print(write_combined(netlists, arguments.combined))
    return 0


def run_benches(arguments):
    decks = write_decks(bench_decks(arguments.sizes, arguments.table), arguments.decks)
    views = build_views(decks, [arguments.symbols])
    for path in write_views(views, arguments.out):
        print(path)
    return 0


def run_schematic(arguments):
    views = build_views(arguments.netlists, [arguments.out, *arguments.symbols])
    for path in write_views(views, arguments.out):
        print(path)
    return 0


def run_characterise(arguments, argv):
    corners = pick_corners(read_corners(arguments.limits), arguments.corners, arguments.limits)
    lengths = tuple(arguments.lengths) if arguments.lengths else tables.LENGTHS
    stacks = () if arguments.no_stack else tables.STACKS
    jobs = arguments.jobs or available_cores()
    command = "swathsizer " + shlex.join(argv)
    if not arguments.widths_only:
        paths, wall = tables.characterise(corners, arguments.out, arguments.work, lengths, stacks, jobs)
        # a new manifest drops the width section until the width tables below are written
        tables.write_manifest(arguments.out, command, corners, lengths, stacks, wall, jobs)
        for path in paths:
            print(path)
        print(f"characterise: {len(paths)} tables in {wall:.0f} s on {jobs} jobs", file=sys.stderr)
    paths, wall = widths.characterise(corners, arguments.out, arguments.work, lengths, stacks, jobs)
    widths.write_manifest_section(arguments.out, widths.manifest_section(command, corners, lengths, stacks, wall, jobs))
    for path in paths:
        print(path)
    print(f"characterise: {len(paths)} width tables in {wall:.0f} s on {jobs} jobs", file=sys.stderr)
    return 0


def run_pelgrom(arguments):
    jobs = arguments.jobs or available_cores()
    results, wall = pelgrom.pelgrom(arguments.work, samples=arguments.samples, jobs=jobs)
    print(pelgrom.write_results(arguments.out, results, arguments.samples, wall, jobs))
    for device, result in results.items():
        print(f"pelgrom: {device} fitted {1e3 * result['fitted_coefficient']:.4g} mV um "
              f"(card {1e3 * result['card_coefficient']:.4g}), plain {1e3 * result['plain_coefficient']:.4g} mV um",
              file=sys.stderr)
    missed = pelgrom.failures(results)
    for line in missed:
        print(f"pelgrom: unmet: {line}", file=sys.stderr)
    return EXIT_UNMET if missed else 0


def evaluate_frontier(requirements_path, jobs):
    requirements = sizing.read_requirements(requirements_path)
    raw = read_toml(requirements_path, "requirement file", sizing.SizingError)
    return frontier.evaluate(requirements, raw, jobs or available_cores())


def run_frontier(arguments):
    started = time.monotonic()
    record = evaluate_frontier(arguments.requirements, arguments.jobs)
    print(fronts.write_results(arguments.out, record))
    for refused in record["refused"]:
        print(f"frontier: not evaluated: {refused['reason']}", file=sys.stderr)
    print(f"frontier: {len(record['branches'])} branches and {len(record['banks'])} banks in "
          f"{time.monotonic() - started:.0f} s", file=sys.stderr)
    return 0


def run_size(arguments):
    # the drawn values are read first, so that a garbled table stops the run before the search
    raw = read_toml(arguments.requirements, "requirement file", sizing.SizingError)
    drawn_values = sizing.read_drawn(raw)
    sizes, candidate, predictions, rows, wall = sizing.size(arguments.requirements)
    requirements = sizing.read_requirements(arguments.requirements)
    if arguments.frontier:
        record = fronts.read_results(arguments.frontier)
    else:
        record = fronts.normalised(evaluate_frontier(arguments.requirements, arguments.jobs))
    project = fronts.project_rows(raw)
    decision = fronts.decide(record, raw, requirements, rows, project)
    # the branch is drawn in the form that the frontier chose
    branch = decision["chosen"]["branch"]["candidate"]
    drawn, searched = candidate, sizes
    if branch["form"] != "regulated":
        drawn, sizes = branch["form"], sizing.follower_branch(sizes, branch, requirements["iref"], drawn_values)
        # and the bank in the follower form that the frontier chose, with the drawn bank's values
        sizes = sizing.follower_bank(sizes, decision["chosen"]["bank"]["bank"], requirements["iref"], drawn_values,
                                     requirements["corners"])
    plot = Path(arguments.report).with_name(Path(arguments.report).stem + "_frontier.svg")
    text = sizing.sizes_text(sizes, drawn, predictions, rows, arguments.requirements) + "\n" + fronts.sizes_tables(decision)
    report_text = (sizing.report_text(searched, candidate, predictions, rows, arguments.requirements, wall, requirements, drawn)
                   + "\n" + fronts.report_section(record, decision, plot.name))
    if branch["form"] != "regulated":
        report_text += "\n" + sizing.drawn_bank_section(sizes, decision, requirements["corners"], requirements["iref"])
    print(sizing.write_sizes(text, arguments.out))
    print(sizing.write_sizes(report_text, arguments.report))
    print(sizing.write_sizes(fronts.plot_svg(record, decision["chosen"]["branch"]), plot))
    print(f"size: {candidate} search in {wall:.0f} s; frontier: {decision['chosen']['name']}; cells drawn as {drawn}",
          file=sys.stderr)
    return 0


def run_report(arguments):
    corners = read_corners(arguments.limits)
    print(report.write_report(arguments.data, corners, arguments.out))
    if arguments.plot:
        print(report.write_plot(arguments.data, corners, arguments.plot))
    return 0


def main(argv=None):
    argv = sys.argv[1:] if argv is None else list(argv)
    try:
        arguments = make_parser().parse_args(argv)
        if arguments.command == "netlist":
            return run_netlist(arguments)
        if arguments.command == "schematic":
            return run_schematic(arguments)
        if arguments.command == "benches":
            return run_benches(arguments)
        if arguments.command == "bench-times":
            print(times_text(bench_times(arguments.folder)))
            return 0
        if arguments.command == "characterise":
            return run_characterise(arguments, argv)
        if arguments.command == "pelgrom":
            return run_pelgrom(arguments)
        if arguments.command == "report":
            return run_report(arguments)
        if arguments.command == "size":
            return run_size(arguments)
        if arguments.command == "frontier":
            return run_frontier(arguments)
    except (UsageError, NetlistError, SchematicError, BenchError, KitError, SimulationError, tables.TableError, jinja2.TemplateError,
            OSError) as error:
        message = " ".join(str(error).split())
        print(f"swathsizer: {message}", file=sys.stderr)
        return EXIT_ERROR
    return 0


if __name__ == "__main__":
    sys.exit(main())
