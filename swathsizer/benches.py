import csv
import os
import re
import subprocess
import tempfile
import textwrap
from pathlib import Path

import jinja2

from swathsizer.kit import read_toml
from swathsizer.netlist import build_netlists, write_netlists

PINS = ("x1", "x2", "x3", "x4", "w1", "w2", "w3", "w4")
# Input step of the grid and mid-scale, in units of I_ref
STEPS = 8
MID_SCALE = 0.5625
BENCHES = ("static", "montecarlo", "powerdown")
ENVIRONMENT = jinja2.Environment(
    loader=jinja2.PackageLoader("swathsizer", "templates"),
    undefined=jinja2.StrictUndefined,
    keep_trailing_newline=True,
    autoescape=False,
)


# The operating points that seed the benches' nodesets, one at each I_ref the limits file runs. Seeds
# at -40 C served every corner within two minutes a run, where seeds at 27 C left the cold corners to
# the gmin ladder at every point.
SEED_CORNER = ("tt", -40)
SEED_IREFS = (1e-6, 1e-7, 1e-8)
PDK_ROOT = os.environ.get("PDK_ROOT", "/opt/pdk")
PRINTED = re.compile(r"^([a-z][a-z0-9_.]*) = ([-+0-9.eE]+)$", re.M)
# Nodes that sources fix, which take no nodeset
FIXED = {"vdd", "vss", "bench", "en", "held", "index", "mid"}


class BenchError(Exception):
    pass


# READING

def read_table(path):
    """Rows of the table of unequal inputs, each pin in steps of I_ref/8."""
    path = Path(path)
    try:
        lines = [line for line in path.read_text().splitlines() if line.strip() and not line.startswith("#")]
    except OSError as error:
        raise BenchError(f"cannot read the table {path}, {error.strerror}") from None
    reader = csv.DictReader(lines)
    if reader.fieldnames is None or tuple(reader.fieldnames) != PINS:
        raise BenchError(f"{path}: the header must be {','.join(PINS)}")
    rows = []
    for number, row in enumerate(reader, start=1):
        try:
            values = {pin: int(row[pin]) for pin in PINS}
        except (TypeError, ValueError):
            raise BenchError(f"{path}: row {number} holds a value that is not a whole number of steps") from None
        if None in row or any(not 0 <= value <= STEPS for value in values.values()):
            raise BenchError(f"{path}: row {number} must hold eight steps from 0 to {STEPS}")
        rows.append(values)
    if not rows:
        raise BenchError(f"{path}: the table has no rows")
    return rows


def load_of(sizes_path):
    sizes = read_toml(sizes_path, "sizes file", BenchError)
    load = sizes.get("load")
    if not isinstance(load, dict) or not all(isinstance(load.get(key), (int, float)) for key in ("v_y", "v_y_low", "v_y_high")):
        raise BenchError(f"{sizes_path}: no [load] table with v_y, v_y_low and v_y_high")
    return load


# WRITING

def equal_grid():
    """The 81 equal-input points as (x, w) in steps, in a serpentine so that each moves one group by a step
    where the solver starts a point from the one before."""
    points = []
    for x in range(STEPS + 1):
        ws = range(STEPS + 1) if x % 2 == 0 else range(STEPS, -1, -1)
        points += [(x, w) for w in ws]
    return points


def pin_currents(table):
    """Each pin's mirror input in units of I_ref, as a table of the sweep variable index, plus mid."""
    grid = equal_grid()
    currents = []
    for pin in PINS:
        steps = [x if pin[0] == "x" else w for x, w in grid] + [row[pin] for row in table]
        points = ", ".join(f"{index}, {step / STEPS:g}" for index, step in enumerate(steps))
        currents.append((pin, f"v(mid) + pwl(v(index), {points})"))
    return currents


def seed_nodesets(sizes_path, deck, iref):
    """Every node of the neuron and the bench at the deck's operating point at the seed corner, rounded to 10 mV.

    signoff runs ngspice in HSPICE compatibility mode, where each point of a dc sweep starts afresh
    from the junctions' first guesses and climbs a gmin ladder. Nodesets near a real operating point
    let most points converge directly, in a third of the iterations, and are released before the
    point is solved."""
    library = f"{PDK_ROOT}/sky130A/libs.tech/combined/sky130.lib.spice"
    body = deck.split("\n", 1)[1]
    body = body[:body.index(".control")] + ".control\nop\nprint all\n.endc\n.end\n"
    with tempfile.TemporaryDirectory(prefix="seed") as folder:
        folder = Path(folder)
        write_netlists(build_netlists(sizes_path), folder)
        corner, temp = SEED_CORNER
        includes = "".join(f".include {folder / cell}.spice\n" for cell in ("or_refbank", "or_branch", "or_neuron"))
        header = f"* seed\n.lib {library} {corner}\n.temp {temp}\n.param vdd=1.8 iref={iref:g}\n{includes}"
        (folder / ".spiceinit").write_text("set num_threads=1\n")
        (folder / "deck.sp").write_text(header + body)
        try:
            result = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=folder, capture_output=True, text=True,
                                    timeout=300, env={**os.environ, "OMP_NUM_THREADS": "1"})
        except (OSError, subprocess.TimeoutExpired) as error:
            raise BenchError(f"the seed operating point did not run: {error}") from None
    voltages = PRINTED.findall(result.stdout)
    if result.returncode != 0 or not any(name.startswith("xdut.xbank.") for name, _ in voltages):
        raise BenchError("the seed operating point printed no node of the neuron")
    return [(name, round(float(value), 2)) for name, value in voltages if name not in FIXED]


