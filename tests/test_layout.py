import os
import re
import subprocess
from pathlib import Path

import pytest

from swathsizer.netlist import build_netlists
from swathsizer.spice import subcircuit_ports

REPO = Path(__file__).resolve().parents[1]
SIZES = REPO / "designs/or_neuron/sizes.toml"
MAGICRC = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A/libs.tech/magic/sky130A.magicrc"
CELLS = ("or_branch", "or_refbank")
PORTS = {
    "or_branch": "sum y y_dump co co_dump ref g s_a s_ab bank vcas vcasp clamp_low clamp_high en en_b vdd vss".split(),
    "or_refbank": "iref sense bank r1 r2 r3 r4 t vrn vcasn vcasp en vdd vss".split(),
}


def draw(cell, sizes, out):
    environment = dict(os.environ, CELL=cell, SIZES=str(sizes), OUT=str(out))
    return subprocess.run(
        ["magic", "-dnull", "-noconsole", "-rcfile", str(MAGICRC), str(REPO / "layout/draw.tcl")],
        env=environment, capture_output=True, text=True, timeout=300, cwd=out,
    )


def labels(mag_text):
    """Label text to (layer, port index or None) of a Magic cell."""
    found = {}
    lines = mag_text.splitlines()
    for index, line in enumerate(lines):
        match = re.match(r"^[rf]label (\S+) .* (\S+)$", line)
        if not match:
            continue
        layer, text = match.groups()
        port = None
        if index + 1 < len(lines):
            port_match = re.match(r"^port (\d+) ", lines[index + 1])
            port = int(port_match.group(1)) if port_match else None
        found[text] = (layer, port)
    return found


def extent(mag_text):
    """Width and height in um of the shapes painted in a Magic cell, subcells left out."""
    scale = 1.0
    xs, ys = [], []
    layer = None
    for line in mag_text.splitlines():
        if line.startswith("magscale "):
            numerator, denominator = map(int, line.split()[1:3])
            scale = 0.01 * numerator / denominator
        elif line.startswith("<< "):
            layer = line.split()[1]
        elif line.startswith("rect ") and layer != "checkpaint":
            x1, y1, x2, y2 = map(int, line.split()[1:5])
            xs += [x1, x2]
            ys += [y1, y2]
    return (max(xs) - min(xs)) * scale, (max(ys) - min(ys)) * scale


@pytest.fixture(scope="module")
def drawn(tmp_path_factory):
    out = tmp_path_factory.mktemp("layout")
    for cell in CELLS:
        result = draw(cell, SIZES, out)
        assert result.returncode == 0, result.stderr
    return out


@pytest.mark.parametrize("cell", CELLS)
def test_every_port_is_labelled_on_metal(drawn, cell):
    os.chdir(REPO)
    ports = subcircuit_ports(build_netlists("designs/or_neuron/sizes.toml", [cell])[cell])[cell]
    assert ports == PORTS[cell], f"{cell}: the netlist's ports changed; redraw the cell and update PORTS"
    found = labels((drawn / "mag" / f"{cell}.mag").read_text())
    assert (drawn / "gds" / f"{cell}.gds").stat().st_size > 0
    for position, port in enumerate(ports, start=1):
        assert port in found, f"{cell}: port {port} has no label"
        layer, index = found[port]
        assert re.fullmatch(r"metal[1-5]", layer), f"{cell}: port {port} is labelled on {layer}"
        assert index == position, f"{cell}: port {port} is port {index}, not {position}"
    assert sorted(text for text, (_, index) in found.items() if index is not None) == sorted(ports)


@pytest.mark.parametrize("cell", CELLS)
def test_cell_is_folded_to_three_to_one(drawn, cell):
    width, height = extent((drawn / "mag" / f"{cell}.mag").read_text())
    assert max(width, height) <= 3 * min(width, height), f"{cell} is {width:.1f} by {height:.1f} um"


def test_layout_refuses_another_kit(tmp_path):
    sizes = tmp_path / "sizes.toml"
    sizes.write_text(SIZES.read_text().replace('kit = "sky130"', 'kit = "nokit"'))
    result = draw("or_branch", sizes, tmp_path)
    assert result.returncode != 0
    assert "kit nokit is not sky130" in result.stderr
    assert not (tmp_path / "gds" / "or_branch.gds").exists()


def test_layout_refuses_a_missing_or_garbled_sizes_file(tmp_path):
    result = draw("or_refbank", tmp_path / "missing.toml", tmp_path)
    assert result.returncode != 0 and "missing or unreadable" in result.stderr
    garbled = tmp_path / "garbled.toml"
    garbled.write_text("[or_refbank.unit\nw = four\n")
    result = draw("or_refbank", garbled, tmp_path)
    assert result.returncode != 0 and "cannot read" in result.stderr
    assert not (tmp_path / "gds").exists()
