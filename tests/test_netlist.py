import re
import subprocess
import sys
import tomllib
from collections import Counter
from pathlib import Path

import pytest

from swathsizer.command import main
from swathsizer.netlist import RESISTORS, check_sizes, read_sizes
from swathsizer.spice import multiplied_instances, read_instances, subcircuit_ports

REPO = Path(__file__).resolve().parents[1]
SIZES = "designs/or_neuron/sizes.toml"

# Group that sizes each instance name prefix
BRANCH_GROUPS = {
    "M": "mirror", "O": "output_copy", "C": "comparator_copy", "S": "or_sum_copy", "DUMMYM": "mirror",
    "KM": "cascode_n", "KO": "cascode_n", "KC": "comparator_cascode", "KS": "or_sum_cascode",
    "F": "follower", "FS": "sink", "RD": "damping_resistor", "CD": "damping_capacitor",
    "BN": "bias_copy", "DN": "sink", "BC": "bias_copy", "KR": "cascode_replica", "MR": "mirror",
    "PC": "comparator_reference", "PS": "references", "DUMMYP": "comparator_reference",
    "K": "cascode",
    "CLN": "clamp_n", "CLP": "clamp_p", "HY": "hysteresis", "HYC": "switch_n", "HYD": "switch_n",
    "I1N": "inverter_n", "I2N": "inverter_n", "I1P": "inverter_p", "I2P": "inverter_p",
    "SNC": "switch_n", "SND": "switch_n", "ONY": "switch_n", "OND": "switch_n",
    "SPC": "switch_p", "SPD": "switch_p", "OPY": "switch_p", "OPD": "switch_p",
    "PDN": "powerdown_n", "PDP": "powerdown_p", "PDG": "powerdown_n", "PDV": "powerdown_n", "PDB": "powerdown_n",
    "I3N": "logic_n", "I3P": "logic_p", "G1N": "logic_n", "G1P": "logic_p", "G2N": "logic_n", "G2P": "logic_p",
}
# Instances of one group whose count the template fixes
BRANCH_COUNTS = {"DN": 1, "DUMMYM": 2, "DUMMYP": 2}
# Make-before-break drives of the OR-sum and output pairs
for pair in ("SUM", "OUT"):
    for gate in ("NOR", "NAND"):
        for device in ("N1", "N2"):
            BRANCH_GROUPS[pair + gate + device] = "logic_n"
        for device in ("P1", "P2"):
            BRANCH_GROUPS[pair + gate + device] = "logic_p"
    for inverter in ("ON", "OFF"):
        BRANCH_GROUPS[pair + inverter + "N"] = "logic_n"
        BRANCH_GROUPS[pair + inverter + "P"] = "logic_p"
REFBANK_GROUPS = {
    "I": "unit", "R1": "unit", "R2": "unit", "R3": "unit", "R4": "unit", "T": "unit", "DUMMY": "unit",
    "KI": "cascode", "K1": "cascode", "K2": "cascode", "K3": "cascode", "K4": "cascode", "KT": "cascode",
    "F": "follower", "FS": "sink", "G": "follower", "GS": "sink", "PC": "casp_diode", "PS": "sink",
    "RD": "damping_resistor", "CD": "damping_capacitor",
    "BN": "bias_copy", "DN": "sink", "BR": "bias_copy", "VA": "casn_replica", "VB": "vrn_low",
    "EN": "logic_n", "EP": "logic_p", "KE": "kick", "KK": "kick", "KCE": "kick", "KCK": "kick",
    "TRIPN": "kick_inverter_n", "TRIPP": "kick_inverter_p", "BUFFERN": "kick_inverter_n", "BUFFERP": "kick_inverter_p",
    "PDB": "powerdown_p", "PDC": "powerdown_p", "PDR": "powerdown_p",
    "PDI": "powerdown_n", "PDN": "powerdown_n", "PDV": "powerdown_n",
}
for gate in ("L1", "L2"):
    for device in ("N1", "N2"):
        REFBANK_GROUPS[gate + device] = "logic_n"
    for device in ("P1", "P2"):
        REFBANK_GROUPS[gate + device] = "logic_p"
