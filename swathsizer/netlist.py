import math
import os
from pathlib import Path

import jinja2
from jinja2 import meta, nodes

from swathsizer.kit import DEVICES, KIT, read_toml, write_files
from swathsizer.spice import multiplied_instances

GROUP_KEYS = ("device", "w", "l", "fingers", "series")
COUNTS = ("fingers", "series")

# LIMITS IN UM
MINIMUM_W = 0.42
MINIMUM_L = 0.15
# The kit's models end at L = 20.2 um and the project caps every device at 20 um.
MAXIMUM_L = 20.0

# The branch copies and their PMOS references must keep the same fraction to 0.5 %.
RATIO_TOLERANCE = 0.005
# A chain of series references loses 3 to 4 % to the sources of its upper segments, which sit below
# vdd, and the sizing tool widens it by what the tables give.
STACK_WIDENING = 0.06

TEMPLATE_SUFFIX = ".spice.j2"
CANDIDATES = ("plain", "regulated", "follower")
# Resistors that a template may draw, with the width the kit fixes for each
RESISTORS = {"res_xhigh_po_0p35": 0.35}

ENVIRONMENT = jinja2.Environment(
    loader=jinja2.PackageLoader("swathsizer", "templates"),
    undefined=jinja2.StrictUndefined,
    keep_trailing_newline=True,
    autoescape=False,
)


class NetlistError(Exception):
    pass


# TEMPLATES

def cell_templates():
    """Template name of each cell that has one, keyed by cell name."""
    return {
        name.removesuffix(TEMPLATE_SUFFIX): name
        for name in ENVIRONMENT.list_templates()
        if name.endswith(TEMPLATE_SUFFIX)
    }


def template_groups(template_name):
    """Groups a template reads, each mapped to the counts (fingers, series) it reads of the group."""
    source, _, _ = ENVIRONMENT.loader.get_source(ENVIRONMENT, template_name)
    tree = ENVIRONMENT.parse(source)
    groups = meta.find_undeclared_variables(tree) - {"source"}
    counted = {group: set() for group in groups}
    for node in tree.find_all(nodes.Getattr):
        if node.attr in COUNTS and isinstance(node.node, nodes.Name) and node.node.name in counted:
            counted[node.node.name].add(node.attr)
    return {group: counted[group] for group in sorted(groups)}


# READING

def read_sizes(path):
    return read_toml(path, "sizes file", NetlistError)


# CHECKS

def is_number(value):
    return isinstance(value, (int, float)) and not isinstance(value, bool) and math.isfinite(value)


def check_group(cell, group, table, counted):
    where = f"{cell}.{group}"
    if not isinstance(table, dict):
        raise NetlistError(f"{where} must be a table")
    unknown = sorted(set(table) - set(GROUP_KEYS))
    if unknown:
        raise NetlistError(f"{where} has unknown key {unknown[0]} (keys are {', '.join(GROUP_KEYS)})")
    required = ("device", "w", "l", *sorted(counted))
    for key in required:
        if key not in table:
            raise NetlistError(f"{where} has no {key}")

    device = table["device"]
    if device not in DEVICES and device not in RESISTORS:
        raise NetlistError(f"{where}.device is {device!r} but must be one of {', '.join((*DEVICES, *RESISTORS))}")
    if device in RESISTORS and table["w"] != RESISTORS[device]:
        raise NetlistError(f"{where}.w is {table['w']!r} but {device} is {RESISTORS[device]:g} um wide")
    for key in ("w", "l"):
        if not is_number(table[key]) or table[key] <= 0:
            raise NetlistError(f"{where}.{key} is {table[key]!r} but must be a positive number in um")
    counts = {}
    for key in COUNTS:
        count = table.get(key, 1)
        if not isinstance(count, int) or isinstance(count, bool) or count < 1:
            raise NetlistError(f"{where}.{key} is {count!r} but must be a positive integer")
        if key not in counted and count != 1:
            raise NetlistError(f"{where}.{key} is {count} but the {cell} template does not read it")
        counts[key] = count

    w, l = table["w"], table["l"]
    if l > MAXIMUM_L:
        raise NetlistError(f"{where}.l is {l} um, above the {MAXIMUM_L:g} um limit")
    if l < MINIMUM_L:
        raise NetlistError(f"{where}.l is {l} um, below the kit minimum of {MINIMUM_L:g} um")
    if w < MINIMUM_W and device not in RESISTORS:
        raise NetlistError(f"{where}.w is {w} um, below the kit minimum of {MINIMUM_W:g} um")
    return {"device": device, "w": w, "l": l, **counts}


