import cmath
import math
import tomllib
from pathlib import Path

import pytest

from swathsizer import timing
from swathsizer.command import main
from swathsizer.loop import Loop
from swathsizer.operating import stack_share
from swathsizer.netlist import check_sizes
from swathsizer.sizing import (OHM_PER_UM, SizingError, choose, design, drawn_bank_model, drawn_mirror, follower_bank,
                               follower_branch, line_units, part_copy, quantity, read_drawn, read_drawn_bank,
                               read_requirements, resistor_chain)

REPO = Path(__file__).resolve().parents[1]
REQUIREMENTS = REPO / "requirements/or_neuron.toml"


@pytest.fixture(autouse=True)
def in_repo(monkeypatch):
    monkeypatch.chdir(REPO)


# QUANTITIES

@pytest.mark.parametrize("text, unit, value", [
    ("1 uA", "A", 1e-6), ("100 fF", "F", 1e-13), ("0.9 V", "V", 0.9), ("100 mV", "V", 0.1),
    ("0.5 um", "m", 0.5), ("40 um", "m", 40.0), ("3.2 %", "%", 0.032), ("45 deg", "deg", 45.0), ("2e-6 A", "A", 2e-6),
])
def test_quantities_read_with_their_unit(text, unit, value):
    # no absolute tolerance, whose default of 1e-12 would pass any value in farads
    assert quantity(text, unit, "key") == pytest.approx(value, rel=1e-12, abs=0)


@pytest.mark.parametrize("text, unit, words", [
    ("1 uAmp", "A", "not a number with a unit"), ("1 uA", "V", "must be in V"), ("one uA", "A", "not a number"),
    (1e-6, "A", "with its unit"), ("3 m%", "%", "takes no prefix"),
])
def test_unreadable_quantities_fail(text, unit, words):
    with pytest.raises(SizingError, match=words):
        quantity(text, unit, "key")


# BAD REQUIREMENT FILES

def edited(old, new):
    text = REQUIREMENTS.read_text()
    assert old in text
    return text.replace(old, new, 1)


REFUSALS = {
    "missing key": (edited('load = "100 fF"\n', ""), "no neuron.load"),
    "negative current": (edited('iref = "1 uA"', 'iref = "-1 uA"'), "neuron.iref is -1e-06 but must be positive"),
    "unreadable unit": (edited('load = "100 fF"', 'load = "100 furlongs"'), "not a number with a unit"),
    "nokit": (edited('kit = "sky130"', 'kit = "nokit"'), "'nokit' is not supported"),
    "garbled": (edited('[neuron]', '[neuron'), "not valid TOML"),
    "long segment": (edited('mirror_lengths = ["8 um"', 'mirror_lengths = ["30 um"'), "neither a segment"),
}


@pytest.mark.parametrize("text, words", REFUSALS.values(), ids=REFUSALS.keys())
def test_bad_requirements_write_nothing(tmp_path, capsys, text, words):
    requirements = tmp_path / "requirements.toml"
    requirements.write_text(text)
    out, report = tmp_path / "sizes.toml", tmp_path / "sizing.md"
    code = main(["size", str(requirements), "--out", str(out), "--report", str(report)])
    error = capsys.readouterr().err
    assert code == 2
    assert error.startswith("swathsizer: ") and error.count("\n") == 1
    assert words in error
    assert not out.exists() and not report.exists()


def test_missing_requirement_file_writes_nothing(tmp_path, capsys):
    out = tmp_path / "sizes.toml"
    assert main(["size", str(tmp_path / "absent.toml"), "--out", str(out), "--report", str(tmp_path / "r.md")]) == 2
    assert "does not exist" in capsys.readouterr().err
    assert not out.exists()


# CANDIDATE CHOICE IN BOTH ORDERS

ROWS = {name: {"max": 1.0} for name in ("mc_error", "decision_settling", "enable_to_valid", "supply_current")}


def predicted(worst):
    return {"tt_27": {name: worst.get(name, 0.5) for name in ROWS}}


