import math
import os
import re
import shutil
from pathlib import Path
from typing import NamedTuple

from swathsizer.kit import PDK, pdk_root, write_files
from swathsizer.spice import INLINE_COMMENT, split_instance

HEADER = "xschem version=3.4.7 file_version=1.2"

KIT_SYMBOLS = {
    "sky130_fd_pr__nfet_01v8": "sky130_fd_pr/nfet_01v8.sym",
    "sky130_fd_pr__pfet_01v8": "sky130_fd_pr/pfet_01v8.sym",
}
KIT_RESISTORS = {
    f"sky130_fd_pr__res_generic_{layer}": f"sky130_fd_pr/res_generic_{layer}.sym" for layer in ("m1", "m2", "m3", "m4", "m5")
}
KIT_PARAMETERS = {"w": "W", "l": "L"}
# Poly resistors of a fixed width, three terminals (both ends and the body) with a length
KIT_POLY_RESISTORS = {"sky130_fd_pr__res_xhigh_po_0p35": "sky130_fd_pr/res_xhigh_po_0p35.sym"}
# The kit symbol's format adds m=, which the templates leave out
POLY_RESISTOR_FORMAT = "@spiceprefix@name @pinlist sky130_fd_pr__@model L=@L mult=@mult"

# Element letter, symbol and the number of nodes before the value
SOURCES = {
    "v": ("devices/vsource.sym", 2),
    "i": ("devices/isource.sym", 2),
    "c": ("devices/capa.sym", 2),
    "r": ("devices/res.sym", 2),
    "e": ("devices/vcvs.sym", 4),
    "g": ("devices/vccs.sym", 4),
    "b": ("devices/bsource.sym", 2),
}
LABEL = "devices/lab_pin.sym"
INPUT_PORT = "devices/ipin.sym"
INOUT_PORT = "devices/iopin.sym"
COMMANDS = "devices/code_shown.sym"

# xschem reads brackets as buses, and braces, quotes and spaces as attribute syntax.
PLAIN = re.compile(r"[A-Za-z0-9_.+-]+$")
FINGER = re.compile(r"(.+)_\d+$")
BEHAVIOURAL = re.compile(r"([VI])\s*=\s*(\S.*)$", re.I)
KEYWORD_FORM = re.compile(r"(value|vol|cur|poly|table|laplace|freq)\b", re.I)

# LAYOUT IN XSCHEM UNITS
GRID = 10
PORT_PITCH = 40
PORT_COLUMN = 360
ROW_GAP = 60
COLUMN_GAP = 80
# Width of a label character, and where a label's text starts from its pin
CHARACTER = 10
LABEL_OFFSET = 10
SYMBOL_TEXT = 80
BAND_GAP = 200
TITLE_GAP = 300
PIN_PITCH = 20
PIN_LENGTH = 20
BODY_HALF_WIDTH = 100


class SchematicError(Exception):
    pass


class Pin(NamedTuple):
    name: str
    x: float
    y: float
    direction: str


class Symbol(NamedTuple):
    reference: str
    pins: tuple[Pin, ...]
    box: tuple[float, float, float, float]


class Element(NamedTuple):
    instance: str
    symbol: str
    nodes: tuple[str, ...]
    attributes: dict
    group: str


class Section(NamedTuple):
    title: str
    elements: list


class Subcircuit(NamedTuple):
    name: str
    ports: tuple[str, ...]
    sections: list


class Netlist(NamedTuple):
    source: str
    title: str
    notes: list
    subcircuits: list
    sections: list
    commands: list


# ESCAPES

def braced(text):
    """Text as it stands inside a braced record of an xschem file."""
    return text.replace("\\", "\\\\").replace("{", "\\{").replace("}", "\\}")


def attribute(key, value):
    value = str(value)
    if PLAIN.match(value):
        return f"{key}={value}"
    quoted = value.replace("\\", "\\\\").replace('"', '\\"')
    return f'{key}="{braced(quoted)}"'


def properties(attributes):
    return " ".join(attribute(key, value) for key, value in attributes.items())


