import re
from typing import NamedTuple

SUFFIXES = {
    "t": 1e12,
    "g": 1e9,
    "meg": 1e6,
    "k": 1e3,
    "m": 1e-3,
    "u": 1e-6,
    "n": 1e-9,
    "p": 1e-12,
    "f": 1e-15,
}

NUMBER = re.compile(r"([+-]?(?:\d+\.?\d*|\.\d+)(?:e[+-]?\d+)?)(meg|[tgkmunpf])?[a-z]*$")

# A dollar sign opens a comment only when it stands alone, since extracted net names may hold one.
# A semicolon opens one anywhere, as in the kit's model files.
INLINE_COMMENT = re.compile(r"(^|\s)\$(\s.*)?$|;.*$")


class Instance(NamedTuple):
    name: str
    model: str
    nodes: tuple[str, ...]
    w: float | None
    l: float | None


def statements(text):
    """Logical lines of a netlist with comments dropped and continuations joined."""
    lines = []
    for raw in text.splitlines():
        line = INLINE_COMMENT.sub("", raw).rstrip()
        stripped = line.lstrip()
        if not stripped or stripped.startswith("*"):
            continue
        if stripped.startswith("+") and lines:
            lines[-1] += " " + stripped[1:].strip()
        else:
            lines.append(stripped)
    return lines


def number(text):
    """A SPICE value such as 1.5, 2e-6 or 1.5u. Letters after the scale suffix are ignored as SPICE does."""
    match = NUMBER.match(text.strip().lower())
    if not match:
        raise ValueError(f"not a number {text!r}")
    mantissa, suffix = match.groups()
    return float(mantissa) * SUFFIXES.get(suffix, 1.0)


def split_instance(line):
    """Name, positional words and parameters of one X or M line."""
    words = line.replace(" = ", "=").split()
    positional = [word for word in words[1:] if "=" not in word]
    parameters = {}
    for word in words[1:]:
        if "=" in word:
            key, value = word.split("=", 1)
            parameters[key.lower()] = value
    return words[0], positional, parameters


def read_instances(text):
    """Device instances of a netlist as (name, model, nodes, W, L), in order of appearance."""
    instances = []
    for line in statements(text):
        if line[0].lower() not in "xm":
            continue
        name, positional, parameters = split_instance(line)
        w = number(parameters["w"]) if "w" in parameters else None
        l = number(parameters["l"]) if "l" in parameters else None
        instances.append(Instance(name, positional[-1], tuple(positional[:-1]), w, l))
    return instances


def multiplied_instances(text):
    """Names of the instances that carry an m= multiplier."""
    names = []
    for line in statements(text):
        if line[0].lower() not in "xm":
            continue
        name, _, parameters = split_instance(line)
        if "m" in parameters:
            names.append(name)
    return names


def subcircuit_ports(text):
    """Port list of each .subckt in a netlist, keyed by subcircuit name."""
    ports = {}
    for line in statements(text):
        words = line.split()
        if words[0].lower() == ".subckt":
            ports[words[1]] = [word for word in words[2:] if "=" not in word]
    return ports