def check_cell(cell, table, groups):
    if not isinstance(table, dict):
        raise NetlistError(f"{cell} must be a table of groups")
    unknown = sorted(set(table) - set(groups))
    if unknown:
        raise NetlistError(f"{cell}.{unknown[0]} is not a group of the {cell} template")
    checked = {}
    for group, counted in groups.items():
        if group not in table:
            raise NetlistError(f"{cell} has no group {group}")
        checked[group] = check_group(cell, group, table[group], counted)
    return checked


def nominal_share(group, mirror):
    """A copy's share of the input device by its fingers and segments, before any widening."""
    return group["fingers"] * mirror["series"] / (mirror["fingers"] * group["series"])


def check_or_branch(branch, refbank):
    """The copies against the input device and their cascodes against its cascode, each at one density,
    and the references against a bank unit."""
    if refbank is None:
        raise NetlistError("or_branch.references is sized against or_refbank.unit, and there is no or_refbank table")
    mirror, cascode = branch["mirror"], branch["cascode_n"]
    for copy_name, cascode_name in (("comparator_copy", "comparator_cascode"), ("or_sum_copy", "or_sum_cascode")):
        group = branch[copy_name]
        # a part copy is the input device's segment in more of them, widened by what the stack loses
        if not math.isclose(group["l"], mirror["l"], rel_tol=1e-9) or group["series"] % mirror["series"]:
            raise NetlistError(f"or_branch.{copy_name} is {group['series']} segments of {group['l']} um, which must be "
                               f"the input device's {mirror['l']} um segment, in a multiple of its {mirror['series']}")
        if not 1.0 <= group["w"] / mirror["w"] <= 1 + STACK_WIDENING:
            raise NetlistError(f"or_branch.{copy_name}.w is {group['w']} um, which must be the input device's "
                               f"{mirror['w']} um, or at most {100 * STACK_WIDENING:g} % wider for a longer stack")
        share = nominal_share(group, mirror)
        group = branch[cascode_name]
        if not math.isclose(group["l"], cascode["l"], rel_tol=1e-9):
            raise NetlistError(f"or_branch.{cascode_name}.l is {group['l']} um but must equal or_branch.cascode_n.l, {cascode['l']} um")
        cascode_share = group["w"] / cascode["w"]
        if abs(cascode_share / share - 1) > RATIO_TOLERANCE:
            raise NetlistError(
                f"or_branch.{cascode_name} is {cascode_share:.4g} of the input cascode but or_branch.{copy_name} is "
                f"{share:.4g} of the input device, {100 * abs(cascode_share / share - 1):.2f} % apart where at most "
                f"{100 * RATIO_TOLERANCE:g} % is allowed")
    unit = refbank["unit"]
    reference = branch["comparator_reference"]
    fingers = unit["fingers"] * nominal_share(branch["comparator_copy"], mirror)
    if (reference["w"], reference["l"], reference["series"], reference["fingers"]) != (
            unit["w"], unit["l"], unit["series"], fingers):
        raise NetlistError(f"or_branch.comparator_reference must be {fingers:g} fingers of or_refbank.unit, the "
                           "comparator copy's share of a bank reference")
    # the OR-sum reference is a chain of unit fingers as long as the OR-sum copy's share asks
    references = branch["references"]
    if not math.isclose(references["l"], unit["l"], rel_tol=1e-9):
        raise NetlistError(f"or_branch.references.l is {references['l']} um but must equal or_refbank.unit.l, {unit['l']} um")
    copy_ratio = nominal_share(branch["or_sum_copy"], mirror)
    reference_ratio = references["w"] * unit["series"] / (references["series"] * unit["fingers"] * unit["w"])
    widening = STACK_WIDENING if references["series"] > unit["series"] else 0.0
    excess = reference_ratio / copy_ratio - 1
    if not -RATIO_TOLERANCE <= excess <= RATIO_TOLERANCE + widening:
        allowed = f"at most {100 * RATIO_TOLERANCE:g} %"
        if widening:
            allowed += f" below and {100 * (RATIO_TOLERANCE + widening):g} % above for a widened chain"
        raise NetlistError(
            f"or_branch OR-sum copy is {copy_ratio:.4g} of the input device but its reference is {reference_ratio:.4g} "
            f"of a bank unit, {100 * abs(excess):.2f} % apart where {allowed} is allowed"
        )