def check_substitution(attributes, where):
    # xschem replaces @KEY in an instance's values by the instance's own attribute KEY.
    for key, value in attributes.items():
        for other in attributes:
            if re.search(rf"@{re.escape(other)}(?![A-Za-z0-9_])", str(value)):
                raise SchematicError(f"{where}: {key} holds @{other}, which xschem would replace by the attribute {other}")


def snapped(value):
    """The grid line at or past a value, so that pins and labels meet on the grid."""
    return GRID * math.ceil(value / GRID)


def coordinate(value):
    text = f"{value:.4f}".rstrip("0").rstrip(".")
    return "0" if text == "-0" else text


# SYMBOLS

def kit_library():
    path = pdk_root() / PDK / "libs.tech/xschem"
    if not path.is_dir():
        raise SchematicError(f"no {PDK} xschem library at {path} (is PDK_ROOT right?)")
    return path


def xschem_library():
    """xschem's own library, which holds devices/."""
    share = os.environ.get("XSCHEM_SHAREDIR")
    if not share:
        program = shutil.which("xschem")
        if not program:
            raise SchematicError("xschem is not on PATH, and its devices library is needed (or set XSCHEM_SHAREDIR)")
        share = Path(program).resolve().parent.parent / "share/xschem"
    path = Path(share) / "xschem_library"
    if not (path / "devices").is_dir():
        raise SchematicError(f"no xschem devices library at {path / 'devices'} (set XSCHEM_SHAREDIR)")
    return path


def parse_symbol(text, reference, where):
    """Pins in netlist order, which is the order of the B 5 boxes, and the drawn extent of a symbol."""
    pins, xs, ys = [], [], []
    for line in text.splitlines():
        words = line.split()
        if len(words) < 6 or words[0] not in ("L", "B"):
            continue
        try:
            x1, y1, x2, y2 = map(float, words[2:6])
        except ValueError:
            raise SchematicError(f"{where}: cannot read the coordinates of {line!r}") from None
        xs += [x1, x2]
        ys += [y1, y2]
        if words[0] == "B" and words[1] == "5":
            found = dict(re.findall(r"(\w+)=(\S+?)[\s}]", line[line.find("{"):]))
            if "name" not in found:
                raise SchematicError(f"{where}: pin without a name in {line!r}")
            pins.append(Pin(found["name"], (x1 + x2) / 2, (y1 + y2) / 2, found.get("dir", "inout")))
    if not pins:
        raise SchematicError(f"{where}: symbol {reference} has no pins")
    return Symbol(reference, tuple(pins), (min(xs), min(ys), max(xs), max(ys)))


class Library:
    """Symbols by reference: the kit's, xschem's devices, and cell symbols generated here or in folders."""

    def __init__(self, folders=()):
        self.folders = [Path(folder) for folder in folders]
        self.generated = {}
        self.cache = {}

    def add(self, name, text):
        self.generated[f"{name}.sym"] = text

    def cell(self, name):
        """The reference of a cell's symbol, or None where there is none."""
        reference = f"{name}.sym"
        if reference in self.generated or any((folder / reference).is_file() for folder in self.folders):
            return reference
        return None

    def symbol(self, reference):
        if reference not in self.cache:
            if reference in self.generated:
                text, where = self.generated[reference], f"generated {reference}"
            else:
                path = self.path(reference)
                try:
                    text, where = path.read_text(), str(path)
                except OSError as error:
                    raise SchematicError(f"cannot read symbol {path}, {error.strerror}") from None
            self.cache[reference] = parse_symbol(text, reference, where)
        return self.cache[reference]

    def lvs_format(self, reference):
        """The kit symbol's LVS line, which gives W, L, nf and m alone.

        Its ordinary format adds junction areas and resistances that the templates and decks leave
        to the model's defaults, so each kit instance takes the LVS line as its format and netlists
        the same for simulation and for LVS."""
        path = self.path(reference)
        match = re.search(r'^lvs_format="([^"]*)"', path.read_text(), re.M)
        if not match:
            raise SchematicError(f"kit symbol {path} has no lvs_format")
        return match.group(1)

    def path(self, reference):
        if reference.startswith("sky130_fd_pr/"):
            path = kit_library() / reference
        elif reference.startswith("devices/"):
            path = xschem_library() / reference
        else:
            found = [folder / reference for folder in self.folders if (folder / reference).is_file()]
            if not found:
                raise SchematicError(f"no symbol {reference}")
            path = found[0]
        if not path.is_file():
            raise SchematicError(f"symbol {reference} does not exist at {path}")
        return path


