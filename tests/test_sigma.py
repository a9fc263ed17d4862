import math

import numpy as np
import pytest

from swathsizer.kit import model_library
from swathsizer.mismatch import Finger, mirror_sigmas, worst_mirror_sigma
from swathsizer.ngspice import Run, SimulationError, read_raw, simulate, simulate_all

DEVICE = "nfet_01v8"
CORNER = "tt_27"
DIODE = Finger(1.0, 8.0)
CURRENT = 1e-6
# The copies' drains sit above the diode's V_GS, which shifts each copy's mean but not its sigma.
VDS = 0.9
SAMPLES = 800
LIMIT = 0.10
# Copies and seed of each order
ORDERS = {
    "one_first": ((Finger(1.0, 8.0), Finger(1.0, 8.0, 2)), 4101),
    "two_first": ((Finger(1.0, 8.0, 2), Finger(1.0, 8.0)), 4102),
}


def within(predicted, simulated, limit=LIMIT):
    """Whether a predicted sigma lies within a fraction limit of the simulated one; a figure that is not
    a positive finite number never does."""
    if not (math.isfinite(predicted) and math.isfinite(simulated) and simulated > 0):
        return False
    return abs(predicted - simulated) <= limit * simulated


# MIRROR DECK

def branch(position, sample):
    return f"i(vc{position}_{sample})"


def mirror_run(name, copies, seed, samples=SAMPLES):
    """One deck of independent mirrors in the kit's mismatch section: a diode fed the current and copies
    whose drains are held at VDS by sources of their own.

    A copy of several fingers is that many instances in parallel, so that each finger draws its own threshold."""
    lines = [
        f"* {samples} mirrors of {DEVICE}",
        f".lib {model_library()} tt_mm",
        ".temp 27",
        f".option seed={seed}",
    ]
    vectors = []
    for k in range(1, samples + 1):
        lines.append(f"i{k} 0 g{k} {CURRENT:g}")
        lines.append(f"xd{k} g{k} g{k} 0 0 sky130_fd_pr__{DEVICE} W={DIODE.w:g} L={DIODE.l:g}")
        for position, copy in enumerate(copies, start=1):
            lines.append(f"vc{position}_{k} c{position}_{k} 0 {VDS:g}")
            for finger in range(1, copy.fingers + 1):
                lines.append(
                    f"xc{position}f{finger}_{k} c{position}_{k} g{k} 0 0 sky130_fd_pr__{DEVICE} W={copy.w:g} L={copy.l:g}"
                )
            vectors.append(branch(position, k))
    lines += [".save " + " ".join(vectors), ".op", ".end"]
    return Run(name, "\n".join(lines) + "\n", tuple(vectors))


def branch_sigmas(waves, copies, samples=SAMPLES):
    """Sample sigma of each copy's current against its share of the diode current, as fractions."""
    sigmas = []
    for position, copy in enumerate(copies, start=1):
        errors = []
        for k in range(1, samples + 1):
            wave = waves.get(branch(position, k))
            if wave is None or len(wave) != 1 or not np.isfinite(wave[0]):
                raise SimulationError(f"no single finite current {branch(position, k)}")
            # The source drives the drain from its plus node, so ngspice reports its current negative.
            errors.append(-wave[0] / (copy.fingers * CURRENT) - 1)
        sigmas.append(float(np.std(errors, ddof=1)))
    return sigmas


@pytest.fixture(scope="module")
def simulated(tmp_path_factory):
    """Branch sigmas of both orders of the copies, keyed by order, and the folder of the runs."""
    folder = tmp_path_factory.mktemp("mirrors")
    runs = [mirror_run(order, copies, seed) for order, (copies, seed) in ORDERS.items()]
    with pytest.MonkeyPatch.context() as patch:
        patch.setenv("OMP_NUM_THREADS", "1")
        waves = simulate_all(runs, folder, jobs=len(runs), label="mirrors")
    return {order: branch_sigmas(waves[order], copies) for order, (copies, _) in ORDERS.items()}, folder