# Instances of one group whose count is not its fingers or series
REFBANK_COUNTS = {"DUMMY": 4, "G": 1, "PS": 1, "DN": 1}


@pytest.fixture(autouse=True)
def in_repo(monkeypatch):
    monkeypatch.chdir(REPO)


def committed_text():
    return (REPO / SIZES).read_text()


def edited(text, table, key, value=None):
    """The sizes text with key set to value in [table], or dropped when value is None."""
    lines = text.splitlines()
    start = lines.index(f"[{table}]")
    for index in range(start + 1, len(lines)):
        if lines[index].startswith("["):
            break
        if lines[index].split("=")[0].strip() == key:
            if value is None:
                del lines[index]
            else:
                lines[index] = f"{key} = {value}"
            return "\n".join(lines) + "\n"
    raise AssertionError(f"no {key} in [{table}]")


def run_netlist(sizes, out, capsys, *extra):
    code = main(["netlist", str(sizes), "--out", str(out), *extra])
    return code, capsys.readouterr().err


def prefix(name):
    return name[1:].rsplit("_", 1)[0]


# COMMITTED SIZES

def test_committed_sizes_write_every_netlist(tmp_path, capsys):
    out = tmp_path / "netlist"
    code, error = run_netlist(SIZES, out, capsys)
    assert (code, error) == (0, "")
    assert sorted(path.name for path in out.iterdir()) == ["or_branch.spice", "or_neuron.spice", "or_refbank.spice"]

    sizes = tomllib.loads(committed_text())
    branch = read_instances((out / "or_branch.spice").read_text())
    refbank = read_instances((out / "or_refbank.spice").read_text())

    mirror = sizes["or_branch"]["mirror"]
    input_and_copy = [instance for instance in branch if prefix(instance.name) in ("M", "O")]
    assert len(input_and_copy) == 2 * mirror["fingers"] * mirror["series"]
    assert {(instance.w, instance.l) for instance in input_and_copy} == {(mirror["w"], mirror["l"])}

    fingers = {group: table.get("fingers", 1) * table.get("series", 1) for group, table in sizes["or_branch"].items()}
    expected = {name: fingers[group] for name, group in BRANCH_GROUPS.items()}
    expected.update(BRANCH_COUNTS)
    assert Counter(prefix(instance.name) for instance in branch) == expected
    fingers = {group: table.get("fingers", 1) * table.get("series", 1) for group, table in sizes["or_refbank"].items()}
    expected = {name: fingers[group] for name, group in REFBANK_GROUPS.items()}
    expected.update(REFBANK_COUNTS)
    # the cascode gate's sink is the follower's sink over its fingers
    expected["GS"] = sizes["or_refbank"]["sink"]["fingers"] // sizes["or_refbank"]["follower"]["fingers"]
    assert Counter(prefix(instance.name) for instance in refbank) == expected

    for cell, instances, groups in (("or_branch", branch, BRANCH_GROUPS), ("or_refbank", refbank, REFBANK_GROUPS)):
        for instance in instances:
            group = sizes[cell][groups[prefix(instance.name)]]
            assert instance.model == f"sky130_fd_pr__{group['device']}", instance.name
            # the kit fixes a poly resistor's width, so its line carries the length alone
            width = None if group["device"] in RESISTORS else group["w"]
            assert (instance.w, instance.l) == (width, group["l"]), instance.name


def test_no_instance_carries_multiplier(tmp_path, capsys):
    out = tmp_path / "netlist"
    assert run_netlist(SIZES, out, capsys)[0] == 0
    for path in out.iterdir():
        text = path.read_text()
        assert multiplied_instances(text) == []
        instance_lines = [line for line in text.splitlines() if line.startswith("X")]
        assert instance_lines
        assert not [line for line in instance_lines if re.search(r"\bm\s*=", line, re.IGNORECASE)]


