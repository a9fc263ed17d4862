import os
import re
import subprocess
import tomllib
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
    "or_refbank": "iref bank r1 r2 r3 r4 t vrn vcasp en vdd vss".split(),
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


def scale_of(mag_text):
    match = re.search(r"^magscale (\d+) (\d+)$", mag_text, re.MULTILINE)
    return 0.01 * int(match.group(1)) / int(match.group(2)) if match else 0.01


def rectangles(mag_text, wanted):
    """Rectangles in um of one layer of a Magic cell, subcells left out."""
    scale = scale_of(mag_text)
    found = []
    layer = None
    for line in mag_text.splitlines():
        if line.startswith("<< "):
            layer = line.split()[1]
        elif line.startswith("rect ") and layer == wanted:
            found.append(tuple(int(value) * scale for value in line.split()[1:5]))
    return found


def placements(mag_text, prefix):
    """Origins in um of the subcells whose names start with prefix."""
    scale = scale_of(mag_text)
    found = []
    current = None
    for line in mag_text.splitlines():
        if line.startswith("use "):
            current = line.split()[1]
        elif line.startswith("transform ") and current and current.startswith(prefix):
            values = list(map(int, line.split()[1:7]))
            found.append((values[2] * scale, values[5] * scale))
    return found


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


# Prints the fingers of every matched array's two rows as gate:left:right, without drawing.
ARRAY_ROWS = """
source {layout}/toml.tcl
source {layout}/rows.tcl
source {layout}/{cell}.tcl
proc rows::stack {{cell bands ports order}} {{
    foreach band $bands {{
        foreach matched [dict get $band matched] {{
            foreach row {{lower upper}} {{
                set fingers {{}}
                foreach group [dict get $matched $row] {{
                    set strips [dict get $group strips]
                    foreach gate [dict get $group gates] left [lrange $strips 0 end-1] right [lrange $strips 1 end] {{
                        lappend fingers $gate:$left:$right
                    }}
                }}
                puts "$row $fingers"
            }}
        }}
    }}
}}
{cell}::draw [toml_read {sizes}]
exit 0
"""


def array_rows(cell, out):
    script = out / f"{cell}_rows.tcl"
    script.write_text(ARRAY_ROWS.format(layout=REPO / "layout", cell=cell, sizes=SIZES))
    result = subprocess.run(["magic", "-dnull", "-noconsole", "-rcfile", str(MAGICRC), str(script)],
                            capture_output=True, text=True, timeout=300, cwd=out)
    assert result.returncode == 0, result.stderr
    return [line.split()[1:] for line in result.stdout.splitlines() if line.startswith(("lower ", "upper "))]


def test_bank_units_lie_mirrored_about_the_array_centre(drawn, tmp_path):
    rows = array_rows("or_refbank", tmp_path)
    assert len(rows) == 2, f"{len(rows)} rows of matched arrays"
    lower, upper = rows
    assert len(lower) == len(upper) == 8
    for row in (lower, upper):
        assert row[0] == row[-1] == "vdd:vdd:vdd", f"a row does not end in dummies: {row}"
    # each finger's partner is at the mirrored place, turned end for end
    for finger, partner in zip(lower, reversed(upper)):
        gate, left, right = finger.split(":")
        assert partner == f"{gate}:{right}:{left}", f"{finger} faces {partner}"
    drains = sorted(net for finger in lower for net in finger.split(":")[1:] if net != "vdd")
    assert drains == sorted("di d1 d2 d3 d4 dt".split())
    # the rows' groups lie point-symmetric, so mirrored places are mirrored positions
    unit = tomllib.loads(SIZES.read_text())["or_refbank"]["unit"]
    prefix = f"pfet_w{unit['w']}_l{unit['l']}_".replace(".", "p")
    placed = placements((drawn / "mag" / "or_refbank.mag").read_text(), prefix)
    assert len(placed) == 8, f"{len(placed)} unit groups, not two rows of four"
    centre_x = sum(x for x, _ in placed) / len(placed)
    centre_y = sum(y for _, y in placed) / len(placed)
    for x, y in placed:
        assert any(abs(2 * centre_x - x - other_x) < 0.01 and abs(2 * centre_y - y - other_y) < 0.01
                   for other_x, other_y in placed), f"no unit group mirrors the one at ({x:.2f}, {y:.2f})"


def test_each_follower_has_a_deep_n_well_of_its_own(drawn):
    # the bank's line and cascode gate followers, and the branch's line follower
    for cell, count in (("or_refbank", 2), ("or_branch", 1)):
        wells = rectangles((drawn / "mag" / f"{cell}.mag").read_text(), "dnwell")
        assert len(wells) == count, f"{cell}: {len(wells)} deep n-wells"
        for index, (x1, y1, x2, y2) in enumerate(wells):
            for other in wells[index + 1:]:
                gap = max(other[0] - x2, x1 - other[2], other[1] - y2, y1 - other[3])
                assert gap >= 6.3, f"{cell}: deep n-wells {gap:.2f} um apart"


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
