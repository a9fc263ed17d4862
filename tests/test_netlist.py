import re
import subprocess
import sys
import tomllib
from collections import Counter
from pathlib import Path

import pytest

from swathsizer.command import main
from swathsizer.netlist import check_sizes, read_sizes
from swathsizer.spice import multiplied_instances, read_instances, subcircuit_ports

REPO = Path(__file__).resolve().parents[1]
SIZES = "designs/or_neuron/sizes.toml"

# Group that sizes each instance name prefix
BRANCH_GROUPS = {
    "M": "mirror", "O": "output_copy", "DUMMYM": "mirror", "KM": "cascode_n", "KO": "cascode_n",
    "C": "copies", "S": "copies", "DUMMYC": "copies", "KC": "copy_cascode", "KS": "copy_cascode",
    "BN": "bank_copy", "DN": "ota_tail", "TA": "ota_tail", "TB": "ota_tail", "ZN": "ota_tail", "ZS": "ota_tail",
    "PA": "ota_pair", "PB": "ota_pair", "RD": "degeneration", "LA": "ota_load", "LB": "ota_load",
    "ZP": "zero_mirror", "ZC": "zero_mirror", "ZR": "zero", "Z": "zero", "CG": "gate_capacitor",
    "BF": "floor_copy", "FR": "floor", "FL": "floor", "FD": "floor_diode", "HU": "slew_up", "HB": "bypass",
    "PC": "references", "PS": "references", "DUMMYP": "references",
    "K": "cascode",
    "CLN": "clamp_n", "CLP": "clamp_p", "HY": "hysteresis", "HYC": "switch_n", "HYD": "switch_n",
    "I1N": "inverter_n", "I2N": "inverter_n", "I1P": "inverter_p", "I2P": "inverter_p",
    "SNC": "switch_n", "SND": "switch_n", "ONY": "switch_n", "OND": "switch_n",
    "SPC": "switch_p", "SPD": "switch_p", "OPY": "switch_p", "OPD": "switch_p",
    "PDN": "powerdown_n", "PDP": "powerdown_p", "PDF": "powerdown_n", "PDG": "powerdown_n",
    "PDV": "powerdown_n", "PDB": "powerdown_n",
    "I3N": "logic_n", "I3P": "logic_p", "G1N": "logic_n", "G1P": "logic_p", "G2N": "logic_n", "G2P": "logic_p",
}
# Instances of one group whose count the template fixes
BRANCH_COUNTS = {"DN": 2, "TA": 2, "TB": 2, "ZN": 2, "ZS": 2, "ZR": 1, "DUMMYM": 2, "DUMMYC": 2, "DUMMYP": 4}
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
    "TA": "ota_tail", "TB": "ota_tail", "PA": "ota_pair", "PB": "ota_pair", "RD": "degeneration",
    "LA": "ota_load", "LB": "ota_load", "CI": "input_capacitor",
    "BN": "bias_copy", "BC": "bias_copy", "BR": "bias_copy", "DN": "bias_sink", "PS": "bias_sink", "RS": "bias_sink",
    "CU": "casn_replica", "VA": "casn_replica", "CL": "casn_low", "VB": "vrn_low", "PC": "casp_diode",
    "PR": "vrp_diode", "ZN": "zero_feed", "ZS": "zero_feed", "ZP": "zero_mirror", "ZC": "zero_mirror",
    "ZR": "zero", "Z": "zero", "SB": "startup_pull", "SC": "startup_pull", "SD": "detector", "SW": "powerdown_n",
    "SU": "threshold", "EN": "logic_n", "EP": "logic_p",
    "PDB": "powerdown_p", "PDF": "powerdown_p", "PDI": "powerdown_p", "PDC": "powerdown_p", "PDP": "powerdown_p",
    "PDN": "powerdown_n", "PDV": "powerdown_n", "PDR": "powerdown_n", "PDZ": "powerdown_n", "PDS": "powerdown_n",
}
for gate in ("L1", "L2", "A1"):
    for device in ("N1", "N2"):
        REFBANK_GROUPS[gate + device] = "logic_n"
    for device in ("P1", "P2"):
        REFBANK_GROUPS[gate + device] = "logic_p"
# Instances of one group whose count is not its fingers or series
REFBANK_COUNTS = {"DUMMY": 4, "SC": 1, "ZR": 1}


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
    # every unit is two fingers of its stack
    for name in ("I", "R1", "R2", "R3", "R4", "T"):
        expected[name] = 2 * sizes["or_refbank"]["unit"]["series"]
    assert Counter(prefix(instance.name) for instance in refbank) == expected

    for cell, instances, groups in (("or_branch", branch, BRANCH_GROUPS), ("or_refbank", refbank, REFBANK_GROUPS)):
        for instance in instances:
            group = sizes[cell][groups[prefix(instance.name)]]
            assert instance.model == f"sky130_fd_pr__{group['device']}", instance.name
            assert (instance.w, instance.l) == (group["w"], group["l"]), instance.name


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
        "or_branch sum sense y y_dump co co_dump ref g s_a s_ab bank vrn vcasn vcasp clamp_low clamp_high en en_b vdd vss"
    )
    assert " ".join(["or_refbank", *ports["or_refbank"]]) == "or_refbank iref sense bank r1 r2 r3 r4 t vrn vcasn vcasp en vdd vss"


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