def test_port_lists(tmp_path, capsys):
    out = tmp_path / "netlist"
    assert run_netlist(SIZES, out, capsys)[0] == 0
    ports = subcircuit_ports((out / "or_branch.spice").read_text())
    ports.update(subcircuit_ports((out / "or_refbank.spice").read_text()))
    assert " ".join(["or_branch", *ports["or_branch"]]) == (
        "or_branch sum y y_dump co co_dump ref g s_a s_ab bank vcas vcasp clamp_low clamp_high en en_b vdd vss"
    )
    assert " ".join(["or_refbank", *ports["or_refbank"]]) == "or_refbank iref bank r1 r2 r3 r4 t vrn vcasp en vdd vss"


def test_one_cell_only(tmp_path, capsys):
    out = tmp_path / "netlist"
    assert run_netlist(SIZES, out, capsys, "--cell", "or_refbank")[0] == 0
    assert [path.name for path in out.iterdir()] == ["or_refbank.spice"]


def test_module_entry_point(tmp_path):
    out = tmp_path / "netlist"
    result = subprocess.run(
        [sys.executable, "-m", "swathsizer.command", "netlist", SIZES, "--out", str(out)],
        cwd=REPO, capture_output=True, text=True,
    )
    assert result.returncode == 0, result.stderr
    assert (out / "or_branch.spice").read_text().startswith(f"* or_branch, written by swathsizer netlist from {SIZES};")


# LENGTH LIMIT

def test_length_at_limit_passes(tmp_path, capsys):
    sizes = tmp_path / "sizes.toml"
    sizes.write_text(edited(committed_text(), "or_branch.cascode", "l", "20.0"))
    code, error = run_netlist(sizes, tmp_path / "netlist", capsys)
    assert (code, error) == (0, "")
    cascode = [instance for instance in read_instances((tmp_path / "netlist" / "or_branch.spice").read_text()) if instance.name == "XK_1"]
    assert cascode[0].l == 20.0


def test_length_past_limit_refused(tmp_path, capsys):
    sizes = tmp_path / "sizes.toml"
    sizes.write_text(edited(committed_text(), "or_branch.cascode", "l", "20.01"))
    out = tmp_path / "netlist"
    code, error = run_netlist(sizes, out, capsys)
    assert code == 2
    assert error.startswith("swathsizer: ") and error.count("\n") == 1
    assert "or_branch.cascode.l" in error and "20.01" in error
    assert not out.exists()


# REFUSED SIZES FILES

def committed(cell, group, key):
    return tomllib.loads(committed_text())[cell][group][key]


def share(group):
    """A part copy's share of the input device by its fingers and segments."""
    mirror, copy = committed("or_branch", "mirror", "fingers"), committed("or_branch", group, "fingers")
    return copy * committed("or_branch", "mirror", "series") / (mirror * committed("or_branch", group, "series"))


def cascode_width(group, factor):
    """The width of a part copy's cascode at factor times its copy's density."""
    return f"{committed('or_branch', 'cascode_n', 'w') * share(group.replace('cascode', 'copy')) * factor:.5g}"


def reference_width(excess):
    """The width of the OR-sum reference chain at excess over the OR-sum copy's share of a bank unit."""
    unit = committed("or_refbank", "unit", "w") / committed("or_refbank", "unit", "series")
    return f"{2 * unit * committed('or_branch', 'references', 'series') * share('or_sum_copy') * (1 + excess):.5g}"


def copy_width(factor):
    return f"{committed('or_branch', 'mirror', 'w') * factor:.5g}"