# READING

def logical_lines(text):
    """(line number, kind, joined text, raw lines) for each statement, with continuations joined.

    Kinds are title, comment, blank, element, dot and control, the last a whole .control block."""
    raw = text.splitlines()
    if not raw:
        return []
    records = [(1, "title", raw[0].strip(), [raw[0]])]
    index = 1
    while index < len(raw):
        line = raw[index]
        stripped = line.strip()
        number = index + 1
        if stripped.lower().startswith(".control"):
            block = [line]
            while not block[-1].strip().lower().startswith(".endc"):
                index += 1
                if index == len(raw):
                    raise SchematicError(f"line {number}: .control has no .endc")
                block.append(raw[index])
            records.append((number, "control", stripped, block))
        elif not stripped:
            records.append((number, "blank", "", [line]))
        elif stripped.startswith("*"):
            records.append((number, "comment", stripped[1:].strip(), [line]))
        elif stripped.startswith("+"):
            previous = records[-1] if records else None
            if previous is None or previous[1] not in ("element", "dot"):
                raise SchematicError(f"line {number}: continuation {stripped!r} follows no statement")
            joined = previous[2] + " " + INLINE_COMMENT.sub("", stripped[1:]).strip()
            records[-1] = (previous[0], previous[1], joined, previous[3] + [line])
        else:
            kind = "dot" if stripped.startswith(".") else "element"
            records.append((number, kind, INLINE_COMMENT.sub("", stripped).strip(), [line]))
        index += 1
    return records


def check_net(net, where):
    if not PLAIN.match(net):
        raise SchematicError(f"{where}: net {net!r} has characters that xschem reads as syntax")
    return net


def group_of(name):
    match = FINGER.match(name)
    return match.group(1) if match else name


def kit_element(name, nodes, model, parameters, library, where):
    if not name[0] in "xX" or len(name) < 2:
        raise SchematicError(f"{where}: kit device {name} must be an X instance")
    if len(nodes) != 4:
        raise SchematicError(f"{where}: {model} takes 4 nodes (d g s b), not {len(nodes)}")
    unknown = sorted(set(parameters) - set(KIT_PARAMETERS))
    if unknown:
        raise SchematicError(f"{where}: {name} has parameter {unknown[0]}, and only W and L are carried")
    missing = [KIT_PARAMETERS[key] for key in KIT_PARAMETERS if key not in parameters]
    if missing:
        raise SchematicError(f"{where}: {name} has no {missing[0]}")
    # The symbol prefixes X, so the instance drops the netlist's leading X.
    instance = name[1:]
    attributes = {
        "name": instance,
        "W": parameters["w"],
        "L": parameters["l"],
        "nf": 1,
        "mult": 1,
        "model": model.removeprefix("sky130_fd_pr__"),
        "spiceprefix": "X",
        "format": library.lvs_format(KIT_SYMBOLS[model]),
    }
    return Element(instance, KIT_SYMBOLS[model], nodes, attributes, group_of(instance))


def kit_resistor(name, words, where):
    model = words[3]
    parameters = {}
    for word in words[4:]:
        key, equals, value = word.partition("=")
        if not equals or key.lower() not in KIT_PARAMETERS:
            raise SchematicError(f"{where}: {name} has {word!r}, and a kit resistor carries W and L alone")
        parameters[key.lower()] = value
    missing = [KIT_PARAMETERS[key] for key in KIT_PARAMETERS if key not in parameters]
    if missing:
        raise SchematicError(f"{where}: {name} has no {missing[0]}")
    attributes = {"name": name, "W": parameters["w"], "L": parameters["l"], "model": model.removeprefix("sky130_fd_pr__"), "mult": 1}
    return Element(name, KIT_RESISTORS[model], tuple(words[1:3]), attributes, group_of(name))


