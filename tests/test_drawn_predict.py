import tomllib
from pathlib import Path

import pytest

from swathsizer import frontier, sizing

REPO = Path(__file__).resolve().parents[1]
SIZES = REPO / "designs/or_neuron/sizes.toml"
MEASURED = REPO / "tests/cases/step_extracted.toml"
TOLERANCE = 0.20
# Each predicted edge against the step bench's figures of the same edge, the worse of the two directions
FIGURES = {
    "small": (("small_rise", "small_fall"), ("settle_7_to_9_ns", "settle_9_to_7_ns")),
    "top": (("top_rise", "top_fall"), ("settle_9_to_16_ns", "settle_16_to_9_ns")),
    "from_zero": (("from_zero",), ("settle_0_to_9_ns",)),
    "wake": (("wake",), ("wake_ns",)),
}


def drawn_candidate(sizes):
    """The frontier's model of the branch as drawn. The OR-sum copy is one finger of twice the segments,
    so its gate area, which is all that the model takes of a copy, is the input device's again."""
    branch, choice = sizes["or_branch"], sizes["frontier_branch"]
    sink = branch["sink"]
    ohms = branch["damping_resistor"]["l"] * sizing.OHM_PER_UM
    return {
        "form": "follower", "mirror": branch["mirror"], "cascode": branch["cascode_n"],
        "cascode_gate": choice["cascode_gate"], "follower": branch["follower"],
        "sink": {"device": sink["device"], "w": sink["w"] * sink["fingers"], "l": sink["l"]},
        "follower_current": choice["follower_current"], "damping_resistance": ohms,
        "damping_capacitance": choice["damping_capacitance"], "pin_capacitance": choice["pin_capacitance"],
        "copy_drain": 0.9, "copy_shares": (1.0, 1.0, 1.0),
    }


def predicted(sizes, corner, edges):
    model = frontier.branch_model(drawn_candidate(sizes), corner)
    return max(1e9 * frontier.branch_edge(model, edge)[0] for edge in edges)


def within(prediction, measurement):
    return abs(prediction / measurement - 1) <= TOLERANCE


# Listed misses: a comparator decision swings ca rail to rail, and the extracted cell's 45 fF of wiring on
# ca (6.4 fF of it to sum) holds the line away for 500 to 700 ns, which the model does not hold (design
# review, N24). The small steps therefore read 5.2 and 3.7 times the prediction at ss_m40 and ff_85, the steps
# from 0 2.6 and 2.4 times, and the worse step to or from 2 I_ref at ff_85 1.4 times.
MISSES = {("small", "ss_m40"), ("small", "ff_85"), ("from_zero", "ss_m40"), ("from_zero", "ff_85"), ("top", "ff_85")}
CASES = [pytest.param(figure, corner, marks=pytest.mark.xfail(strict=True, reason="listed miss")) if (figure, corner) in MISSES
         else (figure, corner) for figure in FIGURES for corner in ("ss_m40", "ff_85")]


@pytest.mark.parametrize("figure, corner", CASES)
def test_drawn_branch_prediction_against_the_extracted_step_bench(figure, corner):
    sizes = tomllib.loads(SIZES.read_text())
    measured = tomllib.loads(MEASURED.read_text())[corner]
    edges, names = FIGURES[figure]
    prediction = predicted(sizes, corner, edges)
    measurement = max(measured[name] for name in names)
    assert within(prediction, measurement), f"predicted {prediction:.0f} ns, the extracted bench {measurement:.0f} ns"


def test_the_measured_figures_cover_both_corners():
    measured = tomllib.loads(MEASURED.read_text())
    for corner in ("ss_m40", "ff_85"):
        assert all(name in measured[corner] for _, names in FIGURES.values() for name in names)


def test_within_just_inside_and_just_past_twenty_percent():
    assert within(119.9, 100) and within(80.1, 100)
    assert not within(120.1, 100) and not within(79.9, 100)


def test_a_doubled_wake_fails():
    sizes = tomllib.loads(SIZES.read_text())
    measured = tomllib.loads(MEASURED.read_text())["ss_m40"]["wake_ns"]
    assert not within(2 * predicted(sizes, "ss_m40", ("wake",)), measured)


# THE DRAWN BANK AGAINST ITS EXTRACTED WAKE BENCH

BANK_MEASURED = REPO / "tests/cases/bank_wake_extracted.toml"


def bank_predicted(sizes, corner):
    return 1e9 * frontier.FollowerBank(sizing.drawn_bank_model(sizes), corner).wake()


@pytest.mark.parametrize("corner", ("ss_m40", "ff_85"))
def test_drawn_bank_wake_against_the_extracted_bench(corner):
    sizes = tomllib.loads(SIZES.read_text())
    measurement = tomllib.loads(BANK_MEASURED.read_text())[corner]["wake_ns"]
    prediction = bank_predicted(sizes, corner)
    assert within(prediction, measurement), f"predicted {prediction:.0f} ns, the extracted bench {measurement:.0f} ns"


def test_a_bank_model_without_its_damping_fails():
    sizes = tomllib.loads(SIZES.read_text())
    model = sizing.drawn_bank_model(sizes)
    model.pop("damping_resistance")
    measurement = tomllib.loads(BANK_MEASURED.read_text())["ss_m40"]["wake_ns"]
    assert not within(1e9 * frontier.FollowerBank(model, "ss_m40").wake(), measurement)

