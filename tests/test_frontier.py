import json
import math
import tomllib
from pathlib import Path

import numpy as np
import pytest

from swathsizer import frontier, fronts
from swathsizer.frontier import FrontierError

REPO = Path(__file__).resolve().parents[1]
REQUIREMENTS = REPO / "requirements/or_neuron.toml"
RAW = tomllib.loads(REQUIREMENTS.read_text())
SETTINGS = frontier.parse_frontier(RAW)


@pytest.fixture(autouse=True)
def in_repo(monkeypatch):
    monkeypatch.chdir(REPO)


# THREE SIGMA FROM PAIR SIGMAS (design review, R9)

def test_three_sigma_from_pairs_meets_the_hand_sum():
    # 1.05/14 x 2 measured 0.503 % per pair and three-segment bank units 0.198 % (200 pairs, tt_mm, -40 C).
    # Per device a pair's sigma over the root of two: four output copies and their input devices at
    # 1.125 I_ref, four references and their shared input device sixteen times.
    branch, bank = 0.503 / math.sqrt(2), 0.198 / math.sqrt(2)
    hand = 3 * math.sqrt(4 * 1.125 ** 2 * 2 * branch ** 2 + 4 * bank ** 2 + 16 * bank ** 2)
    assert hand == pytest.approx(3.88, abs=0.01)
    assert frontier.three_sigma(0.503, 0.198) == pytest.approx(hand, rel=0.02)


def test_bank_term_is_its_share_of_the_variance():
    bank = 0.305 / math.sqrt(2)
    assert frontier.bank_term(0.305) == pytest.approx(20 * bank ** 2, rel=1e-12)


# BUILDABLE COPIES (design review, R11)

def plain(width, share=0.25):
    return {"form": "plain", "mirror": {"device": "nfet_01v8", "w": width, "l": 14.0, "series": 2},
            "pin_capacitance": 50e-15, "copy_drain": 0.9, "copy_shares": (1.0, share, 0.25)}


def test_a_quarter_copy_under_the_kits_width_is_refused():
    with pytest.raises(FrontierError, match="under the kit's 0.42 um"):
        frontier.check_copies(plain(1.6))
    with pytest.raises(FrontierError, match="needs W >= 1.68 um"):
        frontier.branch_model(plain(1.05), "tt_27")
    frontier.check_copies(plain(1.68))


def test_a_search_that_starts_under_the_least_width_is_refused():
    text = REQUIREMENTS.read_text().replace('widths = ["1.68 um"', 'widths = ["1.5 um"', 1)
    with pytest.raises(FrontierError, match="the least is 1.68 um"):
        frontier.parse_frontier(tomllib.loads(text))


# BANK HEADROOM (design review, R10)

def bank(width, series):
    unit = {"device": "pfet_01v8", "w": width, "l": 20.0, "series": series}
    return frontier.bank_design(SETTINGS["bank"], unit, 1e-12, 3e-6)


def test_a_three_segment_unit_of_4_um_is_refused_on_headroom():
    with pytest.raises(FrontierError, match="4/20 x 3 um puts its gate line .* mV above vss at tt_m40"):
        frontier.check_headroom(bank(4.0, 3), ["tt_m40"], SETTINGS["bank"]["headroom"])


def test_headroom_bar_just_either_side_of_a_unit():
    line = frontier.bank_headroom(bank(8.0, 3), "tt_m40")
    frontier.check_headroom(bank(8.0, 3), ["tt_m40"], line - 1e-3)
    with pytest.raises(FrontierError, match="under the"):
        frontier.check_headroom(bank(8.0, 3), ["tt_m40"], line + 1e-3)


def test_a_wider_unit_sits_further_from_vss():
    assert frontier.bank_headroom(bank(8.0, 3), "tt_m40") > frontier.bank_headroom(bank(4.0, 3), "tt_m40") + 0.1


# SETTLING AND CROSSING

@pytest.mark.parametrize("sense", [1, -1])
def test_settling_of_a_first_order_step(sense):
    tau, step, band = 50e-9, 250e-9, 10e-9
    times = np.arange(0, 2e-6, 0.1e-9)
    start = 100e-9
    after = np.clip(times - start, 0, None)
    values = 1e-6 + sense * step * (1 - np.exp(-after / tau))
    target = 1e-6 + sense * step
    assert frontier.settling(times, values, start, target, band) == pytest.approx(tau * math.log(step / band), rel=0.02)


def test_a_wave_that_ends_outside_its_band_never_settles():
    times = np.linspace(0, 1e-6, 101)
    values = np.full(101, 1e-6)
    values[-1] = 1.02e-6
    assert frontier.settling(times, values, 0.0, 1e-6, 10e-9) == math.inf


def test_settling_counts_the_last_entry_into_the_band():
    times = np.linspace(0, 1e-6, 101)
    values = np.full(101, 1e-6)
    values[30] = 1.5e-6
    assert frontier.settling(times, values, 0.0, 1e-6, 10e-9) == pytest.approx(times[31])


def test_crossing_is_the_first_sample_below():
    times = np.linspace(0, 1e-6, 11)
    values = np.array([5, 4, 3, 2, 1, 0, 1, 2, 0, 0, 0], dtype=float)
    assert frontier.crossing(times, values, 0.0, 1.5) == pytest.approx(times[4])
    assert frontier.crossing(times, values, 0.0, -1.0) == math.inf


# THE CHOICE IN BOTH ORDERS

BARS = {name: 1.0 for name in fronts.ROWS}


def combination(name, **worse):
    return {"name": name, "rows": {row: worse.get(row, 0.5) for row in fronts.ROWS}}


