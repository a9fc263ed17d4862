import os
import re
import shutil
import subprocess
import tomllib
from contextlib import contextmanager
from pathlib import Path

import pytest

from decks import library, run
from swathsizer.command import main
from swathsizer.netlist import cell_templates
from swathsizer.schematic import SchematicError, build_views, write_views

REPO = Path(__file__).resolve().parents[1]
CASES = REPO / "tests/cases/schematic"
# the views are built from the sizes that make wrote, which signoff holds equal to the committed ones
SIZES = REPO / "build/sizing/sizes.toml"
VIEWS = REPO / "designs/or_neuron"
PDK_ROOT = Path(os.environ.get("PDK_ROOT", "/opt/pdk"))
XSCHEMRC = PDK_ROOT / "sky130A/libs.tech/xschem/xschemrc"
NETGEN_SETUP = PDK_ROOT / "sky130A/libs.tech/netgen/sky130A_setup.tcl"
TIMEOUT = 300
CELLS = sorted(cell_templates())


def tool(name):
    path = shutil.which(name)
    assert path, f"{name} is not on PATH"
    return path


@contextmanager
def inside(folder):
    here = Path.cwd()
    os.chdir(folder)
    try:
        yield
    finally:
        os.chdir(here)


@pytest.fixture(scope="module")
def netlists(tmp_path_factory):
    """A folder holding build/netlist with the template netlist of every cell, as make schematics writes it."""
    root = tmp_path_factory.mktemp("netlists")
    with inside(REPO):
        assert main(["netlist", str(SIZES.relative_to(REPO)), "--out", str(root / "build/netlist")]) == 0
    return root


@pytest.fixture(scope="module")
def views(netlists, tmp_path_factory):
    """Views of every cell, generated with the sources named as make schematics names them."""
    folder = tmp_path_factory.mktemp("views")
    with inside(netlists):
        texts = build_views(sorted(str(path.relative_to(netlists)) for path in (netlists / "build/netlist").glob("*.spice")))
    write_views(texts, folder)
    return folder, texts


def templates(netlists, folder):
    """Every template netlist in one file, so that a cell finds the cells it instantiates."""
    parts = [path.read_text() for path in sorted((netlists / "build/netlist").glob("*.spice"))]
    text = "\n".join(line for part in parts for line in part.splitlines() if not line.lower().startswith(".include"))
    path = folder / "templates.spice"
    path.write_text(text + "\n")
    return path


# TOOL RUNS, EACH IN A FOLDER OF ITS OWN

def xschem_netlist(schematic, symbols, folder, cell=True):
    home = folder / "home"
    (home / ".xschem").mkdir(parents=True)
    tcl = f"set undo_type memory; append XSCHEM_LIBRARY_PATH :{symbols}"
    if cell:
        tcl += "; set top_is_subckt 1"
    command = [tool("xschem"), "-n", "-s", "-q", "-x", "--rcfile", str(XSCHEMRC), "--tcl", tcl,
               "-o", str(folder), "-N", "netlist.spice", str(schematic)]
    result = subprocess.run(command, cwd=folder, env={**os.environ, "HOME": str(home)},
                            capture_output=True, text=True, timeout=TIMEOUT)
    assert result.returncode == 0, f"xschem exited {result.returncode}: {result.stdout[-2000:]}{result.stderr[-2000:]}"
    netlist = folder / "netlist.spice"
    assert netlist.is_file() and netlist.stat().st_size, "xschem wrote no netlist"
    text = netlist.read_text()
    last = text.rstrip().splitlines()[-1]
    assert last in (".end", ".ends"), f"xschem netlist ends with {last!r}"
    # xschem exits 0 where a symbol is missing and writes a comment in its place.
    assert "IS MISSING" not in text, "xschem did not find a symbol"
    return netlist