REFUSALS = {
    "garbled": (lambda text: text.replace('device = "nfet_01v8"', 'device = nfet_01v8', 1), ["not valid TOML"]),
    "missing key": (lambda text: edited(text, "or_branch.mirror", "l"), ["or_branch.mirror has no l"]),
    "nokit": (lambda text: text.replace('kit = "sky130"', 'kit = "nokit"'), ["'nokit'"]),
    "narrow": (lambda text: edited(text, "or_branch.inverter_n", "w", "0.4"), ["or_branch.inverter_n.w", "0.42"]),
    "short": (lambda text: edited(text, "or_branch.switch_n", "l", "0.1"), ["or_branch.switch_n.l", "0.15"]),
    "series on a single device": (lambda text: edited(text, "or_branch.cascode", "l", "1.0\nseries = 2"), ["or_branch.cascode.series", "does not read"]),
    "bad device": (lambda text: edited(text, "or_refbank.cascode", "device", '"pfet_03v3"'), ["or_refbank.cascode.device"]),
    # part copies and their cascodes
    "comparator copy length": (lambda text: edited(text, "or_branch.comparator_copy", "l", "8.0"),
                               ["or_branch.comparator_copy is", "segments of 8.0 um"]),
    "OR-sum copy segments": (lambda text: edited(text, "or_branch.or_sum_copy", "series", "3"),
                             ["or_branch.or_sum_copy is 3 segments", "in a multiple of"]),
    "OR-sum copy past its widening": (lambda text: edited(text, "or_branch.or_sum_copy", "w", copy_width(1.065)),
                                      ["or_branch.or_sum_copy.w", "6 % wider"]),
    "comparator copy narrow": (lambda text: edited(text, "or_branch.comparator_copy", "w", copy_width(0.995)),
                               ["or_branch.comparator_copy.w", "must be the input device's"]),
    "OR-sum cascode 0.6 % wide": (lambda text: edited(text, "or_branch.or_sum_cascode", "w", cascode_width("or_sum_cascode", 1.006)),
                                  ["or_branch.or_sum_cascode is", "or_branch.or_sum_copy is", "0.5 %"]),
    "OR-sum cascode 0.6 % narrow": (lambda text: edited(text, "or_branch.or_sum_cascode", "w", cascode_width("or_sum_cascode", 0.994)),
                                    ["or_branch.or_sum_cascode is", "0.5 %"]),
    "comparator cascode 0.6 % wide": (
        lambda text: edited(text, "or_branch.comparator_cascode", "w", cascode_width("comparator_cascode", 1.006)),
        ["or_branch.comparator_cascode is", "or_branch.comparator_copy is", "0.5 %"]),
    "OR-sum cascode length": (lambda text: edited(text, "or_branch.or_sum_cascode", "l", "2.0"),
                              ["or_branch.or_sum_cascode.l", "or_branch.cascode_n.l"]),
    # references against a bank unit
    "comparator reference width": (lambda text: edited(text, "or_branch.comparator_reference", "w", "5.0"),
                                   ["or_branch.comparator_reference must be", "or_refbank.unit"]),
    "comparator reference fingers": (
        lambda text: edited(text, "or_branch.comparator_reference", "fingers", str(committed("or_branch", "comparator_reference", "fingers") + 1)),
        ["or_branch.comparator_reference must be", "or_refbank.unit"]),
    "comparator reference chained": (lambda text: edited(text, "or_branch.comparator_reference", "series", "2"),
                                     ["or_branch.comparator_reference must be"]),
    "OR-sum reference past its widening": (lambda text: edited(text, "or_branch.references", "w", reference_width(0.066)),
                                           ["OR-sum copy", "its reference", "6.5 % above"]),
    "OR-sum reference narrow": (lambda text: edited(text, "or_branch.references", "w", reference_width(-0.006)),
                                ["OR-sum copy", "its reference", "0.5 % below"]),
    "OR-sum reference length": (lambda text: edited(text, "or_branch.references", "l", "10.0"),
                                ["or_branch.references.l", "or_refbank.unit.l"]),
    # the damping resistor at the kit's width
    "resistor width": (lambda text: edited(text, "or_branch.damping_resistor", "w", "0.36"),
                       ["or_branch.damping_resistor.w", "0.35 um wide"]),
    "resistor of another kind": (lambda text: edited(text, "or_branch.damping_resistor", "device", '"res_high_po_0p35"'),
                                 ["or_branch.damping_resistor.device", "res_xhigh_po_0p35"]),
}