REFUSALS = {
    "garbled": (lambda text: text.replace('device = "nfet_01v8"', 'device = nfet_01v8', 1), ["not valid TOML"]),
    "missing key": (lambda text: edited(text, "or_branch.mirror", "l"), ["or_branch.mirror has no l"]),
    "nokit": (lambda text: text.replace('kit = "sky130"', 'kit = "nokit"'), ["'nokit'"]),
    "copies 10 % wide": (lambda text: edited(text, "or_branch.copies", "w", "1.1"), ["copies", "references", "0.5 %"]),
    "narrow": (lambda text: edited(text, "or_branch.inverter_n", "w", "0.4"), ["or_branch.inverter_n.w", "0.42"]),
    "short": (lambda text: edited(text, "or_branch.switch_n", "l", "0.1"), ["or_branch.switch_n.l", "0.15"]),
    "mirror fingers": (lambda text: edited(text, "or_branch.mirror", "fingers", "6"), ["or_branch.mirror.fingers", "multiple of 4"]),
    "series on a single device": (lambda text: edited(text, "or_branch.cascode", "l", "1.0\nseries = 2"), ["or_branch.cascode.series", "does not read"]),
    "copies length": (lambda text: edited(text, "or_branch.copies", "l", "10.0"), ["or_branch.copies.l", "or_branch.mirror.l"]),
    "copy cascode 1 % wide": (lambda text: edited(text, "or_branch.copy_cascode", "w", "0.505"), ["copy cascodes", "0.5 %"]),
    "copy cascode length": (lambda text: edited(text, "or_branch.copy_cascode", "l", "1.0"), ["or_branch.copy_cascode.l", "or_branch.cascode_n.l"]),
    "bad device": (lambda text: edited(text, "or_refbank.cascode", "device", '"pfet_03v3"'), ["or_refbank.cascode.device"]),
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


def test_copy_cascode_just_inside_the_ratio_passes(tmp_path, capsys):
    sizes = tmp_path / "sizes.toml"
    sizes.write_text(edited(committed_text(), "or_branch.copy_cascode", "w", "0.502"))
    assert run_netlist(sizes, tmp_path / "netlist", capsys) == (0, "")


def test_ratio_check_passes_committed_sizes():
    checked = check_sizes(read_sizes(REPO / SIZES))
    assert list(checked) == ["or_branch", "or_neuron", "or_refbank"]


def test_reference_copies_are_series_chains(tmp_path, capsys):
    out = tmp_path / "netlist"
    assert run_netlist(SIZES, out, capsys)[0] == 0
    nodes = {instance.name: instance.nodes for instance in read_instances((out / "or_branch.spice").read_text())}
    series = tomllib.loads(committed_text())["or_branch"]["references"]["series"]
    assert nodes["XPC_1"] == ("pc_1", "bank", "vdd", "vdd")
    for k in range(2, series):
        assert nodes[f"XPC_{k}"] == (f"pc_{k}", "bank", f"pc_{k - 1}", "vdd")
    assert nodes[f"XPC_{series}"] == ("pc", "bank", f"pc_{series - 1}", "vdd")
    assert nodes[f"XPS_{series}"] == ("ps", "bank", f"ps_{series - 1}", "vdd")


def test_matched_fingers_are_stacks_of_segments(tmp_path, capsys):
    sizes = tmp_path / "sizes.toml"
    text = edited(edited(committed_text(), "or_branch.mirror", "series", "2"), "or_branch.copies", "series", "2")
    sizes.write_text(text)
    out = tmp_path / "netlist"
    assert run_netlist(sizes, out, capsys) == (0, "")
    instances = read_instances((out / "or_branch.spice").read_text())
    nodes = {instance.name: instance.nodes for instance in instances}
    # the first finger of the input device: from vss through its inner node to md
    assert nodes["XM_1"] == ("md_1_1", "fast", "vss", "vss")
    assert nodes["XM_2"] == ("md", "fast", "md_1_1", "vss")
    fingers = tomllib.loads(text)["or_branch"]["mirror"]["fingers"]
    assert len([instance for instance in instances if prefix(instance.name) == "M"]) == 2 * fingers


def test_copies_stacked_unlike_the_mirror_are_refused(tmp_path, capsys):
    sizes = tmp_path / "sizes.toml"
    sizes.write_text(edited(committed_text(), "or_branch.copies", "series", "2"))
    code, error = run_netlist(sizes, tmp_path / "netlist", capsys)
    assert code == 2 and "or_branch.copies.series" in error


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