def netgen(first, second, cell, folder):
    """netgen's verdict on a cell: match, property errors or mismatch, with its report."""
    home = folder / "home"
    home.mkdir(parents=True)
    report = folder / "report.txt"
    command = [tool("netgen"), "-batch", "lvs", f"{first} {cell}", f"{second} {cell}", str(NETGEN_SETUP), str(report)]
    result = subprocess.run(command, cwd=folder, env={**os.environ, "HOME": str(home)},
                            capture_output=True, text=True, timeout=TIMEOUT)
    assert result.returncode == 0, f"netgen exited {result.returncode}: {result.stdout[-2000:]}"
    assert report.is_file(), f"netgen wrote no report: {result.stdout[-2000:]}"
    text = report.read_text()
    assert "Final result:" in text, f"netgen's report has no final result: {text[-2000:]}"
    final = text[text.index("Final result:"):]
    if "Circuits match uniquely." not in final or "do not match" in text:
        return "mismatch", text
    if "Property errors were found." in final or "with property errors" in text:
        return "property errors", text
    # Stacked fingers in parallel are alike and netgen resolves them by their properties.
    summary = re.search(r"Netlists match (uniquely|with \d+ symmetr(y|ies))\.", text)
    assert summary, f"netgen's report has no cell summary: {text[-2000:]}"
    return "match", text


# SCHEMATICS MATCH THE TEMPLATES

@pytest.mark.parametrize("cell", CELLS)
def test_schematic_netlists_to_the_template(netlists, views, tmp_path, cell):
    folder, _ = views
    assert (netlists / f"build/netlist/{cell}.spice").is_file(), f"swathsizer netlist wrote no {cell}.spice"
    netlist = xschem_netlist(folder / f"{cell}.sch", folder, tmp_path / "xschem")
    assert re.search(rf"^\.subckt {cell} ", netlist.read_text(), re.M)
    verdict, report = netgen(netlist, templates(netlists, tmp_path), cell, tmp_path / "netgen")
    assert verdict == "match", report[-3000:]


def test_one_changed_finger_fails_the_comparison(netlists, views, tmp_path):
    folder, texts = views
    changed = tmp_path / "changed"
    write_views(texts, changed)
    schematic = changed / "or_branch.sch"
    # one segment of the output copy's first finger, 0.5 um wider than the template's
    width = tomllib.loads(SIZES.read_text())["or_branch"]["output_copy"]["w"]
    text, count = re.subn(rf"(\{{name=O_2 W=){re.escape(str(width))} ", rf"\g<1>{width + 0.5} ", schematic.read_text())
    assert count == 1, f"or_branch.sch has no segment O_2 of W={width}"
    schematic.write_text(text)
    netlist = xschem_netlist(schematic, changed, tmp_path / "xschem")
    verdict, report = netgen(netlist, templates(netlists, tmp_path), "or_branch", tmp_path / "netgen")
    assert verdict == "property errors", report[-3000:]
    assert re.search(rf"W circuit1: {width + 0.5:g} +circuit2: {width:g}\b", report), report[-3000:]


# A BENCH DECK

def test_bench_schematic_simulates_as_its_deck(tmp_path):
    views = build_views([CASES / "pair.spice", CASES / "bench.sp"])
    write_views(views, tmp_path / "views")
    netlist = xschem_netlist(tmp_path / "views/bench.sch", tmp_path / "views", tmp_path / "xschem", cell=False)
    text = netlist.read_text()
    assert "**** begin user architecture code" in text and ".endc" in text

    def body(deck):
        lines = deck.splitlines()[1:]
        return "\n".join(line for line in lines if line.strip().lower() != ".end")

    names = ("out", "copy", "sunk", "square", "pd", "supply")
    deck = f"* deck\n{library()}{body((CASES / 'bench.sp').read_text())}\n{(CASES / 'pair.spice').read_text()}.end\n"
    drawn = f"* schematic\n{library()}{body(text)}\n.end\n"
    expected = run(tmp_path / "deck", deck, names)
    assert run(tmp_path / "schematic", drawn, names) == expected
    assert expected["out"] > 1.0 and expected["square"] == pytest.approx(expected["out"] ** 2, rel=1e-4)


# BAD INPUT

def bench(lines):
    return "* bad bench\nVDD vdd 0 1.8\n" + "".join(line + "\n" for line in lines) + ".end\n"


def cell(lines):
    return "* bad cell\n.subckt bad a b vss\n" + "".join(line + "\n" for line in lines) + ".ends\n"