@pytest.mark.parametrize("change, words", REFUSALS.values(), ids=REFUSALS.keys())
def test_refused_sizes_write_nothing(tmp_path, capsys, change, words):
    sizes = tmp_path / "sizes.toml"
    sizes.write_text(change(committed_text()))
    out = tmp_path / "netlist"
    code, error = run_netlist(sizes, out, capsys)
    assert code == 2
    assert error.startswith(f"swathsizer: {sizes}") and error.count("\n") == 1
    for word in words:
        assert word in error
    assert not out.exists()


def test_missing_sizes_file(tmp_path, capsys):
    out = tmp_path / "netlist"
    code, error = run_netlist(tmp_path / "absent.toml", out, capsys)
    assert code == 2
    assert error.startswith("swathsizer: ") and "absent.toml" in error and "does not exist" in error
    assert not out.exists()


def test_unknown_cell(tmp_path, capsys):
    out = tmp_path / "netlist"
    code, error = run_netlist(SIZES, out, capsys, "--cell", "or_nothing")
    assert code == 2
    assert "no template for cell or_nothing" in error
    assert not out.exists()


JUST_INSIDE = {
    "OR-sum cascode 0.4 % wide": lambda text: edited(text, "or_branch.or_sum_cascode", "w", cascode_width("or_sum_cascode", 1.004)),
    "OR-sum cascode 0.4 % narrow": lambda text: edited(text, "or_branch.or_sum_cascode", "w", cascode_width("or_sum_cascode", 0.996)),
    "OR-sum copy within its widening": lambda text: edited(text, "or_branch.or_sum_copy", "w", copy_width(1.055)),
    "OR-sum reference within its widening": lambda text: edited(text, "or_branch.references", "w", reference_width(0.064)),
    "OR-sum reference just narrow": lambda text: edited(text, "or_branch.references", "w", reference_width(-0.004)),
}


@pytest.mark.parametrize("change", JUST_INSIDE.values(), ids=JUST_INSIDE.keys())
def test_just_inside_each_ratio_passes(tmp_path, capsys, change):
    sizes = tmp_path / "sizes.toml"
    sizes.write_text(change(committed_text()))
    assert run_netlist(sizes, tmp_path / "netlist", capsys) == (0, "")


def test_ratio_check_passes_committed_sizes():
    checked = check_sizes(read_sizes(REPO / SIZES))
    assert list(checked) == ["or_branch", "or_neuron", "or_refbank"]


def test_reference_copies_are_series_chains(tmp_path, capsys):
    out = tmp_path / "netlist"
    assert run_netlist(SIZES, out, capsys)[0] == 0
    nodes = {instance.name: instance.nodes for instance in read_instances((out / "or_branch.spice").read_text())}
    sizes = tomllib.loads(committed_text())["or_branch"]
    # the OR-sum reference is a quarter chain from vdd
    series = sizes["references"]["series"]
    assert nodes["XPS_1"] == ("ps_1", "bank", "vdd", "vdd")
    for k in range(2, series):
        assert nodes[f"XPS_{k}"] == (f"ps_{k}", "bank", f"ps_{k - 1}", "vdd")
    assert nodes[f"XPS_{series}"] == ("ps", "bank", f"ps_{series - 1}", "vdd")
    # the bias copies are single devices
    assert nodes["XBN_1"] == ("nb", "bank", "vdd", "vdd") and nodes["XBC_1"] == ("vcas", "bank", "vdd", "vdd")
    assert "XBN_2" not in nodes and "XBC_2" not in nodes
    # the comparator's reference is unit fingers side by side, as a bank reference is
    fingers = sizes["comparator_reference"]["fingers"]
    assert [nodes[f"XPC_{k}"] for k in range(1, fingers + 1)] == [("pc", "bank", "vdd", "vdd")] * fingers