def check_sizes(sizes, cells=None):
    """Checks the whole sizes file and returns the checked groups of each cell to write."""
    templates = cell_templates()
    if "kit" not in sizes:
        raise NetlistError(f"no kit given, and it must be kit = \"{KIT}\"")
    if sizes["kit"] != KIT:
        raise NetlistError(f"kit {sizes['kit']!r} is not supported, as swathsizer sizes for {KIT} only")
    # the sizing tool's choice and predictions ride along and are not netlisted
    if sizes.get("candidate", "regulated") not in CANDIDATES:
        raise NetlistError(f"candidate {sizes['candidate']!r} is not one of {', '.join(CANDIDATES)}")
    if not isinstance(sizes.get("prediction", {}), dict):
        raise NetlistError("prediction must be a table of rows")
    load = sizes.get("load", {})
    if not isinstance(load, dict) or not all(is_number(value) for value in load.values()):
        raise NetlistError("load must be a table of voltages")
    # the frontier's choice rides along for the cells to be redrawn
    frontier = ("frontier_branch", "frontier_bank", "frontier_prediction")
    for key in frontier:
        if not isinstance(sizes.get(key, {}), dict):
            raise NetlistError(f"{key} must be a table")
    for key in sizes:
        if key in ("kit", "candidate", "prediction", "load", *frontier):
            continue
        if key not in templates:
            raise NetlistError(f"{key} is not a cell with a template (cells are {', '.join(sorted(templates))})")

    present = [cell for cell in sorted(templates) if cell in sizes]
    if cells is None:
        cells = present
    for cell in cells:
        if cell not in templates:
            raise NetlistError(f"no template for cell {cell} (cells are {', '.join(sorted(templates))})")
        if cell not in sizes:
            raise NetlistError(f"the sizes file has no table for cell {cell}")
    if not cells:
        raise NetlistError(f"the sizes file has no table for any cell (cells are {', '.join(sorted(templates))})")

    # Every cell in the file, written or not
    checked = {cell: check_cell(cell, sizes[cell], template_groups(templates[cell])) for cell in present}
    if "or_branch" in checked:
        check_or_branch(checked["or_branch"], checked.get("or_refbank"))
    return {cell: checked[cell] for cell in dict.fromkeys(cells)}


# WRITING

def render(cell, groups, source):
    template = ENVIRONMENT.get_template(cell_templates()[cell])
    text = template.render(source=source, **groups)
    multiplied = multiplied_instances(text)
    if multiplied:
        raise NetlistError(f"{cell} netlist gives instance {multiplied[0]} an m= multiplier where every finger must be its own instance")
    return text


def build_netlists(sizes_path, cells=None):
    """Netlist text of each cell, keyed by cell name, after checking the whole sizes file."""
    sizes_path = Path(sizes_path)
    sizes = read_sizes(sizes_path)
    try:
        checked = check_sizes(sizes, cells)
    except NetlistError as error:
        raise NetlistError(f"{sizes_path}: {error}") from None
    return {cell: render(cell, groups, sizes_path.as_posix()) for cell, groups in checked.items()}


def write_netlists(netlists, out):
    """Writes every netlist or none, and returns the written paths."""
    return write_files({f"{cell}.spice": text for cell, text in netlists.items()}, out, NetlistError)


def write_combined(netlists, path):
    """Writes every cell's netlist into one file, each cell before the cells that instantiate it."""
    path = Path(path)
    order = sorted(netlists, key=lambda cell: cell == "or_neuron")
    temporary = path.with_name(f".{path.name}.partial")
    try:
        path.parent.mkdir(parents=True, exist_ok=True)
        temporary.write_text("\n".join(netlists[cell].rstrip("\n") + "\n" for cell in order))
        os.replace(temporary, path)
    except OSError as error:
        temporary.unlink(missing_ok=True)
        raise NetlistError(f"cannot write {path}, {error.strerror}") from None
    return path