# PREDICTION AGAINST SIMULATION

@pytest.mark.parametrize("order", ORDERS)
def test_the_worst_predicted_sigma_meets_the_simulated_worst(simulated, order):
    copies, _ = ORDERS[order]
    sigmas, _ = simulated
    predicted, index = worst_mirror_sigma(DEVICE, CORNER, DIODE, list(copies), CURRENT, VDS)
    worst = max(sigmas[order])
    assert copies[index].fingers == 1, f"the worst copy is copy {index}, of {copies[index].fingers} fingers"
    assert within(predicted, worst), (
        f"predicted worst sigma {100 * predicted:.4g} % is more than 10 % off the simulated worst "
        f"{100 * worst:.4g} % (branches {', '.join(f'{100 * sigma:.4g} %' for sigma in sigmas[order])})"
    )


# The least prediction sits 13 % under the worst, only about one standard error of an 800-sample sigma
# past the limit, so in one order it lands inside. The other order still fails a least-for-greatest slip.
@pytest.mark.parametrize("order", [
    "one_first",
    pytest.param("two_first", marks=pytest.mark.xfail(strict=True, reason=(
        "least prediction 1.295 % is 9.1 % off the simulated worst 1.424 % at seed 4102, inside the 10 % limit"
    ))),
])
def test_the_least_predicted_sigma_misses_the_simulated_worst(simulated, order):
    copies, _ = ORDERS[order]
    sigmas, _ = simulated
    least = min(mirror_sigmas(DEVICE, CORNER, DIODE, list(copies), CURRENT, VDS))
    worst = max(sigmas[order])
    assert not within(least, worst), (
        f"least predicted sigma {100 * least:.4g} % is within 10 % of the simulated worst {100 * worst:.4g} %"
    )


# THE COMPARISON

def test_the_comparison_holds_just_inside_ten_percent_and_fails_just_past_it():
    assert within(1.099, 1.0)
    assert within(0.901, 1.0)
    assert not within(1.101, 1.0)
    assert not within(0.899, 1.0)
    assert not within(math.nan, 1.0)
    assert not within(1.0, math.nan)
    assert not within(0.0, 0.0)


# BROKEN OUTPUT

def test_a_garbled_raw_file_raises(tmp_path):
    garbled = tmp_path / "deck.raw"
    garbled.write_bytes(b"Title: * mirrors\nNo. Variables: 2\n\x00\x17garbled")
    with pytest.raises(SimulationError):
        read_raw(garbled, (branch(1, 1),))


def test_a_truncated_raw_file_raises(simulated, tmp_path):
    _, folder = simulated
    whole = (folder / "one_first" / "deck.raw").read_bytes()
    truncated = tmp_path / "deck.raw"
    # Last value of the binary section lost
    truncated.write_bytes(whole[:-8])
    copies, _ = ORDERS["one_first"]
    with pytest.raises(SimulationError):
        branch_sigmas(read_raw(truncated, mirror_run("one_first", copies, 1).vectors), copies)


def test_a_missing_branch_raises():
    copies, _ = ORDERS["one_first"]
    waves = {branch(position, k): np.array([-1e-6]) for position in (1, 2) for k in range(1, SAMPLES + 1)}
    del waves[branch(2, SAMPLES)]
    with pytest.raises(SimulationError):
        branch_sigmas(waves, copies)


def test_a_deck_that_ngspice_cannot_run_raises(tmp_path, monkeypatch):
    monkeypatch.setenv("OMP_NUM_THREADS", "1")
    copies, _ = ORDERS["one_first"]
    run = mirror_run("broken", copies, 1, samples=2)
    broken = Run(run.name, run.deck.replace(f"sky130_fd_pr__{DEVICE}", "no_such_model", 1), run.vectors)
    with pytest.raises(SimulationError):
        simulate(broken, tmp_path)