def picked(values, irefs=SEED_IREFS):
    """A node's seed as the deck reads it: the value at the nearest seeded I_ref, a plain number where all agree.
    The expression has no spaces, so that a wrapped line never splits it."""
    if len(set(values)) == 1:
        return f"{values[0]:g}"
    # the thresholds lie halfway between the seeds in log I_ref
    expression = f"{values[-1]:g}"
    for index in range(len(irefs) - 2, -1, -1):
        between = (irefs[index] * irefs[index + 1]) ** 0.5
        expression = f"(iref>{between:.3g}?{values[index]:g}:{expression})"
    return "{" + expression[1:-1] + "}" if expression.startswith("(") else expression


def nodeset_lines(seeds):
    """Nodeset lines from the seeds at each I_ref, each a list of (node, volts) in the same order."""
    names = [name for name, _ in seeds[0]]
    if any([name for name, _ in seed] != names for seed in seeds):
        raise BenchError("the seed operating points printed different nodes")
    text = " ".join(f"v({name})={picked([seed[k][1] for seed in seeds])}" for k, name in enumerate(names))
    return textwrap.wrap(".nodeset " + text, 100, subsequent_indent="+ ", break_long_words=False, break_on_hyphens=False)


def bench_decks(sizes_path, table_path, seeded=True):
    """SPICE text of each bench, keyed by name, with nodesets from a seed operating point unless told not to."""
    load = load_of(sizes_path)
    table = read_table(table_path)
    values = {
        "v_y": load["v_y"], "v_y_low": load["v_y_low"], "v_y_high": load["v_y_high"],
        "mid_scale": MID_SCALE, "table": table, "pins": PINS, "currents": pin_currents(table),
        "equal": len(equal_grid()), "last": len(equal_grid()) + len(table) - 1,
        "mid_currents": [(pin, f"{MID_SCALE:g}") for pin in PINS],
        "off_currents": [(pin, "0") for pin in PINS], "enable": "0",
    }
    values["nodesets"] = []
    if seeded:
        unseeded = ENVIRONMENT.get_template("benches/montecarlo.sp.j2").render(**values)
        values["nodesets"] = nodeset_lines([seed_nodesets(sizes_path, unseeded, iref) for iref in SEED_IREFS])
    return {name: ENVIRONMENT.get_template(f"benches/{name}.sp.j2").render(**values) for name in BENCHES}


def write_decks(decks, out):
    """Writes each bench's deck as NAME.sp and returns the paths."""
    out = Path(out)
    try:
        out.mkdir(parents=True, exist_ok=True)
        paths = []
        for name, text in decks.items():
            path = out / f"{name}.sp"
            path.write_text(text)
            paths.append(path)
    except OSError as error:
        raise BenchError(f"cannot write into {out}, {error.strerror}") from None
    return paths


# TIMES

def bench_times(folder):
    """Runs and seconds of each bench in a signoff spec folder, each run from its deck's writing to its
    log's last line."""
    folder = Path(folder)
    if not folder.is_dir():
        raise BenchError(f"no run folder {folder}")
    times = {}
    for bench in sorted(path for path in folder.iterdir() if path.is_dir()):
        seconds = []
        for run in sorted(path for path in bench.iterdir() if path.is_dir()):
            deck, log = run / "run.sp", run / "run.log"
            if not deck.is_file() or not log.is_file():
                raise BenchError(f"{run} has no run.sp and run.log")
            seconds.append(log.stat().st_mtime - deck.stat().st_mtime)
        if seconds:
            times[bench.name] = (len(seconds), sum(seconds))
    if not times:
        raise BenchError(f"{folder} holds no bench runs")
    return times


def times_text(times):
    lines = ["bench          runs   seconds"]
    lines += [f"{name:<14} {runs:>4} {seconds:>9.0f}" for name, (runs, seconds) in times.items()]
    return "\n".join(lines)