BOTH = ("plain", "regulated")


def test_choice_is_the_candidate_that_closes_every_row():
    closed, open_row = predicted({}), predicted({"decision_settling": 1.2})
    assert choose({"plain": closed, "regulated": open_row}, ROWS, BOTH) == "plain"
    assert choose({"plain": open_row, "regulated": closed}, ROWS, BOTH) == "regulated"


def test_choice_without_a_closing_candidate_is_the_least_worst_shortfall():
    near, far = predicted({"enable_to_valid": 3.0}), predicted({"enable_to_valid": 30.0})
    assert choose({"plain": far, "regulated": near}, ROWS, BOTH) == "regulated"
    assert choose({"plain": near, "regulated": far}, ROWS, BOTH) == "plain"


def test_choice_is_among_the_drawn_candidates():
    # the plain candidate closes every row but has no cells, so the regulated one is drawn
    assert choose({"plain": predicted({}), "regulated": predicted({"decision_settling": 9.0})}, ROWS) == "regulated"
    with pytest.raises(SizingError, match="has cells to draw"):
        choose({"plain": predicted({})}, ROWS)


# LOOP AGAINST A HAND CALCULATION

def test_margin_of_two_integrators_with_a_lead_lag():
    # With no OTA output conductance and no transcapacitance, the loop is
    # gm_ota gm_1 (1 + s tau_z) / (s^2 C_in (C_f + C_line) (1 + s tau_p))
    gm_ota, gm_1, c_fast, r_zero, c_line, c_input = 2e-6, 10e-6, 0.5e-12, 60e3, 5e-12, 60e-15
    loop = Loop(gm_ota, 0.0, c_fast, r_zero, c_line, gm_1, 0.0, c_input)
    tau_z = r_zero * c_line
    tau_p = r_zero * c_fast * c_line / (c_fast + c_line)

    def hand(omega):
        s = 1j * omega
        return gm_ota * gm_1 * (1 + s * tau_z) / (s * s * c_input * (c_fast + c_line) * (1 + s * tau_p))

    low, high = 1e3, 1e10
    for _ in range(200):
        middle = math.sqrt(low * high)
        low, high = (middle, high) if abs(hand(middle)) > 1 else (low, middle)
    crossing = math.sqrt(low * high)
    assert loop.crossing_hz() == pytest.approx(crossing / (2 * math.pi), rel=1e-6)
    # two integrators give -180 degrees, which the lead-lag lifts, so the principal phase is the continuous one
    assert loop.margin_deg() == pytest.approx(180 + math.degrees(cmath.phase(hand(crossing))), abs=0.01)
    # the lead-lag adds at most asin((r - 1) / (r + 1)) with r = 1 + C_line / C_fast
    ratio = 1 + c_line / c_fast
    assert loop.lead_bound_deg == pytest.approx(math.degrees(math.asin((ratio - 1) / (ratio + 1))), rel=1e-9)
    assert loop.margin_deg() <= loop.lead_bound_deg + 1e-6
    assert loop.zero_hz == pytest.approx(1 / (2 * math.pi * tau_z))


def test_line_settling_by_hand():
    loop = Loop(1e-6, 0.0, 0.5e-12, 50e3, 4e-12, 10e-6, 0.0, 60e-15)
    # 30 mV to move on 0.2 uA: R_z carries 10 mV of it linearly, so 20 mV slew at 0.2 uA into 4 pF
    settling = timing.line_settling(loop, 0.030, 0.2e-6, 1e-3)
    assert settling.slew == pytest.approx(0.020 * 4e-12 / 0.2e-6, rel=1e-9)
    assert settling.tail == pytest.approx(50e3 * 4e-12 * math.log(0.010 / 1e-3), rel=1e-9)
    # a step inside the linear range only has the tail, and one inside the band has nothing
    assert timing.line_settling(loop, 0.005, 0.2e-6, 1e-3).slew == 0
    assert timing.line_settling(loop, 0.0005, 0.2e-6, 1e-3).total == 0