REFUSALS = {
    "unknown element": (bench(["Q1 c b e npn"]), "cannot read element line 'Q1 c b e npn'"),
    "three-node device": (cell(["XM_1 a b vss sky130_fd_pr__nfet_01v8 W=1 L=1"]), "takes 4 nodes"),
    "extra parameter": (cell(["XM_1 a b vss vss sky130_fd_pr__nfet_01v8 W=1 L=1 nf=2"]), "has parameter nf"),
    "no width": (cell(["XM_1 a b vss vss sky130_fd_pr__nfet_01v8 L=1"]), "has no W"),
    "unknown cell": (bench(["XU a b nothing"]), "neither a kit device nor a subcircuit"),
    "behavioural E": (bench(["EX a 0 value={v(b)}"]), "behavioural E source"),
    "B without V or I": (bench(["BX a 0 v(b)"]), "V=expression or I=expression"),
    "no value": (bench(["VX a"]), "needs 2 nodes and a value"),
    "resistor mult": (cell(["XRD a b vss sky130_fd_pr__res_xhigh_po_0p35 L=10 mult=2"]), "has mult=2"),
    "resistor without L": (cell(["XRD a b vss sky130_fd_pr__res_xhigh_po_0p35 mult=1"]), "XRD has no L"),
    "resistor on two nodes": (cell(["XRD a b sky130_fd_pr__res_xhigh_po_0p35 L=10 mult=1"]), "takes 3 nodes"),
    "resistor width": (cell(["XRD a b vss sky130_fd_pr__res_xhigh_po_0p35 W=0.35 L=10 mult=1"]), "has parameter w"),
    "bus net": (cell(["XM_1 a[0] b vss vss sky130_fd_pr__nfet_01v8 W=1 L=1"]), "characters that xschem reads"),
    "element outside": ("* bad\nXM_1 a b vss vss sky130_fd_pr__nfet_01v8 W=1 L=1\n.subckt bad a\n.ends\n", "outside any .subckt"),
    "open subcircuit": ("* bad\n.subckt bad a b vss\nXM_1 a b vss vss sky130_fd_pr__nfet_01v8 W=1 L=1\n", "has no .ends"),
    "open control": ("* bad\nVDD vdd 0 1.8\n.control\nop\n", ".control has no .endc"),
    "substitution": (bench([".control", "print @name", ".endc"]), "xschem would replace"),
}


@pytest.mark.parametrize("text, words", REFUSALS.values(), ids=REFUSALS.keys())
def test_unreadable_netlists_write_nothing(tmp_path, capsys, text, words):
    netlist = tmp_path / "bad.spice"
    netlist.write_text(text)
    out = tmp_path / "out"
    assert main(["schematic", str(netlist), "--out", str(out)]) == 2
    error = capsys.readouterr().err
    assert error.startswith("swathsizer: ") and error.count("\n") == 1
    assert words in error
    assert not out.exists() or not any(out.iterdir())


def test_poly_resistor_is_the_kit_symbol_with_its_length(tmp_path):
    netlist = tmp_path / "damped.spice"
    netlist.write_text(cell(["XRD a b vss sky130_fd_pr__res_xhigh_po_0p35 L=19.02 mult=1"]).replace("bad", "damped"))
    placed = [line for line in build_views([netlist])["damped.sch"].splitlines() if "res_xhigh_po_0p35" in line]
    assert len(placed) == 1
    assert placed[0].startswith("C {sky130_fd_pr/res_xhigh_po_0p35.sym} ")
    assert "{name=RD L=19.02 mult=1 model=res_xhigh_po_0p35 " in placed[0]


def test_missing_netlist_fails(tmp_path):
    with pytest.raises(SchematicError, match="absent.spice: netlist does not exist"):
        build_views([tmp_path / "absent.spice"])


# THE COMMITTED VIEWS ARE THE GENERATOR'S

def test_committed_views_are_what_the_generator_writes(views):
    _, texts = views
    assert sorted(texts) == sorted(f"{cell}.{kind}" for cell in CELLS for kind in ("sch", "sym"))
    for name, text in texts.items():
        committed = VIEWS / name
        assert committed.is_file(), f"{committed} is missing (make schematics writes it)"
        assert committed.read_text() == text, f"{committed} differs from what make schematics writes"
