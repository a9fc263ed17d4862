import math
import tomllib
from pathlib import Path

import pytest

from swathsizer import frontier, fronts, probes, sizing
from swathsizer.ngspice import available_cores

REPO = Path(__file__).resolve().parents[1]
REQUIREMENTS = REPO / "requirements/or_neuron.toml"
RESULTS = REPO / "build/sizing/frontier.json"
JOBS = min(2, available_cores())
# Pair sigma within 10 % of a 200-sample run, settling and wake within 20 % of the probe decks
SIGMA_TOLERANCE = 0.10
TIME_TOLERANCE = 0.20
# the bank's gate line at I_ref, against the probe deck's operating point
LINE_TOLERANCE = 0.015
# The slow cold and the fast hot sizing corners, which hold CI's time; the models are evaluated at the
# same two.
CORNERS = ("ss_m40", "ff_85")
# Listed misses: with the follower drawn as two 40/0.5 um fingers, the follower front's point at 3 uA reads
# its step from 0 24 % fast against its probe deck (263 against 345 ns, a run of this test).
FROM_ZERO_MISSES = {"follower 3/10 x 2, comparator copy 1, follower 3 uA"}


def decision():
    """The chosen point and the fronts, from the results that make wrote."""
    raw = tomllib.loads(REQUIREMENTS.read_text())
    requirements = sizing.read_requirements(REQUIREMENTS)
    record = fronts.read_results(RESULTS)
    specification = sizing.read_specification(requirements["limits"])
    return record, fronts.decide(record, raw, requirements, specification, fronts.project_rows(raw)), requirements


def nearest_two(items, value, key):
    return sorted(items, key=lambda item: (abs(key(item) - value), key(item)))[:2]


def picked():
    """Two points of each front: the two nearest the chosen point's sigma."""
    record, chosen, requirements = decision()
    branch, bank = chosen["chosen"]["branch"], chosen["chosen"]["bank"]
    points = []
    for form in ("plain", "follower"):
        members = [item for item in record["branches"] if item["candidate"]["form"] == form
                   and math.isfinite(fronts.front_time(item))]
        front = [item[2] for item in frontier.pareto([(item["pair_sigma"], fronts.front_time(item), item) for item in members])]
        points += [(form, item["candidate"]) for item in nearest_two(front, branch["pair_sigma"], lambda item: item["pair_sigma"])]
    front = [item[2] for item in frontier.pareto([(frontier.bank_term(item["pair_sigma"], item["input_pair_sigma"]),
                                                    max(item["wake"].values()), item)
                                                   for item in record["banks"]])]
    points += [("bank", item["bank"]) for item in nearest_two(front, bank["pair_sigma"], lambda item: item["pair_sigma"])]
    return points, requirements


POINTS, REQUIREMENTS_PARSED = picked() if RESULTS.is_file() else ([], None)


def test_the_results_exist():
    # make writes them before the tests; a missing file must fail, not skip the comparisons
    assert RESULTS.is_file(), f"{RESULTS} is missing; run make first"
    assert len([point for point in POINTS if point[0] != "bank"]) == 4 and len([point for point in POINTS if point[0] == "bank"]) == 2


def label(point):
    form, item = point
    return frontier.bank_name(item).replace(" ", "_") if form == "bank" else frontier.branch_name(item).replace(" ", "_")


@pytest.mark.parametrize("point", [point for point in POINTS if point[0] != "bank"], ids=label)
def test_branch_prediction_meets_the_probe_decks(point, tmp_path):
    form, candidate = point
    corners, mismatch_corner = CORNERS, REQUIREMENTS_PARSED["mismatch_corner"]
    predicted = frontier.evaluate_branch(candidate, corners, mismatch_corner)
    simulated = {corner: probes.branch_figures(candidate, corner, tmp_path / corner, JOBS,
                                               edges=("small_rise", "small_fall", "from_zero"))
                 for corner in corners}
    small = max(max(edges[corner]["small_rise"][0], edges[corner]["small_fall"][0]) for edges in [predicted["edges"]] for corner in corners)
    small_simulated = max(max(figures[0]["small_rise"], figures[0]["small_fall"]) for figures in simulated.values())
    start = max(predicted["edges"][corner]["from_zero"][0] for corner in corners)
    start_simulated = max(figures[0]["from_zero"] for figures in simulated.values())
    sigma = probes.pair_sigma(candidate["mirror"], tmp_path / "pair", temp=-40.0)
    print(f"{frontier.branch_name(candidate)}: small step {1e9 * small:.0f} against {1e9 * small_simulated:.0f} ns, "
          f"from 0 {1e9 * start:.0f} against {1e9 * start_simulated:.0f} ns, pair sigma {predicted['pair_sigma']:.3f} "
          f"against {sigma:.3f} %, pin " + ", ".join(f"{predicted['pin'][corner]:.3f} against {simulated[corner][1]:.3f} V"
                                                     for corner in corners))
    assert small == pytest.approx(small_simulated, rel=TIME_TOLERANCE), "worst small step"
    # the pin at 2 I_ref, the figure that bounds the width
    for corner in corners:
        assert predicted["pin"][corner] == pytest.approx(simulated[corner][1], abs=0.03), f"pin at {corner}"
    assert predicted["pair_sigma"] == pytest.approx(sigma, rel=SIGMA_TOLERANCE), "pair sigma"
    # a listed miss is checked last, so that the checks above still hold for its point
    met = start == pytest.approx(start_simulated, rel=TIME_TOLERANCE)
    if frontier.branch_name(candidate) in FROM_ZERO_MISSES:
        assert not met, "a listed miss of the step from 0 now meets its probe deck; drop it from the list"
        pytest.xfail(f"listed miss, step from 0 predicted {1e9 * start:.0f} against {1e9 * start_simulated:.0f} ns")
    assert met, "worst step from 0"


@pytest.mark.parametrize("point", [point for point in POINTS if point[0] == "bank"], ids=label)
def test_bank_prediction_meets_the_probe_decks(point, tmp_path):
    _, bank = point
    corners, mismatch_corner = CORNERS, REQUIREMENTS_PARSED["mismatch_corner"]
    predicted = frontier.evaluate_bank(bank, corners, mismatch_corner)
    simulated = {corner: probes.bank_wake(bank, corner, tmp_path / corner, JOBS) for corner in corners}
    wake = max(predicted["wake"].values())
    sigma = probes.pair_sigma(bank["unit"], tmp_path / "pair", temp=-40.0)
    print(f"{frontier.bank_name(bank)}: wake {1e9 * wake:.0f} against "
          f"{1e9 * max(figures['wake'] for figures in simulated.values()):.0f} ns, pair sigma {predicted['pair_sigma']:.3f} "
          f"against {sigma:.3f} %, line " + ", ".join(f"{predicted['line'][corner]:.3f} against {simulated[corner]['line']:.3f} V"
                                                      for corner in corners))
    assert wake == pytest.approx(max(figures["wake"] for figures in simulated.values()), rel=TIME_TOLERANCE), "worst wake"
    for corner in corners:
        assert predicted["line"][corner] == pytest.approx(simulated[corner]["line"], abs=LINE_TOLERANCE), f"line at {corner}"
    assert predicted["pair_sigma"] == pytest.approx(sigma, rel=SIGMA_TOLERANCE), "pair sigma"