def kit_poly_resistor(name, nodes, model, parameters, where):
    if len(name) < 2:
        raise SchematicError(f"{where}: kit resistor {name} must be an X instance")
    if len(nodes) != 3:
        raise SchematicError(f"{where}: {model} takes 3 nodes (both ends and the body), not {len(nodes)}")
    unknown = sorted(set(parameters) - {"l", "mult"})
    if unknown:
        raise SchematicError(f"{where}: {name} has parameter {unknown[0]}, and only L and mult are carried")
    if "l" not in parameters:
        raise SchematicError(f"{where}: {name} has no L")
    if parameters.get("mult", "1") != "1":
        raise SchematicError(f"{where}: {name} has mult={parameters['mult']}, where every resistor must be its own instance")
    instance = name[1:]
    attributes = {"name": instance, "L": parameters["l"], "mult": 1, "model": model.removeprefix("sky130_fd_pr__"),
                  "spiceprefix": "X", "format": POLY_RESISTOR_FORMAT}
    return Element(instance, KIT_POLY_RESISTORS[model], nodes, attributes, group_of(instance))


def cell_element(name, nodes, model, parameters, library, where):
    reference = library.cell(model)
    if reference is None:
        raise SchematicError(f"{where}: {name} instantiates {model}, which is neither a kit device nor a subcircuit given or found as {model}.sym")
    if parameters:
        raise SchematicError(f"{where}: {name} passes parameters to {model}, which its symbol does not carry")
    pins = library.symbol(reference).pins
    if len(nodes) != len(pins):
        raise SchematicError(f"{where}: {name} gives {len(nodes)} nodes to {model}, whose symbol has {len(pins)} pins")
    return Element(name, reference, nodes, {"name": name}, group_of(name))


def source_element(name, words, where):
    letter = name[0].lower()
    reference, count = SOURCES[letter]
    nodes, rest = words[1:1 + count], " ".join(words[1 + count:])
    if letter in "eg" and any("=" in word or "(" in word or KEYWORD_FORM.match(word) for word in words[1:5]):
        raise SchematicError(f"{where}: {name} is a behavioural {letter.upper()} source, which has no devices symbol (use a B source)")
    if len(nodes) < count or not rest:
        raise SchematicError(f"{where}: {name} needs {count} nodes and a value")
    if any("=" in node or "(" in node for node in nodes):
        raise SchematicError(f"{where}: cannot read the nodes of {name}")
    attributes = {"name": name}
    if letter == "b":
        match = BEHAVIOURAL.match(rest)
        if not match:
            raise SchematicError(f"{where}: {name} is not a B source of the form V=expression or I=expression")
        attributes.update(VAR=match.group(1).upper(), FUNC=match.group(2), m=1)
    elif letter in "cr":
        if re.search(r"(^|\s)m\s*=", rest, re.I):
            raise SchematicError(f"{where}: {name} has m=, which the symbol writes itself")
        attributes.update(value=rest, m=1)
    else:
        attributes.update(value=rest)
    if letter == "v":
        attributes["savecurrent"] = "false"
    check_substitution(attributes, where)
    return Element(name, reference, tuple(nodes), attributes, group_of(name))


