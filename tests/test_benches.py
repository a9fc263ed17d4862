import importlib.util
import os
import tomllib
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import pytest

from decks import library, run
from swathsizer.benches import ENVIRONMENT, MID_SCALE, PINS, BenchError, bench_decks, bench_times, load_of, read_table, times_text
from swathsizer.command import main

REPO = Path(__file__).resolve().parents[1]
SIZES = REPO / "designs/or_neuron/sizes.toml"
GRID = REPO / "tests/cases/static_grid"
TABLE = GRID / "unequal.csv"
SCHEMATICS = REPO / "benches/or_neuron"
SYMBOLS = REPO / "designs/or_neuron"
CELLS = ("or_refbank", "or_branch", "or_neuron")
BENCHES = ("static", "montecarlo", "powerdown")
IREF = 1e-6
# ngspice runs at a time, one thread each
WORKERS = 2


def eq20(x, w, unit=1.0):
    """y of eq. (20) from the pin currents."""
    excess = [a + b - unit for a, b in zip(x, w)]
    total = sum(value for value in excess if value > 0)
    return total if total < unit else unit


def simulate(folder, decks, names):
    """Runs each deck in a folder of its own, two at a time, and returns its figures by deck name."""
    with ThreadPoolExecutor(max_workers=WORKERS) as pool:
        jobs = {name: pool.submit(run, folder / name, deck, names) for name, deck in decks.items()}
        return {name: job.result() for name, job in jobs.items()}


@pytest.fixture(scope="module")
def cells(tmp_path_factory):
    """.include lines of the cell netlists, generated from the sizes."""
    folder = tmp_path_factory.mktemp("netlist")
    assert main(["netlist", str(SIZES), "--out", str(folder)]) == 0
    paths = [folder / f"{cell}.spice" for cell in CELLS]
    for path in paths:
        assert path.is_file(), f"swathsizer netlist wrote no {path.name}"
    return "".join(f".include {path}\n" for path in paths)


def signoff_deck(text, cells):
    """A bench deck with what signoff adds after its title, at tt and 27 C."""
    title, body = text.split("\n", 1)
    return f"{title}\n{library()}.param vdd=1.8 iref={IREF:g}\n{cells}{body}"


def edit(text, old, new):
    assert text.count(old) == 1, f"the deck holds {text.count(old)} copies of {old!r}"
    return text.replace(old, new)


# EQ. (20) IN THE DECK

# Ideal sources only. Each pin's delivered current flows through a 0 V source named as in the benches,
# and y sinks a chosen current that eq. (20) does not give, so that miss is not zero.
EQ20 = """\
* eq. (20) of common.j2 on ideal currents
{%- import "benches/common.j2" as common %}
VREF iref 0 1
VPR iref sink 0
IREF sink 0 {{ unit }}
{%- for pin, current in currents %}
VP{{ pin | upper }} d{{ pin }} 0 0
I{{ pin | upper }} 0 d{{ pin }} {{ current }}
{%- endfor %}
VHOLD held 0 0.9
VY y held 0
IY y 0 {{ y }}
.control
op
{{- common.eq20() }}
print expected miss
.endc
.end
"""

# x, w and y in units of I_ref. Pins differ so that a swapped pair or a sign slip moves the result.
POINTS = {
    "all_below": ((0.25, 0.5, 0.125, 0.375), (0.5, 0.125, 0.8125, 0.375), 0.2),
    "all_through": ((0.5, 0.875, 0.25, 1.0), (0.5625, 0.25, 1.0, 0.375), 0.5),
    "saturated": ((1.0, 0.75, 1.5, 0.5), (0.5, 1.0, 0.25, 0.375), 1.25),
}


@pytest.mark.parametrize("name", POINTS)
def test_eq20_macro_against_hand(tmp_path, name):
    x, w, y = POINTS[name]
    hand = eq20(x, w)
    # the three points are the three cases of eq. (20)
    assert {"all_below": hand == 0, "all_through": 0 < hand < 1, "saturated": hand == 1}[name]
    currents = [(pin, f"{IREF * value:g}") for pin, value in zip(PINS, x + w)]
    deck = ENVIRONMENT.from_string(EQ20).render(unit=f"{IREF:g}", currents=currents, y=f"{IREF * y:g}")
    figures = run(tmp_path / name, deck, ["expected", "miss"])
    assert figures["expected"] / IREF == pytest.approx(hand, abs=1e-6)
    assert figures["miss"] == pytest.approx(y - hand, abs=1e-6)