def test_matched_fingers_are_stacks_of_segments(tmp_path, capsys):
    out = tmp_path / "netlist"
    assert run_netlist(SIZES, out, capsys)[0] == 0
    instances = read_instances((out / "or_branch.spice").read_text())
    nodes = {instance.name: instance.nodes for instance in instances}
    sizes = tomllib.loads(committed_text())["or_branch"]
    # each finger of the input device runs from vss through its inner nodes to md
    fingers, series = sizes["mirror"]["fingers"], sizes["mirror"]["series"]
    for finger in range(1, fingers + 1):
        chain = ["vss", *(f"md_{finger}_{k}" for k in range(1, series)), "md"]
        for k in range(1, series + 1):
            assert nodes[f"XM_{(finger - 1) * series + k}"] == (chain[k], "line", chain[k - 1], "vss")
    assert len([instance for instance in instances if prefix(instance.name) == "M"]) == fingers * series
    # the OR-sum copy is one finger of its own segments
    segments = sizes["or_sum_copy"]["series"]
    chain = ["vss", *(f"sd_1_{k}" for k in range(1, segments)), "sd"]
    assert [nodes[f"XS_{k}"] for k in range(1, segments + 1)] == [
        (chain[k], "line", chain[k - 1], "vss") for k in range(1, segments + 1)]


def test_a_part_copy_restacked_to_another_share_is_refused(tmp_path, capsys):
    # two of the input device's segments where the OR-sum copy had twice as many doubles its share,
    # and its cascode no longer matches
    sizes = tmp_path / "sizes.toml"
    mirror_series = tomllib.loads(committed_text())["or_branch"]["mirror"]["series"]
    sizes.write_text(edited(committed_text(), "or_branch.or_sum_copy", "series", str(mirror_series)))
    code, error = run_netlist(sizes, tmp_path / "netlist", capsys)
    assert code == 2 and "or_branch.or_sum_cascode is" in error


def test_damping_resistor_is_one_kit_resistor(tmp_path, capsys):
    out = tmp_path / "netlist"
    assert run_netlist(SIZES, out, capsys)[0] == 0
    lines = [line for line in (out / "or_branch.spice").read_text().splitlines() if "res_xhigh_po_0p35" in line]
    length = tomllib.loads(committed_text())["or_branch"]["damping_resistor"]["l"]
    assert lines == [f"XRD sum damp vss sky130_fd_pr__res_xhigh_po_0p35 L={length} mult=1"]


def test_steering_pairs_are_driven_make_before_break(tmp_path, capsys):
    out = tmp_path / "netlist"
    assert run_netlist(SIZES, out, capsys)[0] == 0
    nodes = {instance.name: instance.nodes for instance in read_instances((out / "or_branch.spice").read_text())}
    # the switch to co turns on from the early select, the dump switch turns off from both
    assert nodes["XSNC_1"][1] == "sum_on_n" and nodes["XSND_1"][1] == "sum_off_n"
    assert {nodes["XSUMNORN1_1"][1], nodes["XSUMNORN2_1"][1]} == {"s_a", "s_a_late"}
    assert nodes["XSUMNORN1_1"][0] == "sum_on_p" and nodes["XSUMONN_1"][:2] == ("sum_on_n", "sum_on_p")
    assert nodes["XSUMNANDN2_1"][0] == "sum_off_n" and nodes["XSUMOFFN_1"][:2] == ("sum_off_p", "sum_off_n")
    assert nodes["XOPY_1"][1] == "out_on_p" and nodes["XOPD_1"][1] == "out_off_p"


def test_committed_neuron_netlist_is_what_the_templates_write(tmp_path, capsys):
    combined = tmp_path / "or_neuron.spice"
    # make schematics writes it from the sizes that make wrote, which signoff holds equal to the committed ones
    built = "build/sizing/sizes.toml"
    assert (REPO / built).is_file(), f"{built} is missing; run make first"
    assert main(["netlist", built, "--out", str(tmp_path / "netlist"), "--combined", str(combined)]) == 0
    capsys.readouterr()
    assert combined.read_text() == (REPO / "designs/or_neuron/or_neuron.spice").read_text()
    ports = subcircuit_ports(combined.read_text())
    assert ports["or_neuron"] == ["x1", "x2", "x3", "x4", "w1", "w2", "w3", "w4", "iref", "y", "en", "vdd", "vss"]