@pytest.mark.xfail(strict=True, raises=KeyError, reason=(
    "listed miss, timing.comparator_threshold reads the regulated branch's copies group, which the follower "
    "branch has not, and not its comparator_copy and comparator_reference"))
def test_comparator_threshold_and_hysteresis():
    sizes = tomllib.loads((REPO / "designs/or_neuron/sizes.toml").read_text())
    # the comparator's reference is its copy's share of a bank reference, which puts the centre at I_ref
    # at each sizing corner
    for corner in ("tt_m40", "tt_27", "ss_m40", "ff_85"):
        rising, falling = timing.comparator_threshold(sizes, corner, hysteresis=0.01)
        assert rising - falling == pytest.approx(0.01, rel=0.01)
        assert (rising + falling) / 2 == pytest.approx(1.0, abs=0.005)
    reference = sizes["or_branch"]["comparator_reference"]
    doubled = dict(sizes, or_branch=dict(sizes["or_branch"], comparator_reference=dict(reference)))
    doubled["or_branch"]["comparator_reference"]["fingers"] *= 2
    centre = sum(timing.comparator_threshold(sizes, "tt_27"))
    assert sum(timing.comparator_threshold(doubled, "tt_27")) == pytest.approx(2 * centre, rel=1e-9)


def test_reference_widening_is_the_stack_loss():
    # a chain of two 5.5/20 um segments at the bank unit's density loses about 3.4 % at tt_27
    share = stack_share("pfet_01v8", "tt_27", 20.0, 2, 0.6, 0.5e-6 / (5.5 / 20))
    assert share == pytest.approx(0.966, abs=0.005)
    assert stack_share("pfet_01v8", "tt_27", 20.0, 1, 0.6, 1e-7) == 1.0


# THE FOLLOWER-DRIVEN BRANCH

# The frontier's choice as fronts hands it over, with round numbers
CHOICE = {
    "form": "follower",
    "copy_shares": (1.0, 1.0, 0.25),
    "mirror": {"device": "nfet_01v8", "w": 3.0, "l": 10.0, "series": 2},
    "follower": {"device": "nfet_01v8", "w": 40.0, "l": 0.5, "fingers": 2},
    "sink": {"device": "nfet_01v8", "w": 4.0, "l": 2.0},
    "cascode": {"device": "nfet_01v8", "w": 4.0, "l": 1.0},
    "follower_current": 2e-6,
    "damping_resistance": 120e3,
    "damping_capacitance": 2.5e-13,
}
DRAWN_MIRROR = {"device": "nfet_01v8", "w": 1.5, "l": 10.0, "series": 2, "fingers": 2}


@pytest.fixture(scope="module")
def regulated():
    """Sizes as the regulated search writes them, at one point of it."""
    return design(read_requirements(REQUIREMENTS), (2.5, 20.0), (5.5, 20.0), 8, 22)


def followed(regulated, drawn=None, **changes):
    return follower_branch(regulated, dict(CHOICE, **changes), 1e-6, drawn)


def test_drawn_mirror_is_two_half_width_fingers():
    assert drawn_mirror(CHOICE["mirror"]) == DRAWN_MIRROR
    assert drawn_mirror(dict(CHOICE["mirror"], fingers=2))["fingers"] == 4


def test_part_copies_are_fingers_of_the_drawn_mirror():
    assert part_copy(DRAWN_MIRROR, 1.0) == DRAWN_MIRROR
    assert part_copy(DRAWN_MIRROR, 0.5) == dict(DRAWN_MIRROR, fingers=1)
    # a quarter is one finger in twice the segments, widened by what the longer stack loses
    assert part_copy(DRAWN_MIRROR, 0.25) == dict(DRAWN_MIRROR, w=1.54, fingers=1, series=4)


@pytest.mark.parametrize("share", [0.125, 0.3, 0.75, 2.0])
def test_a_share_that_no_finger_draws_fails(share):
    with pytest.raises(SizingError, match="neither one of its 2 fingers nor one finger of twice its segments"):
        part_copy(DRAWN_MIRROR, share)