def element(line, library, where):
    words = line.replace(" = ", "=").split()
    name = words[0]
    letter = name[0].lower()
    if letter == "x":
        _, positional, parameters = split_instance(line)
        if len(positional) < 2:
            raise SchematicError(f"{where}: cannot read instance line {line!r}")
        nodes, model = tuple(positional[:-1]), positional[-1]
        for node in nodes:
            check_net(node, where)
        if model in KIT_SYMBOLS:
            return kit_element(name, nodes, model, parameters, library, where)
        if model in KIT_POLY_RESISTORS:
            return kit_poly_resistor(name, nodes, model, parameters, where)
        return cell_element(name, nodes, model, parameters, library, where)
    if letter == "r" and len(words) > 3 and words[3] in KIT_RESISTORS:
        made = kit_resistor(name, words, where)
    elif letter in SOURCES:
        made = source_element(name, line.split(), where)
    else:
        raise SchematicError(f"{where}: cannot read element line {line!r} (elements are X, V, I, C, R, E, G and B)")
    for node in made.nodes:
        check_net(node, where)
    return made


def read_records(path):
    """The statements of a netlist file, or a one-line reason naming the file."""
    path = Path(path)
    try:
        text = path.read_text()
    except FileNotFoundError:
        raise SchematicError(f"{path}: netlist does not exist") from None
    except IsADirectoryError:
        raise SchematicError(f"{path}: netlist is a directory") from None
    except UnicodeDecodeError:
        raise SchematicError(f"{path}: netlist is not UTF-8 text") from None
    except OSError as error:
        raise SchematicError(f"{path}: cannot read netlist, {error.strerror}") from None
    try:
        records = logical_lines(text)
    except SchematicError as error:
        raise SchematicError(f"{path}: {error}") from None
    if not records or not records[0][2]:
        raise SchematicError(f"{path}: netlist is empty or has no title line")
    return records


def subcircuit_headers(records):
    return [(number, line.split()) for number, kind, line, _ in records if kind == "dot" and line.split()[0].lower() == ".subckt"]


def define_symbols(records, source, library):
    """Adds the symbol of each subcircuit of a netlist to the library."""
    for number, words in subcircuit_headers(records):
        if len(words) < 2:
            raise SchematicError(f"line {number}: .subckt without a name")
        ports = [word for word in words[2:] if "=" not in word]
        if len(ports) != len(words) - 2:
            raise SchematicError(f"line {number}: .subckt {words[1]} has parameters, which its symbol does not carry")
        for port in ports:
            check_net(port, f"line {number}")
        if len(set(ports)) != len(ports):
            raise SchematicError(f"line {number}: .subckt {words[1]} names a port twice")
        if f"{words[1]}.sym" in library.generated:
            raise SchematicError(f"line {number}: .subckt {words[1]} is defined twice among the netlists")
        library.add(words[1], symbol_text(words[1], ports, ports_by_side(words[1], ports, records), source))


def parse_netlist(records, source, library):
    title = records[0][2].lstrip("*").strip()
    if subcircuit_headers(records):
        return Netlist(source, title, [], read_subcircuits(records, library), [], [])
    sections, commands = read_bench(records, library)
    return Netlist(source, title, bench_notes(records), [], sections, commands)


def ports_by_side(name, ports, records):
    """Ports that drive only gates inside the subcircuit go on the left as inputs."""
    inside, gates, others = False, set(), set()
    for _, kind, line, _ in records:
        words = line.split()
        if kind == "dot" and words[0].lower() == ".subckt":
            inside = words[1] == name
        elif kind == "dot" and words[0].lower() == ".ends":
            inside = False
        elif inside and kind == "element" and words[0][0] in "xX":
            _, positional, _ = split_instance(line)
            nodes, model = positional[:-1], positional[-1]
            if model in KIT_SYMBOLS and len(nodes) == 4:
                gates.add(nodes[1])
                others.update((nodes[0], nodes[2], nodes[3]))
            else:
                others.update(nodes)
        elif inside and kind == "element":
            others.update(line.split()[1:3])
    return {port: "in" if port in gates and port not in others else "inout" for port in ports}


def new_section(sections, notes):
    title = "\n".join(notes)
    if sections and not sections[-1].elements:
        sections[-1] = Section(title or sections[-1].title, [])
    else:
        sections.append(Section(title, []))