def test_more_rows_met_wins_in_both_orders():
    one_open = combination("a", mc_error=1.1)
    two_open = combination("b", mc_error=1.01, decision_settling=1.01)
    assert frontier.choose([one_open, two_open], BARS)["name"] == "a"
    assert frontier.choose([two_open, one_open], BARS)["name"] == "a"


def test_the_smaller_largest_shortfall_wins_in_both_orders():
    near = combination("near", bank_wake=1.2)
    far = combination("far", mc_error=1.3)
    assert frontier.choose([near, far], BARS)["name"] == "near"
    assert frontier.choose([far, near], BARS)["name"] == "near"


def test_with_every_row_met_the_larger_least_margin_wins_in_both_orders():
    tight = combination("tight", supply_current=0.99)
    loose = combination("loose", supply_current=0.8)
    assert frontier.choose([tight, loose], BARS)["name"] == "loose"
    assert frontier.choose([loose, tight], BARS)["name"] == "loose"


def test_pareto_front_in_both_orders():
    points = [(0.5, 300, "a"), (0.4, 500, "b"), (0.45, 600, "c"), (0.6, 200, "d")]
    expected = ["b", "a", "d"]
    assert [item[2] for item in frontier.pareto(points)] == expected
    assert [item[2] for item in frontier.pareto(points[::-1])] == expected


def test_the_rows_that_cannot_be_met_together():
    decision = {"bars": BARS, "combinations": [
        combination("fast", mc_error=1.5, decision_settling=2.0),
        combination("matched", decision_settling=2.5, bank_wake=1.2),
    ]}
    never, best = fronts.together(decision)
    assert never == {"decision_settling": 2.0}
    assert best["mc_error"] == pytest.approx(1.5)
    assert best["bank_wake"] == pytest.approx(1.2)


# SUPPLY AGAINST A HAND SUM

def test_supply_of_a_follower_neuron_by_hand():
    branch = {"candidate": {"form": "follower", "follower_current": 2e-6, "copy_shares": (1.0, 1.0, 0.25)}}
    bank_result = {"bank": {"follower_current": 3e-6}}
    # the measured 32.84 uA less the regulated loops' 9.75 uA, four comparator copies and their references
    # grown by three quarters of I_ref, four followers of 2 uA and their bias diode at a quarter, the bank's
    # follower of 3 uA and its bias diode at a quarter
    hand = 32.84e-6 - 9.75e-6 + 4 * 0.75e-6 + 4 * 2e-6 + 0.5e-6 + 3e-6 + 0.75e-6
    assert frontier.supply(branch, bank_result, 32.84e-6) == pytest.approx(hand, rel=1e-9)


# REQUIREMENTS AND RESULTS FILES

@pytest.mark.parametrize("old, new, words", [
    ('or_sum_share = 0.25', 'or_sum_share = 1.5', "at most 1"),
    ('headroom = "0.2 V"', 'headroom = "0.2 furlongs"', "not a number with a unit"),
    ('currents = ["2 uA", "3 uA"]', 'currents = []', "list of quantities"),
    ('follower = { device = "nfet_01v8", w = 40.0, l = 0.5, fingers = 2 }', 'follower = { device = "nokit", w = 40.0, l = 0.5, fingers = 2 }', "device group"),
])
def test_bad_frontier_requirements_are_refused(old, new, words):
    text = REQUIREMENTS.read_text()
    assert old in text
    with pytest.raises(Exception, match=words):
        frontier.parse_frontier(tomllib.loads(text.replace(old, new, 1)))


def test_a_missing_frontier_table_is_refused():
    raw = dict(RAW)
    del raw["frontier"]
    with pytest.raises(Exception, match="no frontier"):
        frontier.parse_frontier(raw)


def small_record():
    edges = {edge: [1e-7, 5e-8] for edge in frontier.EDGES}
    return {"generated": "generated by swathsizer frontier", "corners": ["tt_27"], "mismatch_corner": "tt_m40",
            "branches": [{"candidate": plain(1.68), "pair_sigma": 0.5, "pin": {"tt_27": 1.0}, "edges": {"tt_27": edges}}],
            "banks": [{"bank": bank(6.0, 2), "pair_sigma": 0.27, "input_pair_sigma": 0.27, "wake": {"tt_27": 1e-6},
                       "line": {"tt_27": 0.3}}],
            "refused": []}


def test_results_read_back(tmp_path):
    path = tmp_path / "frontier.json"
    path.write_text(json.dumps(small_record()))
    assert fronts.read_results(path)["branches"][0]["pair_sigma"] == 0.5


def test_missing_garbled_or_short_results_fail(tmp_path):
    with pytest.raises(FrontierError, match="do not exist"):
        fronts.read_results(tmp_path / "absent.json")
    garbled = tmp_path / "garbled.json"
    garbled.write_text('{"corners": [')
    with pytest.raises(FrontierError, match="not valid JSON"):
        fronts.read_results(garbled)
    short = small_record()
    del short["branches"][0]["edges"]["tt_27"]["from_zero"]
    path = tmp_path / "short.json"
    path.write_text(json.dumps(short))
    with pytest.raises(FrontierError, match="lacks from_zero at tt_27"):
        fronts.read_results(path)


def test_conflicting_pairs_name_the_nearest_in_both_orders():
    # each meets one of the two rows, and the nearer misses its other row by less
    near = combination("near", mc_error=1.1)
    far = combination("far", bank_wake=1.3)
    for order in ([near, far], [far, near]):
        pairs = fronts.conflicting_pairs({"bars": BARS, "combinations": order})
        assert [(rows, item["name"]) for rows, item in pairs] == [(("mc_error", "bank_wake"), "near")]