def test_follower_branch_by_hand(regulated):
    sizes = followed(regulated)
    branch = sizes["or_branch"]
    assert branch["mirror"] == branch["output_copy"] == branch["comparator_copy"] == DRAWN_MIRROR
    assert branch["or_sum_copy"] == dict(DRAWN_MIRROR, w=1.54, fingers=1, series=4)
    # each cascode at its copy's density, and the replica at a quarter
    assert [branch[name]["w"] for name in ("cascode_n", "comparator_cascode", "or_sum_cascode", "cascode_replica")] == [
        4.0, 4.0, 1.0, 1.0]
    # 2 uA through the follower is eight sink fingers of the bias diode's quarter of I_ref
    assert branch["sink"] == {"device": "nfet_01v8", "w": 0.5, "l": 2.0, "fingers": 8}
    assert branch["follower"] == CHOICE["follower"]
    # 120 kohm at 7.36 kohm per um, and 250 fF at 7.73 fF/um^2
    assert branch["damping_resistor"] == {"device": "res_xhigh_po_0p35", "w": 0.35, "l": 16.3}
    assert branch["damping_capacitor"] == {"device": "nfet_01v8", "w": 5.69, "l": 5.69}
    assert branch["comparator_reference"] == dict(regulated["or_refbank"]["unit"], fingers=2)
    # the 0.5/20 chain on the diode's 0.5/2 at I_ref/4 sinks I_ref/40 a segment, five to 0.5 % of I_ref
    assert branch["hysteresis"]["series"] == 5
    assert sizes["or_neuron"]["mirror"] == DRAWN_MIRROR and sizes["or_neuron"]["cascode_n"] == CHOICE["cascode"]
    assert sizes["or_refbank"] == regulated["or_refbank"]
    # the fixed groups ride along, and the regulated branch's own groups are gone
    for name in ("cascode", "inverter_n", "clamp_p", "powerdown_n", "references"):
        assert branch[name] == regulated["or_branch"][name], name
    assert not {"copies", "ota_pair", "zero", "gate_capacitor", "floor_copy"} & set(branch)
    assert "copies" in regulated["or_branch"]


def test_follower_branch_half_comparator(regulated):
    branch = followed(regulated, copy_shares=(1.0, 0.5, 0.25))["or_branch"]
    assert branch["comparator_copy"] == dict(DRAWN_MIRROR, fingers=1)
    assert branch["comparator_cascode"]["w"] == 2.0
    assert branch["comparator_reference"]["fingers"] == 1
    assert branch["hysteresis"]["series"] == 10


def test_drawn_values_replace_the_choice(regulated):
    branch = followed(regulated, drawn={"damping_resistance": 140e3, "comparator_share": 0.5})["or_branch"]
    assert branch["damping_resistor"]["l"] == pytest.approx(19.02)
    assert branch["comparator_copy"]["fingers"] == 1


@pytest.mark.parametrize("changes, words", [
    ({"form": "regulated"}, "only the follower form has a template"),
    ({"copy_shares": (0.5, 0.25, 0.25)}, "the template draws it at 1"),
    ({"copy_shares": (1.0, 0.3, 0.25)}, "a copy of 0.3 of the input device"),
])
def test_a_choice_the_template_cannot_draw_fails(regulated, changes, words):
    with pytest.raises(SizingError, match=words):
        followed(regulated, **changes)


def test_drawn_table_reads_its_values():
    assert read_drawn({}) == {}
    assert read_drawn({"drawn": {"damping_resistance": "140 kohm"}}) == {"damping_resistance": 140e3}
    assert read_drawn({"drawn": {"comparator_share": 0.5}}) == {"comparator_share": 0.5}
    raw = tomllib.loads(REQUIREMENTS.read_text())
    assert read_drawn(raw)["damping_resistance"] == pytest.approx(140e3)