def read_subcircuits(records, library):
    subcircuits, current, sections, notes, names = [], None, [], [], set()
    for number, kind, line, _ in records[1:]:
        where = f"line {number}"
        words = line.split()
        if kind == "blank":
            continue
        if kind == "comment":
            notes.append(line)
            continue
        if kind == "element":
            if current is None:
                raise SchematicError(f"{where}: element {words[0]} stands outside any .subckt")
            if notes:
                new_section(sections, notes)
                notes = []
            made = element(line, library, where)
            if made.instance in names:
                raise SchematicError(f"{where}: instance {made.instance} appears twice")
            names.add(made.instance)
            sections[-1].elements.append(made)
            continue
        keyword = words[0].lower()
        notes = []
        if keyword == ".subckt":
            if current is not None:
                raise SchematicError(f"{where}: .subckt {words[1]} opens inside .subckt {current[0]}")
            current, sections, names = (words[1], tuple(words[2:])), [Section("", [])], set()
        elif keyword == ".ends":
            if current is None:
                raise SchematicError(f"{where}: .ends without .subckt")
            sections = [section for section in sections if section.elements]
            if not sections:
                raise SchematicError(f"{where}: .subckt {current[0]} has no devices")
            subcircuits.append(Subcircuit(current[0], current[1], sections))
            current = None
        elif keyword in (".include", ".end"):
            # The cells an .include brings are drawn by their own symbols.
            if current is not None:
                raise SchematicError(f"{where}: {words[0]} inside .subckt {current[0]}")
        else:
            raise SchematicError(f"{where}: {words[0]} in a subcircuit netlist, which holds .subckt blocks alone")
    if current is not None:
        raise SchematicError(f".subckt {current[0]} has no .ends")
    return subcircuits


def read_bench(records, library):
    sections, commands, notes, names = [Section("", [])], [], [], set()
    ended = False
    # The comments just under the title describe the bench and join the title.
    index = 1
    while index < len(records) and records[index][1] in ("comment", "blank"):
        index += 1
    for number, kind, line, raw in records[index:]:
        where = f"line {number}"
        if ended:
            if kind not in ("blank", "comment"):
                raise SchematicError(f"{where}: {line!r} follows .end")
            continue
        if kind == "blank":
            if notes:
                notes.append("")
            continue
        if kind == "comment":
            notes.append(line)
            continue
        if kind == "element":
            if notes:
                new_section(sections, [note for note in notes if note])
                notes = []
            made = element(line, library, where)
            if made.instance.lower() in names:
                raise SchematicError(f"{where}: instance {made.instance} appears twice")
            names.add(made.instance.lower())
            sections[-1].elements.append(made)
            continue
        if kind == "dot" and line.split()[0].lower() == ".end":
            ended = True
            continue
        if kind == "dot" and line.split()[0].lower() in (".subckt", ".ends"):
            raise SchematicError(f"{where}: {line.split()[0]} in a bench, whose cells come from their symbols")
        # Comments above a dot line travel with it.
        comments = [f"* {note}" if note else "" for note in notes]
        while comments and not comments[0]:
            comments.pop(0)
        commands += comments + raw
        notes = []
    sections = [section for section in sections if section.elements]
    if not sections:
        raise SchematicError("bench has no elements")
    return sections, commands


def bench_notes(records):
    """The comment lines under a deck's title, which describe the bench."""
    notes = []
    for _, kind, line, _ in records[1:]:
        if kind == "comment":
            notes.append(line)
        elif kind != "blank":
            break
    return notes


# SYMBOL VIEW