# GRID TABLE

def test_committed_table_is_what_write_gives():
    spec = importlib.util.spec_from_file_location("write", GRID / "write.py")
    write = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(write)
    points = write.points()
    assert TABLE.read_text() == write.table(points)
    assert [[row[pin] for pin in PINS] for row in read_table(TABLE)] == points


HEADER = ",".join(PINS)
# Each bad table with the words of its message
BAD_TABLES = {
    "garbled_header": ("x1,x2,x3,x4,w1,w2,w4,w3\n1,2,3,4,5,6,7,8\n", "the header must be"),
    "nine_steps": (f"{HEADER}\n1,2,3,4,5,6,7,9\n", "eight steps from 0 to 8"),
    "not_a_number": (f"{HEADER}\n1,2,3,4,5,6,7,half\n", "not a whole number"),
    "empty": (f"# no rows\n{HEADER}\n", "no rows"),
}


@pytest.mark.parametrize("name", BAD_TABLES)
def test_read_table_refuses_a_bad_table(tmp_path, name):
    text, message = BAD_TABLES[name]
    path = tmp_path / f"{name}.csv"
    path.write_text(text)
    with pytest.raises(BenchError, match=message):
        read_table(path)


def test_read_table_refuses_a_missing_file(tmp_path):
    with pytest.raises(BenchError, match="cannot read"):
        read_table(tmp_path / "none.csv")


# MONTECARLO BENCH

MIRROR = "XPOX1 dx1 gx1 bench bench sky130_fd_pr__pfet_01v8 W=2 L=2\n"
# Two ways to make x1's bench mirror deliver 5 % more
OFFSETS = {
    "width": "XPOX1 dx1 gx1 bench bench sky130_fd_pr__pfet_01v8 W=2.1 L=2\n",
    "multiplier": "XPOX1 dx1 gx1 bench bench sky130_fd_pr__pfet_01v8 W=2 L=2 m=1.05\n",
}
FIGURES = ["error_pct", "x1_na", "expected_na"]


@pytest.fixture(scope="module")
def montecarlo(tmp_path_factory, cells):
    """Figures of the montecarlo deck as written and with each offset mirror, with x1 and eq. (20) printed."""
    deck = signoff_deck(bench_decks(SIZES, TABLE)["montecarlo"], cells)
    deck = edit(deck, "print error_pct\n", "print error_pct\nlet x1_na = 1e9 * i(vpx1)\n"
                "let expected_na = 1e9 * expected\nprint x1_na expected_na\n")
    decks = {"nominal": deck, **{name: edit(deck, MIRROR, line) for name, line in OFFSETS.items()}}
    return simulate(tmp_path_factory.mktemp("montecarlo"), decks, FIGURES)


def test_montecarlo_figures_against_hand(montecarlo):
    nominal = montecarlo["nominal"]
    # Mid-scale pins, four branches each 1/8 I_ref through. A branch's excess is 1/9 of its x + w, so
    # the bench mirrors' small error shows nine times larger in it, and eq. (20) is taken on what the
    # pins deliver. Every pin sits on a like mirror at a like voltage and delivers what x1 does.
    assert nominal["x1_na"] == pytest.approx(1e9 * MID_SCALE * IREF, rel=0.01)
    delivered = nominal["x1_na"] / 1e9 / IREF
    assert nominal["expected_na"] == pytest.approx(1e9 * eq20([delivered] * 4, [delivered] * 4) * IREF, rel=0.01)


@pytest.mark.parametrize("offset", OFFSETS)
def test_montecarlo_error_ignores_a_bench_mirror_offset(montecarlo, offset):
    """eq. (20) reads the delivered currents, so an offset in a bench mirror moves y and eq. (20) alike."""
    nominal, moved = montecarlo["nominal"], montecarlo[offset]
    # the edit took, and all of it went into branch 1
    assert moved["x1_na"] / nominal["x1_na"] > 1.02
    assert moved["expected_na"] - nominal["expected_na"] == pytest.approx(moved["x1_na"] - nominal["x1_na"], rel=0.02)
    assert moved["error_pct"] == pytest.approx(nominal["error_pct"], abs=0.05)


@pytest.mark.parametrize("offset", [
    pytest.param("width", marks=pytest.mark.xfail(strict=True, raises=AssertionError, reason=(
        "listed miss, near W=2 at L=2 and 0.56 uA the sky130 pfet_01v8 current grows about half as "
        "fast as W, so W=2.1 delivers 2.7 % more, not 5 %"))),
    "multiplier",
])
def test_bench_mirror_offset_is_five_percent(montecarlo, offset):
    assert montecarlo[offset]["x1_na"] / montecarlo["nominal"]["x1_na"] == pytest.approx(1.05, abs=0.005)