@pytest.mark.parametrize("table, words", [
    ("140 kohm", "drawn must be a table"),
    ({"damping_resistance": "140 kV"}, "must be in ohm"),
    ({"damping_resistance": "140 kohms"}, "not a number with a unit"),
    ({"damping_resistance": 140e3}, "must be a quantity with its unit"),
    ({"damping_resistance": "-140 kohm"}, "must be positive"),
    ({"damping_resistor": "140 kohm"}, "drawn.damping_resistor is not a value the drawn branch takes"),
    ({"comparator_share": 0.25}, "drawn.comparator_share is 0.25"),
])
def test_a_garbled_drawn_table_fails(table, words):
    with pytest.raises(SizingError, match=words):
        read_drawn({"drawn": table})


# THE FOLLOWER-DRIVEN BANK

# The frontier's bank as fronts hands it over, with round numbers
BANK_UNIT = {"device": "pfet_01v8", "w": 3.0, "l": 20.0, "series": 1}
BANK_CHOICE = {
    "form": "follower_bank", "unit": BANK_UNIT, "input": dict(BANK_UNIT),
    "follower": {"device": "nfet_01v8", "w": 10.0, "l": 0.5}, "sink": {"device": "nfet_01v8", "w": 4.0, "l": 2.0},
    "follower_current": 3e-6, "kick": {"device": "nfet_01v8", "w": 1.0, "l": 0.5},
    "kick_inverter_n": {"device": "nfet_01v8", "w": 0.42, "l": 1.0},
    "kick_inverter_p": {"device": "pfet_01v8", "w": 0.42, "l": 1.0},
    "logic_n": {"device": "nfet_01v8", "w": 0.42, "l": 0.6}, "logic_p": {"device": "pfet_01v8", "w": 0.84, "l": 0.6},
}
# The requirement file's fixed groups, with round damping values for the hand calculations
DRAWN_BANK = dict(tomllib.loads(REQUIREMENTS.read_text())["drawn"]["bank"], damping_resistance="300 kohm",
                  damping_capacitance="0.2 pF")


def banked(regulated, drawn=None, **changes):
    requirements = read_requirements(REQUIREMENTS)
    drawn = read_drawn({"drawn": {"bank": DRAWN_BANK}}) if drawn is None else drawn
    return follower_bank(followed(regulated), dict(BANK_CHOICE, **changes), 1e-6, drawn, requirements["corners"])


def test_resistor_chain_of_three_hundred_kilohms():
    assert resistor_chain(300e3) == {"device": "res_xhigh_po_0p35", "w": 0.35, "l": 13.59, "series": 3}


@pytest.mark.parametrize("length, series", [(19.99, 1), (20.0, 1), (20.01, 2)])
def test_resistor_chain_segments_are_at_most_twenty_microns(length, series):
    chain = resistor_chain(length * OHM_PER_UM)
    assert chain["series"] == series
    assert chain["l"] == pytest.approx(length / series, abs=0.005)


def test_drawn_bank_table_reads_its_values():
    bank = read_drawn_bank(DRAWN_BANK)
    assert bank["damping_resistance"] == pytest.approx(300e3, abs=0)
    assert bank["damping_capacitance"] == pytest.approx(0.2e-12, abs=0)
    assert bank["bias_copy"] == {"device": "pfet_01v8", "w": 0.6, "l": 20.0}
    assert set(read_drawn(tomllib.loads(REQUIREMENTS.read_text()))["bank"]) == set(DRAWN_BANK)


@pytest.mark.parametrize("change, words", [
    ({"damping_capacitance": None}, "drawn.bank has no damping_capacitance"),
    ({"bias_copy": None}, "drawn.bank has no bias_copy"),
    ({"extra": "1 pF"}, "drawn.bank.extra is not a value or group of the drawn bank"),
    ({"damping_resistance": "three hundred kohm"}, "not a number with a unit"),
    ({"damping_capacitance": "0.2 pV"}, "must be in F"),
    ({"cascode": {"device": "pfet_03v3", "w": 20.0, "l": 0.5}}, "drawn.bank.cascode must be a group with a device"),
    ({"cascode": {"device": "pfet_01v8", "w": 20.0}}, "drawn.bank.cascode needs a positive w and l"),
])
def test_a_garbled_drawn_bank_table_fails(change, words):
    table = {key: value for key, value in (DRAWN_BANK | change).items() if value is not None}
    with pytest.raises(SizingError, match=words):
        read_drawn_bank(table)