def symbol_text(name, ports, sides, source):
    left = [port for port in ports if sides[port] == "in"]
    right = [port for port in ports if sides[port] != "in"]
    rows = max(len(left), len(right))
    # two rows of headroom inside the body for the cell and instance names
    top = -GRID * math.ceil(PIN_PITCH * (rows + 3) / 2 / GRID)
    first = top + 3 * PIN_PITCH
    bottom = first + PIN_PITCH * rows
    body = [(-BODY_HALF_WIDTH, top), (BODY_HALF_WIDTH, top), (BODY_HALF_WIDTH, bottom), (-BODY_HALF_WIDTH, bottom)]
    lines = [
        f"v {{{HEADER}",
        f"* generated by swathsizer schematic from {braced(source)}; do not edit",
        "}",
        "G {}",
        "K {type=subcircuit",
        'format="@name @pinlist @symname"',
        "template=\"name=X1\"",
        "}",
        "V {}",
        "S {}",
        "E {}",
    ]
    for (x1, y1), (x2, y2) in zip(body, body[1:] + body[:1]):
        lines.append(f"L 4 {x1} {y1} {x2} {y2} {{}}")
    places = {}
    for row, port in enumerate(left):
        places[port] = (-BODY_HALF_WIDTH - PIN_LENGTH, first + PIN_PITCH * row, -1)
    for row, port in enumerate(right):
        places[port] = (BODY_HALF_WIDTH + PIN_LENGTH, first + PIN_PITCH * row, 1)
    # Pins in port order, which is the order xschem netlists an instance's nodes in
    for port in ports:
        x, y, side = places[port]
        lines.append(f"L 4 {x} {y} {x - side * PIN_LENGTH} {y} {{}}")
        lines.append(f"B 5 {x - 2.5} {y - 2.5} {x + 2.5} {y + 2.5} {{name={port} dir={sides[port]}}}")
    for port in ports:
        x, y, side = places[port]
        inner = x - side * (PIN_LENGTH + 5)
        flip = 1 if side == 1 else 0
        lines.append(f"T {{{port}}} {inner} {y - 6} 0 {flip} 0.2 0.2 {{}}")
    lines.append(f"T {{@symname}} 0 {top + 5} 0 0 0.3 0.3 {{hcenter=true}}")
    lines.append(f"T {{@name}} 0 {top + 30} 0 0 0.2 0.2 {{hcenter=true}}")
    return "\n".join(lines) + "\n"


# SCHEMATIC VIEW

class Sheet:
    """Records of a schematic with instance names kept unique."""

    def __init__(self, source, reserved):
        self.source = source
        self.lines = [f"v {{{HEADER}", f"* generated by swathsizer schematic from {braced(source)}; do not edit", "}",
                      "G {}", "K {}", "V {}", "S {}", "E {}"]
        self.reserved = {name.lower() for name in reserved}
        self.count = 0

    def helper(self, stem):
        self.count += 1
        name = f"{stem}_{self.count}"
        if name.lower() in self.reserved:
            raise SchematicError(f"{self.source}: instance name {name} is taken, and the schematic needs it for a label")
        return name

    def text(self, text, x, y, size):
        self.lines.append(f"T {{{braced(text)}}} {coordinate(x)} {coordinate(y)} 0 0 {size} {size} {{}}")

    def instance(self, reference, x, y, attributes, flip=0):
        self.lines.append(f"C {{{reference}}} {coordinate(x)} {coordinate(y)} 0 {flip} {{{properties(attributes)}}}")

    def label(self, net, x, y, flip):
        self.instance(LABEL, x, y, {"name": self.helper("label"), "sig_type": "std_logic", "lab": net}, flip)


def on_left(pin, symbol):
    return pin.x < (symbol.box[0] + symbol.box[2]) / 2


def label_reach(members, symbols, left):
    """How far the labels of a column reach out from its symbols, on one side."""
    longest = max((len(net) for made, symbol in zip(members, symbols)
                   for pin, net in zip(symbol.pins, made.nodes) if on_left(pin, symbol) == left), default=0)
    return LABEL_OFFSET + CHARACTER * longest