# POWERDOWN BENCH

def powerdown_high():
    """The powerdown deck with en at vdd, I_ref on and the inputs off, the block's normal idle state."""
    return ENVIRONMENT.get_template("benches/powerdown.sp.j2").render(
        v_y=load_of(SIZES)["v_y"], off_currents=[(pin, "0") for pin in PINS], enable="{vdd}")


@pytest.fixture(scope="module")
def powerdown(tmp_path_factory, cells):
    decks = {"low": signoff_deck(bench_decks(SIZES, TABLE)["powerdown"], cells), "high": signoff_deck(powerdown_high(), cells)}
    figures = simulate(tmp_path_factory.mktemp("powerdown"), decks, ["idd_na"])
    return {name: figure["idd_na"] for name, figure in figures.items()}


# The first deck kept I_ref on, and the bank's pull-up on iref fed the 1 uA sink from vdd (1000.5 nA)
def test_powerdown_below_limit_with_en_low(powerdown):
    assert powerdown["low"] < 100


def test_powerdown_sense_with_en_high(powerdown):
    # The en low deck already reads about 1000 nA through I_ref, so the floor is the idle bias by hand,
    # in I_ref, less 5 %: the bank's 6 units, 2/4 of bias copies, and 1/4 per finger of the sinks of its
    # follower, of its cascode gate's follower and of its PMOS cascode diode, and per branch 1/4 for the
    # bias diode, 1/4 for the cascode gate, 1/4 of OR-sum reference and the comparator's reference, two
    # unit fingers to I_ref. A branch with no input lets its line fall near vss, where the follower's
    # sink leaves saturation, so the floor leaves that sink out. The ceiling is the 40 uA supply row.
    sizes = tomllib.loads(SIZES.read_text())
    bank, branch = sizes["or_refbank"], sizes["or_branch"]
    sinks = bank["sink"]["fingers"] + bank["sink"]["fingers"] // bank["follower"]["fingers"] + 1
    per_branch = 3 / 4 + branch["comparator_reference"]["fingers"] / 2
    floor = (6 + 2 / 4 + sinks / 4) + 4 * per_branch
    assert 0.95e9 * floor * IREF <= powerdown["high"] <= 40e3


# BENCH SCHEMATICS

def test_committed_schematics_are_what_benches_writes(tmp_path, monkeypatch):
    # Each schematic names its deck, so the decks go to the relative folder that make gives them.
    monkeypatch.chdir(tmp_path)
    out = tmp_path / "schematics"
    assert main(["benches", str(SIZES), "--table", str(TABLE), "--symbols", str(SYMBOLS),
                 "--decks", "build/benches/or_neuron", "--out", str(out)]) == 0
    assert sorted(path.name for path in out.iterdir()) == sorted(f"{name}.sch" for name in BENCHES)
    for name in BENCHES:
        assert (out / f"{name}.sch").read_text() == (SCHEMATICS / f"{name}.sch").read_text(), name


# BENCH TIMES

def made_run(folder, start, end):
    folder.mkdir(parents=True)
    (folder / "run.sp").write_text("* deck\n")
    (folder / "run.log").write_text("log\n")
    os.utime(folder / "run.sp", (start, start))
    os.utime(folder / "run.log", (end, end))


def test_bench_times_sum_each_benchs_runs(tmp_path):
    made_run(tmp_path / "static" / "tt_27", 1000, 1037)
    made_run(tmp_path / "static" / "ss_m40", 1000, 1092)
    made_run(tmp_path / "montecarlo" / "tt_m40_sample_1", 2000, 2003)
    times = bench_times(tmp_path)
    assert times == {"montecarlo": (1, 3), "static": (2, 129)}
    assert "static            2       129" in times_text(times)


def test_bench_times_fail_without_runs(tmp_path):
    with pytest.raises(BenchError, match="no run folder"):
        bench_times(tmp_path / "missing")
    with pytest.raises(BenchError, match="holds no bench runs"):
        bench_times(tmp_path)
    (tmp_path / "static" / "tt_27").mkdir(parents=True)
    (tmp_path / "static" / "tt_27" / "run.sp").write_text("* deck\n")
    with pytest.raises(BenchError, match="has no run.sp and run.log"):
        bench_times(tmp_path)