def test_follower_bank_needs_the_drawn_bank(regulated):
    with pytest.raises(SizingError, match="the requirement file has none"):
        banked(regulated, drawn={"damping_resistance": 140e3})


def test_follower_bank_refuses_an_input_of_several_units(regulated):
    with pytest.raises(SizingError, match="input device of several units"):
        banked(regulated, input=dict(BANK_UNIT, w=6.0, series=2))


def test_follower_bank_by_hand(regulated):
    sizes = banked(regulated)
    bank, branch, neuron = sizes["or_refbank"], sizes["or_branch"], sizes["or_neuron"]
    # the unit as two fingers of half its width, the follower as four fingers
    unit = {"device": "pfet_01v8", "w": 1.5, "l": 20.0, "series": 1, "fingers": 2}
    assert bank["unit"] == unit
    assert bank["follower"] == {"device": "nfet_01v8", "w": 2.5, "l": 0.5, "fingers": 4}
    # 3 uA through the follower is twelve fingers of the branch's sink at a quarter of I_ref each
    assert bank["sink"] == dict(branch["sink"], fingers=12)
    # 300 kohm at 7.36 kohm per um, and 0.2 pF at 7.73 fF/um^2
    assert bank["damping_resistor"] == {"device": "res_xhigh_po_0p35", "w": 0.35, "l": 13.59, "series": 3}
    assert bank["damping_capacitor"] == {"device": "nfet_01v8", "w": 5.09, "l": 5.09}
    assert bank["kick"] == BANK_CHOICE["kick"] and bank["cascode"] == DRAWN_BANK["cascode"]
    # the branch's comparator reference is unit fingers, and the OR-sum references a widened quarter
    assert branch["comparator_reference"] == dict(unit, fingers=2)
    for references in (branch["references"], neuron["references"]):
        assert (references["l"], references["series"]) == (20.0, 2)
        assert 1.5 < references["w"] <= 1.5 * 1.06
    assert branch["bias_copy"] == neuron["bias_copy"] == DRAWN_BANK["bias_copy"]


def test_follower_bank_netlists(regulated):
    checked = check_sizes(dict(banked(regulated), candidate="follower"))
    assert list(checked) == ["or_branch", "or_neuron", "or_refbank"]


def test_line_units_of_the_committed_sizes_by_hand():
    sizes = tomllib.loads((REPO / "designs/or_neuron/sizes.toml").read_text())
    # in um^2, a unit is two 1.5/20 fingers, a bias copy 0.6/20 and a quarter reference two 1.54/20
    # segments: the bank's five references and two bias copies, each branch's comparator reference,
    # OR-sum reference and two bias copies, and the neuron's OR comparator reference, a quarter, and
    # its two bias copies
    unit, copy, quarter = 60.0, 12.0, 61.6
    hand = (5 * unit + 2 * copy + 4 * (unit + quarter + 2 * copy) + quarter + 2 * copy) / unit
    assert line_units(sizes) == pytest.approx(hand, rel=1e-9)


def test_drawn_bank_model_reads_the_drawn_damping():
    sizes = tomllib.loads((REPO / "designs/or_neuron/sizes.toml").read_text())
    drawn = read_drawn(tomllib.loads(REQUIREMENTS.read_text()))["bank"]
    model = drawn_bank_model(sizes)
    # the drawn values again, within the rounding of the segments and of the gate's side to 0.01 um
    assert model["damping_resistance"] == pytest.approx(drawn["damping_resistance"], rel=0.001, abs=0)
    assert model["damping_capacitance"] == pytest.approx(drawn["damping_capacitance"], rel=0.005, abs=0)
    assert model["references"] == line_units(sizes)