def place_sections(sheet, sections, library, left, top):
    """Draws each section as a band of columns, one column per group, and returns the bottom edge."""
    y = top
    for section in sections:
        groups = {}
        for made in section.elements:
            groups.setdefault(made.group, []).append(made)
        if section.title:
            sheet.text(section.title, left, y, 0.5)
            y = snapped(y + 40 + 25 * section.title.count("\n"))
        x, bottom = left, y
        for group, members in groups.items():
            symbols = [library.symbol(made.symbol) for made in members]
            x_low = min(symbol.box[0] for symbol in symbols)
            x_high = max(symbol.box[2] for symbol in symbols)
            sheet.text(group, x, y + 20, 0.3)
            row = y + 60
            origin = snapped(x + label_reach(members, symbols, True) - x_low)
            for made, symbol in zip(members, symbols):
                y_origin = snapped(row - symbol.box[1])
                sheet.instance(made.symbol, origin, y_origin, made.attributes)
                for pin, net in zip(symbol.pins, made.nodes):
                    # A label on the left of a symbol reads leftwards and one on the right rightwards.
                    sheet.label(net, origin + pin.x, y_origin + pin.y, 0 if on_left(pin, symbol) else 1)
                row = y_origin + symbol.box[3] + ROW_GAP
            bottom = max(bottom, row)
            # The kit symbols print their model and size up to about 80 units right of their pins.
            reach = max(label_reach(members, symbols, False), SYMBOL_TEXT)
            x = snapped(max(origin + x_high + reach, x + CHARACTER * len(group)) + COLUMN_GAP)
        y = snapped(bottom + BAND_GAP)
    return y


def reserved_names(sections):
    return [made.instance for section in sections for made in section.elements]


def subcircuit_schematic(subcircuit, title, library, source):
    sheet = Sheet(source, reserved_names(subcircuit.sections))
    sheet.text(title, 0, -TITLE_GAP, 0.5)
    symbol = library.symbol(f"{subcircuit.name}.sym")
    directions = {pin.name: pin.direction for pin in symbol.pins}
    # Ports in .subckt order, so that a netlist without the symbol keeps that order too
    for row, port in enumerate(subcircuit.ports):
        reference = INPUT_PORT if directions[port] == "in" else INOUT_PORT
        sheet.instance(reference, 0, row * PORT_PITCH, {"name": sheet.helper("port"), "lab": port})
    place_sections(sheet, subcircuit.sections, library, PORT_COLUMN, 0)
    return "\n".join(sheet.lines) + "\n"


def bench_schematic(netlist, library):
    sheet = Sheet(netlist.source, reserved_names(netlist.sections) + ["commands"])
    sheet.text("\n".join([netlist.title] + netlist.notes), 0, -TITLE_GAP - 25 * len(netlist.notes), 0.5)
    bottom = place_sections(sheet, netlist.sections, library, 0, 0)
    if netlist.commands:
        value = "\n".join(netlist.commands)
        attributes = {"name": "commands", "only_toplevel": "false", "value": value}
        check_substitution(attributes, f"{netlist.source}: dot lines")
        sheet.instance(COMMANDS, 0, bottom, attributes)
    return "\n".join(sheet.lines) + "\n"


# VIEWS

def build_views(paths, symbol_folders=()):
    """Text of each view, keyed by file name: NAME.sch and NAME.sym for each subcircuit, NAME.sch for each bench."""
    library = Library(symbol_folders)
    files = [(Path(path), read_records(path)) for path in paths]
    # Every symbol first, so that a netlist may instantiate a cell of a later one
    for path, records in files:
        try:
            define_symbols(records, path.as_posix(), library)
        except SchematicError as error:
            raise SchematicError(f"{path}: {error}") from None
    netlists = []
    for path, records in files:
        try:
            netlists.append((path, parse_netlist(records, path.as_posix(), library)))
        except SchematicError as error:
            raise SchematicError(f"{path}: {error}") from None
    views = {}
    for path, netlist in netlists:
        if netlist.subcircuits:
            for subcircuit in netlist.subcircuits:
                views[f"{subcircuit.name}.sch"] = subcircuit_schematic(subcircuit, netlist.title, library, netlist.source)
                views[f"{subcircuit.name}.sym"] = library.generated[f"{subcircuit.name}.sym"]
        else:
            views[f"{path.stem}.sch"] = bench_schematic(netlist, library)
    return views


def write_views(views, out):
    """Writes every view or none, and returns the written paths."""
    return write_files(views, out, SchematicError)
